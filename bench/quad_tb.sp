MIST-QUAD quadrature bench, free-running ring with its output buffers and their loads

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp
.include ring_loads.sp

* operating point, set by bench/quad.py
.param sigma_vt=0.01
.param vctrl_set=0.32
.param band3_bit=0
.param band2_bit=0
.param band1_bit=0
.param band0_bit=0

* supplies ramped from zero, the two output buffers on their own meter
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
vbuffers vdd vdd_buffers 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}
vctrl vctrl_source vssr {vctrl_set}
rctrl vctrl_source vctrl 100

* codes
vband3 band3 0 {band3_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband0 band0 0 {band0_bit*vdd}

* A smooth enable edge at 325 ps, because a PWL corner while the ring starts can collapse the time step.
ben en_source 0 v = {vdd/2}*(1 + tanh((time - 325e-12)/8e-12))
ren en_source en 200
cw_en en vss {wire_ff*cspread*1e-15}

* ring with the mux idle
xring vss vdd vss vdd vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring

* quadrature outputs
xb1 s1p s1n ck0 ck180 vdd_buffers vss outbuf
xb3 s3p s3n ck90 ck270 vdd_buffers vss outbuf

* divider taps and the dummy pair, t4p unloaded as in the top level
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss tapbuf

* the divider's input and the dummy buffers, and the sampler inverters, as in the top level
xloads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring_loads

* next stages, and one on each divider tap in place of the divider's clock inputs
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl2p t2p vdd vss nextstage
xl2n t2n vdd vss nextstage
xl4n t4n vdd vss nextstage

* 200 steps a cycle at 4 GHz, since these edges feed a phase error
.save v(ck0) v(ck90) v(ck180) v(ck270) v(s1p) v(s1n) v(s3p) v(s3n) i(vbuffers)
.option method=trap
.tran 1p 3.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata quad.txt v(ck0) v(ck90) v(ck180) v(ck270) v(s1p) v(s1n) v(s3p) v(s3n) i(vbuffers)
.endc
.end
