MIST-QUAD ring start-up bench, no initial condition

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40
.param vdd=0.665
.param rspread=1.2 cspread=1.2 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
.include ../ip/refbuf.sp
.include ../ip/divider.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp

* Start ways: 1 ring_en with the supply up, 2 supply ramp with ring_en high,
* 3 the divider's forced window, released by the reference's rising edge.
.param way=1
.param sigma_vt=0.01
.param ratio=2
.param band3_bit=0
.param band2_bit=0
.param band1_bit=0
.param band0_bit=0
.param ramp=200p
.param enable_at=0.6n
.param release_at=1.6n
.param ref_rise=0.3n
.param step=2.5p
.param stop=4n

* supply
* A raised-cosine ramp has no corner for the solver to land on while the ring is already turning.
bvdd vdd 0 v = {vdd}*0.5*(1 - cos(pi*min(time, {ramp})/{ramp}))
vss vss 0 0

* vctrl held at the filter's preset tap, half the supply above the ring ground
bvctrl vctrl_source vssr v = (v(vdd) - v(vssr))/2
rctrl vctrl_source vctrl 100

* codes, N = 16
vband3 band3 0 {band3_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband0 band0 0 {band0_bit*vdd}
vnsel1 nsel1 0 {vdd}
vnsel0 nsel0 0 0

* ring_en through a kit buffer
.if (way == 2)
ren ring_en_source vdd 1
.else
bring_en ring_en_source 0 v = v(vdd)/2*(1 + tanh((time - {enable_at})/8e-12))
.endif
xring_en ring_en_source vdd vss ring_en BUFx2_ASAP7_75t_R

* Reference through 50 ohm, tanh of a sine at 250 MHz rising at ref_rise, with inj_en low. The divider's
* restart flops power up forcing the window, so ring_en rises after the first reference edge has cleared
* them. For the forced window the reference instead falls with inj_en low to clear the restart flops,
* rises, falls again with inj_en high to force the window, and rises at release_at. One ns later, while
* it is high and flat, it hands over to the 250 MHz train.
.param edge=22.8p
.param clear_fall=0.3n
.param clear_rise=0.6n
.param inj_at=0.75n
.param force_fall={release_at - 0.7n}
.param handover={release_at + 1n}
.if (way == 3)
bref refin_source 0 v = v(vdd)*0.25*(1 - tanh((time - {handover})/{edge}))
+ *(2 - tanh((time - {clear_fall})/{edge}) + tanh((time - {clear_rise})/{edge})
+ - tanh((time - {force_fall})/{edge}) + tanh((time - {release_at})/{edge}))
+ + v(vdd)*0.25*(1 + tanh((time - {handover})/{edge}))*(1 + tanh(28*sin(2*pi/4n*(time - {release_at}))))
binj inj_source 0 v = v(vdd)/2*(1 + tanh((time - {inj_at})/8e-12))
.else
bref refin_source 0 v = v(vdd)*0.5*(1 + tanh(28*sin(2*pi/4n*(time - {ref_rise}))))
vinj inj_source 0 0
.endif
rref refin_source refin 50
xinj inj_source vdd vss inj_en BUFx2_ASAP7_75t_R

* The script adds the top level's reference buffer, ring, buffers and divider with the corner header,
* without the detector, pump and filter, so vctrl is held by the source above.

* output loads
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage

* detector, sampler and logic loads
Nref_load_p ref_load ref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nref_load_n ref_load ref vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfb_load_p fb_load fb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfb_load_n fb_load fb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nslow_load_p slow_load fb_slow vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nslow_load_n slow_load fb_slow vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_ref_load ref_load vss {wire_ff*cspread*1e-15}
Cw_fb_load fb_load vss {wire_ff*cspread*1e-15}
Cw_slow_load slow_load vss {wire_ff*cspread*1e-15}
cclk_ref clk_ref vss {2e-15*cspread}

.save v(ck0) v(ck90) v(ring_en) v(refp) v(sel)
.option method=trap
.tran {step} {stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata start.txt v(ck0) v(ck90) v(ring_en) v(refp) v(sel)
.endc
.end
