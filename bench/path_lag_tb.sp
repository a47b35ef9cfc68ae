MIST-QUAD path lag bench, ref behind refp and fb behind s4n segment by segment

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
.include ../ip/pfd.sp
* bench/path_lag.py writes the kit's BUFx2 into the run folder
.include kit_buffer.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp
* bench/path_lag.py writes the divider cells that ref and t4n drive
.include divider_cells.sp

* nominal devices, as the comparison is between two runs of one circuit
.param sigma_vt=0

* operating point, set by bench/ring_mux.py
.param band=0
.param vctrl_set=0.345

* select window: toggling once per n ring periods (select=1) or held low (select=0)
* first_edge is the s4n rise the first window is centred on, and period the free-running ring period,
* both from a run with the window held low. The second window then falls on the s4n rise n periods later.
.param select=1
* the probe run measures the period alone
.param measure=1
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
.csparam cs_measure={measure}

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
xloads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring_loads_no_s4n

* the detector with its sampler on s4n and refp, and the sampler copy on refn
vpfd_en pfd_en 0 {vdd}
xpfd ref fb s4n refp pfd_en up upb dn dnb bb near vdd vss pfd
Nsampler_refn_p sampler_refn refn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_refn_n sampler_refn refn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_refn sampler_refn vss {wire_ff*cspread*1e-15}

* the divider's ref flops with inj_en high, and its fb path on t4n
* window_enable rises after the ck rise before each window and falls after the window, as gate and armed do,
* so hold is set in the ck low phase just before the compared edge.
xref_flops ref vdd vdd vss divider_ref_flops
benable window_enable 0 v={vdd/2*(
+ tanh((time - first_edge + 0.6*period)/sel_tau) - tanh((time - first_edge - 0.4*period)/sel_tau)
+ + tanh((time - first_edge - tref + 0.6*period)/sel_tau) - tanh((time - first_edge - tref - 0.4*period)/sel_tau))}
xfb_path t4n window_enable fb vdd vss divider_fb_path

* output loads, and a next stage on each divider tap in place of the divider's clock inputs
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl2p t2p vdd vss nextstage
xl2n t2n vdd vss nextstage

.save v(s4n) v(s4p) v(refp) v(refn) v(refin) v(sel) v(seln) v(ref) v(fb) v(t4n) v(t4p)
+ v(xrefbuf.refin_n) v(xrefbuf.refp_mid) v(xrefbuf.tap_n) v(xrefbuf.tap_p) v(xrefbuf.ref_bar)
+ v(xrefbuf.xtap.a) v(xrefbuf.xtap.b) v(xrefbuf.xtap.c) v(xrefbuf.xtap.d)
+ v(xb4.a) v(xb4.b) v(xb4.c) v(xb4.d) v(xfb_path.fb_bar) v(xfb_path.hold)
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
let from_check = cs_check - cs_period/2

meas tran s4n_at when v(s4n)=$&half rise=1 from=$&from_check

* reference path at the checked window, each node from the crossing before it
if cs_measure gt 0
meas tran refin_at when v(refin)=$&half rise=1 from=$&from_check
meas tran refp_at when v(refp)=$&half rise=1 from=$&refin_at
let from_ref = refp_at - 0.1*cs_period
meas tran refn_at when v(refn)=$&half fall=1 from=$&from_ref
meas tran tap_b_at when v(xrefbuf.xtap.b)=$&half fall=1 from=$&from_ref
meas tran tap_c_at when v(xrefbuf.xtap.c)=$&half rise=1 from=$&from_ref
meas tran tap_d_at when v(xrefbuf.xtap.d)=$&half fall=1 from=$&from_ref
meas tran tap_n_at when v(xrefbuf.tap_n)=$&half rise=1 from=$&from_ref
meas tran ref_bar_at when v(xrefbuf.ref_bar)=$&half fall=1 from=$&from_ref
meas tran ref_at when v(ref)=$&half rise=1 from=$&from_ref
meas tran refp_rise trig v(refp) val=$&low rise=1 from=$&from_ref targ v(refp) val=$&high rise=1 from=$&from_ref
meas tran refn_fall trig v(refn) val=$&high fall=1 from=$&from_ref targ v(refn) val=$&low fall=1 from=$&from_ref
meas tran ref_rise trig v(ref) val=$&low rise=1 from=$&from_ref targ v(ref) val=$&high rise=1 from=$&from_ref

