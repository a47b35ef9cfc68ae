MIST-QUAD loop bench pre-run: the pump and filter settle from power-up with the loop open

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=21
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/cp.sp
.include ../ip/lf.sp
* the pump and filter of the top level, in its order
.include behavioural/loop_side.sp
* end of corner

.param sigma_vt=0.01
.param icp1=1
.param icp0=0
.param trim5=0
.param trim4=0
.param trim3=0
.param trim2=0
.param trim1=0
.param trim0=0
.param vctrl_start=0.35
.param tstop=300n

* supply from zero, as at power-up; the loop's runs then start with every node of the pump and filter here
vdd vdd 0 pwl(0 0 0.2n {vdd})
vss vss 0 0
rref refin 0 1k

* codes; cp_en and preset stay low, so vctrl floats on the filter from vctrl_start
vring_en ring_en 0 0
vpreset preset 0 0
vpsel psel 0 0
vcp_en cp_en 0 0
vinj_en inj_en 0 0
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vnsel1 nsel1 0 0
vnsel0 nsel0 0 0
vicp1 icp1 0 {icp1*vdd}
vicp0 icp0 0 {icp0*vdd}
vtrim5 trim5 0 {trim5*vdd}
vtrim4 trim4 0 {trim4*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}

xdut vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near mist_quad
.ic v(xdut.vctrl)={vctrl_start}

.save v(xdut.vctrl)
.option method=trap
.tran 20p {tstop} uic

.control
run
let vctrl_end = v(xdut.vctrl)[length(time) - 1]
echo prerun_vctrl_end = $&vctrl_end
wrnodev prerun.ic
.endc
.end
