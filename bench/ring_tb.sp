MIST-QUAD ring bench, one band at one vctrl, free-running with its real loads

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=11
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp
.include ring_loads.sp

* operating point and run length, set by bench/ring.py
.param sigma_vt=0.01
.param vctrl_set=0.15
.param band0_bit=0
.param band1_bit=0
.param band2_bit=0
.param band3_bit=0
.param tstep=2.5p
.param tstop=5n

* supplies ramped from zero, and the ring ground
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}
vctrl vctrl_source vssr {vctrl_set}
rctrl vctrl_source vctrl 100

* codes
vband0 band0 0 {band0_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband3 band3 0 {band3_bit*vdd}
ven en_src 0 pwl(0 0 300p 0 350p {vdd})
xen en_src vdd vss en BUFx2_ASAP7_75t_R

* ring with the mux idle, every node buffered
xring vss vdd vss vdd vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss outbuf
xloads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss ring_loads

* loads, with a next stage on each divider tap in place of the divider's clock inputs
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl2p t2p vdd vss nextstage
xl2n t2n vdd vss nextstage
xl4n t4n vdd vss nextstage

.option method=trap
.tran {tstep} {tstop}
.control
save v(ck0)
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt v(ck0)
.endc
.end
