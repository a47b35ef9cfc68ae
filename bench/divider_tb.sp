MIST-QUAD divider bench, select window against the replaced edge on the transistor ring

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/divider.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp

.param sigma_vt=0

* N code, 00 for 12, 01 for 14, 10 for 16
.param nsel1_bit=1
.param nsel0_bit=0

* vctrl, a staircase of eight steps from stair_start when vctrl_step is not zero
* A short staircase ends at t_stop, before its last steps.
.param band=0
.param vctrl_start=0.32
.param vctrl_step=0
.param stair=1.5n
.param stair_start=0

* reference edges rise at 1, 5, 9 and 13 ns, so r0 is the edge at 5 ns
.param ref_period=4n
.param first_edge=1n
.param ref_lag=16p
.param t_ring_en=0.3n
.param t_inj=2n
.param t_handover=6n
.param t_stop=13.6n

* supplies ramped from zero, an ammeter on the divider, and the ring ground
vsupply vdd 0 pwl(0 0 0.2n {vdd})
vmeter vdd vdd_divider 0
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}

* control voltage against the ring ground, through 100 ohm
bvctrl vctrl_source vssr v={vctrl_start} + {vctrl_step/2}*(8 + tanh((time - stair_start - 1*stair)/20p)
+ + tanh((time - stair_start - 2*stair)/20p) + tanh((time - stair_start - 3*stair)/20p)
+ + tanh((time - stair_start - 4*stair)/20p) + tanh((time - stair_start - 5*stair)/20p)
+ + tanh((time - stair_start - 6*stair)/20p) + tanh((time - stair_start - 7*stair)/20p)
+ + tanh((time - stair_start - 8*stair)/20p))
rvctrl vctrl_source vctrl 100

* codes
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vnsel1 nsel1 0 {nsel1_bit*vdd}
vnsel0 nsel0 0 {nsel0_bit*vdd}

* enables, smooth edges through 200 ohm
bring_en ring_en_source 0 v={vdd/2}*(1 + tanh((time - {t_ring_en})/8p))
rring_en ring_en_source ring_en 200
cw_ring_en ring_en 0 {wire_ff*cspread*1e-15}
binj_en inj_en_source 0 v={vdd/2}*(1 + tanh((time - {t_inj})/8p))
rinj_en inj_en_source inj_en 200
cw_inj_en inj_en 0 {wire_ff*cspread*1e-15}

* ref at the divider, 50 ps edges through 50 ohm, one reference buffer behind refp
bref ref_source 0 v={vdd/2}*(1 + tanh(28*sin({2*pi/ref_period}*(time - {first_edge + ref_lag}))))
rref ref_source ref 50
cw_ref ref 0 {wire_ff*cspread*1e-15}

* refp and refn at the live mux
* They carry the reference, with ring-node edges, until the restart is over and
* then copies of s4n and s4p, so that every later window injects an edge at zero
* phase error and the ring runs free at its own period. The handover falls in a
* high phase of the reference, while sel is low. The restart runs with a slowed
* ring keep the reference at the mux to the end.
bhandover handover 0 v=0.5*(1 + tanh((time - {t_handover})/5p))
bref_model ref_model 0 v={vdd/2}*(1 + tanh(44*sin({2*pi/ref_period}*(time - {first_edge}))))
brefp refp_drive 0 v=v(handover)*v(s4n) + (1 - v(handover))*v(ref_model)
rrefp refp_drive refp 100
cw_refp refp 0 {wire_ff*cspread*1e-15}
brefn refn_drive 0 v=v(handover)*v(s4p) + (1 - v(handover))*({vdd} - v(ref_model))
rrefn refn_drive refn 100
cw_refn refn 0 {wire_ff*cspread*1e-15}

* ring, driven by the divider's sel and seln
xring refp refn sel seln vctrl band3 band2 band1 band0 ring_en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring

* every ring pair drives one buffer, the stage 1 pair the divider, and the stage 3 pair a dummy buffer to match
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss tapbuf
xd3 s3p s3n t3p t3n vdd vss outbuf

* output loads
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage

* device under test
xdivider t4n s1p s1n t2p ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd_divider vss divider

* PFD and sampler inputs on fb, logic on fb_slow
nfb_load_p fb_load fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
nfb_load_n fb_load fb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigma_vt,1)}
nbb_load_p bb_load fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
nbb_load_n bb_load fb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
nslow_load_p slow_load fb_slow vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
nslow_load_n slow_load fb_slow vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
cw_fb_load fb_load 0 {wire_ff*cspread*1e-15}
cw_bb_load bb_load 0 {wire_ff*cspread*1e-15}
cw_slow_load slow_load 0 {wire_ff*cspread*1e-15}

.save v(s4n) v(t4n) v(sel) v(seln) v(ref) v(fb) v(vctrl) i(vmeter)
.option method=trap

* uic with the supply ramp, because the operating point fails at ss (trouble at vssr)
.tran 1p {t_stop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.txt v(s4n) v(t4n) v(sel) v(seln) v(ref) v(fb) v(vctrl) i(vmeter)
.endc
.end
