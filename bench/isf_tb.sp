MIST-QUAD ring ISF bench, free-running ring with charge kicks on s2p

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40
.param vdd=0.665
.param rspread=1.2 cspread=1.2 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
* bench/jitter.py writes the kit's BUFx2 into the run folder
.include kit_buffer.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp

* Nominal devices, so that every ring node has the ISF of s2p shifted by its place in the ring and one
* stage of the noise bench stands for all four.
.param sigma_vt=0

* operating point
.param vctrl_level=0.3325
.param band3_bit=1
.param band2_bit=0
.param band1_bit=0
.param band0_bit=0

* run
.param stop=40n
.param step=1p

* supplies ramped from zero, and the ring ground
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}
vctrl vctrl_source vssr {vctrl_level}
rctrl vctrl_source vctrl 100

* codes
vband3 band3 0 {band3_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband0 band0 0 {band0_bit*vdd}
ven en_source 0 pwl(0 0 300p 0 350p {vdd})
xen en_source vdd vss en BUFx2_ASAP7_75t_R

* ring with the mux idle, every node buffered
xring vss vdd vss vdd vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss outbuf

* loads, with a next stage on each divider tap in place of the divider's clock inputs
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
xl2p t2p vdd vss nextstage
xl2n t2n vdd vss nextstage
xl4n t4n vdd vss nextstage

* Nominal devices leave the ring balanced after en, so one large kick starts it.
bstart 0 s1p I = {2f/(5p*sqrt(pi))}*exp(-((time - 500p)/5p)^2)

* bench/jitter.py places its Gaussian charge kicks on s2p here

.save v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n)
.option method=trap
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata isf.txt v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n)
.endc
.end
