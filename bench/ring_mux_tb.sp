MIST-QUAD ring mux load bench, s4n and refp edges with the select window toggling against held low

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/refbuf.sp
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
* bench/ring_mux.py writes the kit's BUFx2 into the run folder
.include kit_buffer.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp
.include ring_loads.sp

* nominal devices, as the comparison is between two runs of one circuit
.param sigma_vt=0

* operating point, set by bench/ring_mux.py
.param band=0
.param vctrl_set=0.345

* select window: toggling once per n ring periods (select=1) or held low (select=0)
* first_edge is the s4n rise the first window is centred on, and period the free-running ring period,
* both from a run with the window held low. The second window then falls on the s4n rise n periods later.
.param select=1
.param n=12
.param period=250p
.param first_edge=1.5n
.param tref={n*period}
.param window={period/4}
.param t_stop={first_edge + tref + period}
.csparam cs_vdd={vdd}
.csparam cs_period={period}
.csparam cs_first={first_edge}
.csparam cs_check={first_edge + tref}
.csparam cs_select={select}

* refin leads by about the reference buffer's delay, and sel by a kit buffer's
.param ref_lead=20p
.param sel_lead=12p
.param ref_tau=22.76p
.param sel_tau=8p

* supplies ramped from zero, and the ring ground
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}
vctrl vctrl_source vssr {vctrl_set}
rctrl vctrl_source vctrl 100

* codes
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
ben en_source 0 v={vdd/2*(1 + tanh((time - 325p)/8p))}
xen en_source vdd vss en BUFx2_ASAP7_75t_R

* Nominal devices can leave the ring balanced after en, so one small kick starts it.
bstart 0 s1p I={2f/(5p*sqrt(pi))}*exp(-((time - 500p)/5p)^2)

* reference through 50 ohm into a 100 fF pad, two high phases of tref/2, 50 ps edges
bref refsrc 0 v={vdd/2*(
+ tanh((time - first_edge + ref_lead)/ref_tau) - tanh((time - first_edge + ref_lead - tref/2)/ref_tau)
+ + tanh((time - first_edge - tref + ref_lead)/ref_tau) - tanh((time - first_edge - tref + ref_lead - tref/2)/ref_tau))}
rref refsrc refin 50
cref_pad refin 0 {100e-15*cspread}
xrefbuf refin ref refp refn clk_ref vdd vss refbuf

* select window of +-period/4 around each reference edge, through kit buffers as from the divider
bsel sel_source 0 v={select*vdd/2*(
+ tanh((time - first_edge + sel_lead + window)/sel_tau) - tanh((time - first_edge + sel_lead - window)/sel_tau)
+ + tanh((time - first_edge - tref + sel_lead + window)/sel_tau) - tanh((time - first_edge - tref + sel_lead - window)/sel_tau))}
bseln seln_source 0 v={vdd} - v(sel_source)
xsel sel_source vdd vss sel BUFx2_ASAP7_75t_R
xseln seln_source vdd vss seln BUFx2_ASAP7_75t_R

* ring, with the top level's buffers, dummy buffers and sampler copies on its nodes
xring refp refn sel seln vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss tapbuf
xloads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring_loads

* the detector's sampler on refp and its copy on refn
Nsampler_refp_p sampler_refp refp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_refp_n sampler_refp refp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_refn_p sampler_refn refn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_refn_n sampler_refn refn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_refp sampler_refp vss {wire_ff*cspread*1e-15}
Cw_sampler_refn sampler_refn vss {wire_ff*cspread*1e-15}

* output loads, and a next stage on each divider tap in place of the divider's clock inputs
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl2p t2p vdd vss nextstage
xl2n t2n vdd vss nextstage
xl4n t4n vdd vss nextstage
cref ref vss {2e-15*cspread}

.save v(s4n) v(s4p) v(refp) v(refn) v(refin) v(sel)
.option method=trap

* uic with the supply ramp, because the reference buffer's latches have no operating point at -40 C
.tran 0.5p {t_stop} 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames
run
let half = cs_vdd/2
let low = 0.2*cs_vdd
let high = 0.8*cs_vdd
let from_first = cs_first - cs_period/2
let from_check = cs_check - cs_period/2

* s4n rises at the first window and around the second, with the period that ends at the second
* The rises before the second are found from it, so a period guess a little off still finds the next one.
meas tran s4n_first when v(s4n)=$&half rise=1 from=$&from_first
meas tran s4n_edge when v(s4n)=$&half rise=1 from=$&from_check
let from_prior = s4n_edge - cs_period*1.5
meas tran s4n_before when v(s4n)=$&half rise=1 from=$&from_prior
let from_earlier = s4n_before - cs_period*1.5
meas tran s4n_earlier when v(s4n)=$&half rise=1 from=$&from_earlier

* s4p's starved fall nearest that rise, and the one a period before
let from_edge = s4n_edge - cs_period/2
meas tran s4p_edge when v(s4p)=$&half fall=1 from=$&from_edge
let from_before = s4p_edge - cs_period*1.5
meas tran s4p_before when v(s4p)=$&half fall=1 from=$&from_before

* refp's rise and refn's fall at the second window, from refin's rise
meas tran refin_edge when v(refin)=$&half rise=1 from=$&from_check
meas tran refp_edge when v(refp)=$&half rise=1 from=$&from_check
meas tran refn_edge when v(refn)=$&half fall=1 from=$&from_check
meas tran refp_rise trig v(refp) val=$&low rise=1 from=$&from_check targ v(refp) val=$&high rise=1 from=$&from_check

let s4n_period_ps = (s4n_edge - s4n_before)*1e12
let s4n_period_before_ps = (s4n_before - s4n_earlier)*1e12
let s4n_edge_at_ps = (s4n_edge - cs_check)*1e12
let s4p_period_ps = (s4p_edge - s4p_before)*1e12
let refp_delay_ps = (refp_edge - refin_edge)*1e12
let refn_delay_ps = (refn_edge - refin_edge)*1e12
let refp_rise_ps = refp_rise*1e12
let s4n_first_ns = s4n_first*1e9
echo "s4n_first_ns = $&s4n_first_ns"
echo "s4n_period_ps = $&s4n_period_ps"
echo "s4n_period_before_ps = $&s4n_period_before_ps"
echo "s4n_edge_at_ps = $&s4n_edge_at_ps"
echo "s4p_period_ps = $&s4p_period_ps"
echo "refp_delay_ps = $&refp_delay_ps"
echo "refn_delay_ps = $&refn_delay_ps"
echo "refp_rise_ps = $&refp_rise_ps"

* sel around the second window's s4n rise, to show that the window holds it
if cs_select gt 0
  meas tran sel_open when v(sel)=$&half rise=1 from=$&from_prior
  meas tran sel_close when v(sel)=$&half fall=1 from=$&from_check
  let open_ps = (s4n_edge - sel_open)*1e12
  let close_ps = (sel_close - s4n_edge)*1e12
  echo "window_open_ps = $&open_ps"
  echo "window_close_ps = $&close_ps"
end
.endc
.end
