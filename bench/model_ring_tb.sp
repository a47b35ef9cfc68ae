MIST-QUAD model fit, ring frequency at stepped vctrl in one band

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp
.include ring_loads.sp

.param sigma_vt=0
.param band3_bit=0
.param band2_bit=0
.param band1_bit=0
.param band0_bit=0

* vctrl plateaus and the times of the steps between them
.param v1=0.15
.param v2=0.25
.param v3=0.35
.param v4=0.455
.param v5=0.55
.param t1=4.3n
.param t2=6.7n
.param t3=8.5n
.param t4=9.8n
.param tstop=11.1n
.param tstep=2.5p

* supplies ramped from zero, and the ring ground
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}

* vctrl steps are tanh edges, because source corners inside a ring transition stop the run.
* A scaled number such as 20p inside a B-source expression is misread, so the edge is a parameter.
.param edge=20p
bvctrl vctrl_source vssr V = v1 + (v2 - v1)*0.5*(1 + tanh((time - t1)/edge)) + (v3 - v2)*0.5*(1 + tanh((time - t2)/edge))
+ + (v4 - v3)*0.5*(1 + tanh((time - t3)/edge)) + (v5 - v4)*0.5*(1 + tanh((time - t4)/edge))
rctrl vctrl_source vctrl 100

* codes
vband3 band3 0 {band3_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband0 band0 0 {band0_bit*vdd}
ven en_src 0 pwl(0 0 300p 0 350p {vdd})
xen en_src vdd vss en BUFx2_ASAP7_75t_R

* ring with the mux idle, its pairs buffered as in the top level
xring vss vdd vss vdd vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss outbuf
xloads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring_loads

* output loads, and a next stage on each divider clock pin in place of the divider
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl4n t4n vdd vss nextstage
xl2p t2p vdd vss nextstage

.option method=trap
.tran {tstep} {tstop}
.control
save v(ck0) v(vctrl) v(s4n)
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt v(ck0) v(vctrl) v(s4n)
.endc
.end