* ring path at the same window
let from_ring = s4n_at - 0.1*cs_period
meas tran s4p_at when v(s4p)=$&half fall=1 from=$&from_ring
meas tran b4_b_at when v(xb4.b)=$&half fall=1 from=$&from_ring
meas tran b4_c_at when v(xb4.c)=$&half rise=1 from=$&from_ring
meas tran b4_d_at when v(xb4.d)=$&half fall=1 from=$&from_ring
meas tran t4n_at when v(t4n)=$&half rise=1 from=$&from_ring
meas tran fb_bar_at when v(xfb_path.fb_bar)=$&half fall=1 from=$&from_ring
meas tran fb_at when v(fb)=$&half rise=1 from=$&from_ring
meas tran s4n_rise trig v(s4n) val=$&low rise=1 from=$&from_ring targ v(s4n) val=$&high rise=1 from=$&from_ring
meas tran s4p_fall trig v(s4p) val=$&high fall=1 from=$&from_ring targ v(s4p) val=$&low fall=1 from=$&from_ring
meas tran fb_rise trig v(fb) val=$&low rise=1 from=$&from_ring targ v(fb) val=$&high rise=1 from=$&from_ring

let ref_lag_ps = (ref_at - refp_at)*1e12
let fb_lag_ps = (fb_at - s4n_at)*1e12
let refp_delay_ps = (refp_at - refin_at)*1e12
let refn_after_refp_ps = (refn_at - refp_at)*1e12
let s4p_after_s4n_ps = (s4p_at - s4n_at)*1e12
let tap_b_ps = (tap_b_at - refp_at)*1e12
let tap_c_ps = (tap_c_at - tap_b_at)*1e12
let tap_d_ps = (tap_d_at - tap_c_at)*1e12
let tap_n_ps = (tap_n_at - tap_d_at)*1e12
let ref_bar_ps = (ref_bar_at - tap_n_at)*1e12
let ref_ps = (ref_at - ref_bar_at)*1e12
let b4_b_ps = (b4_b_at - s4n_at)*1e12
let b4_c_ps = (b4_c_at - b4_b_at)*1e12
let b4_d_ps = (b4_d_at - b4_c_at)*1e12
let t4n_ps = (t4n_at - b4_d_at)*1e12
let fb_bar_ps = (fb_bar_at - t4n_at)*1e12
let fb_ps = (fb_at - fb_bar_at)*1e12
let s4n_edge_at_ps = (s4n_at - cs_check)*1e12
let refp_at_ps = (refp_at - cs_check)*1e12
let refp_rise_ps = refp_rise*1e12
let refn_fall_ps = refn_fall*1e12
let ref_rise_ps = ref_rise*1e12
let s4n_rise_ps = s4n_rise*1e12
let s4p_fall_ps = s4p_fall*1e12
let fb_rise_ps = fb_rise*1e12
echo "ref_lag_ps = $&ref_lag_ps"
echo "fb_lag_ps = $&fb_lag_ps"
echo "refp_delay_ps = $&refp_delay_ps"
echo "refn_after_refp_ps = $&refn_after_refp_ps"
echo "s4p_after_s4n_ps = $&s4p_after_s4n_ps"
echo "tap_b_ps = $&tap_b_ps"
echo "tap_c_ps = $&tap_c_ps"
echo "tap_d_ps = $&tap_d_ps"
echo "tap_n_ps = $&tap_n_ps"
echo "ref_bar_ps = $&ref_bar_ps"
echo "ref_ps = $&ref_ps"
echo "b4_b_ps = $&b4_b_ps"
echo "b4_c_ps = $&b4_c_ps"
echo "b4_d_ps = $&b4_d_ps"
echo "t4n_ps = $&t4n_ps"
echo "fb_bar_ps = $&fb_bar_ps"
echo "fb_ps = $&fb_ps"
echo "s4n_edge_at_ps = $&s4n_edge_at_ps"
echo "refp_at_ps = $&refp_at_ps"
echo "refp_rise_ps = $&refp_rise_ps"
echo "refn_fall_ps = $&refn_fall_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "s4n_rise_ps = $&s4n_rise_ps"
echo "s4p_fall_ps = $&s4p_fall_ps"
echo "fb_rise_ps = $&fb_rise_ps"
end

* the probe's period and first rise, as in the ring mux load bench
let from_first = cs_first - cs_period/2
meas tran s4n_first when v(s4n)=$&half rise=1 from=$&from_first
let from_prior = s4n_at - cs_period*1.5
meas tran s4n_before when v(s4n)=$&half rise=1 from=$&from_prior
let s4n_first_ns = s4n_first*1e9
let s4n_period_ps = (s4n_at - s4n_before)*1e12
echo "s4n_first_ns = $&s4n_first_ns"
echo "s4n_period_ps = $&s4n_period_ps"
.endc
.end
