* refbuf_tb: reference buffer bench

* corner, tt (ss: 7nm_SS.pm, -40, 0.665, 1.2; ff: 7nm_FF.pm, 105, 0.735, 0.8)
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rspread=1 cspread=1 wire_ff=0.15
.include ../ip/refbuf.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
* end of corner

.param sigma_vt=0

.option method=trap

vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}

* 250 MHz reference through 50 ohm, 50 ps from 10 to 90 %
vsource source 0 pulse(0 {vdd} 1n 62.5p 62.5p 1.9375n 4n)
Rsource source refin 50

xrefbuf refin ref refp refn clk_ref vdd_buffer 0 refbuf

* ref: PFD and divider flops, about 6 fins
Nref_load_p ref_load ref vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nref_load_n ref_load ref 0 0 nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Cw_ref_load ref_load 0 {wire_ff*cspread*1e-15}

* clk_ref: logic input, about 2 fins
Nclock_load_p clock_load clk_ref vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nclock_load_n clock_load clk_ref 0 0 nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_clock_load clock_load 0 {wire_ff*cspread*1e-15}

* refp and refn: the live mux with sel high, its feedback gate off, and the stage's delay inverter
.subckt mux_load in feedback vdd vss
Npass_n node vdd in vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npass_p node vss in vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfeedback_n node vss feedback vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfeedback_p node vdd feedback vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndelay_p out node vdd vdd pmos_lvt l=40n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Ndelay_n out node vss vss nmos_lvt l=40n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Cw_node node vss {wire_ff*cspread*1e-15}
Cw_out out vss {wire_ff*cspread*1e-15}
.ends mux_load
vfeedback feedback 0 0
xmux_p refp feedback vdd 0 mux_load
xmux_n refn feedback vdd 0 mux_load

* uic, because the tap buffer copy's latches have no operating point at -40 C
.tran 0.5p 10n 0 0.5p uic

.control
run
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
set halfv = $&half
set lowv = $&low
set highv = $&high

* second reference cycle, 5 to 9 ns
meas tran refin_rise when v(refin)=$halfv from=4.5n rise=1
meas tran refp_rise when v(refp)=$halfv from=4.5n rise=1
meas tran refp_fall when v(refp)=$halfv from=4.5n fall=1
meas tran refn_rise when v(refn)=$halfv from=4.5n rise=1
meas tran refn_fall when v(refn)=$halfv from=4.5n fall=1
meas tran ref_rise when v(ref)=$halfv from=4.5n rise=1
meas tran ref_fall when v(ref)=$halfv from=4.5n fall=1
meas tran clock_rise when v(clk_ref)=$halfv from=4.5n rise=1
meas tran refp_tr trig v(refp) val=$lowv from=4.5n rise=1 targ v(refp) val=$highv from=4.5n rise=1
meas tran refp_tf trig v(refp) val=$highv from=4.5n fall=1 targ v(refp) val=$lowv from=4.5n fall=1
meas tran refn_tr trig v(refn) val=$lowv from=4.5n rise=1 targ v(refn) val=$highv from=4.5n rise=1
meas tran refn_tf trig v(refn) val=$highv from=4.5n fall=1 targ v(refn) val=$lowv from=4.5n fall=1
meas tran ref_tr trig v(ref) val=$lowv from=4.5n rise=1 targ v(ref) val=$highv from=4.5n rise=1
meas tran supply avg i(vdd_buffer) from=5n to=9n

let skew_rise = (refp_rise - refn_fall)*1e12
let skew_fall = (refp_fall - refn_rise)*1e12
let lag_rise = (ref_rise - refp_rise)*1e12
let lag_fall = (ref_fall - refp_fall)*1e12
let delay_refp = (refp_rise - refin_rise)*1e12
let delay_clock = (clock_rise - refin_rise)*1e12
let slew_refp_rise = refp_tr*1e12
let slew_refp_fall = refp_tf*1e12
let slew_refn_rise = refn_tr*1e12
let slew_refn_fall = refn_tf*1e12
let slew_ref_rise = ref_tr*1e12
let supply_ua = -supply*1e6
echo "refbuf.skew_refp_rise_ps = $&skew_rise"
echo "refbuf.skew_refp_fall_ps = $&skew_fall"
echo "refbuf.ref_lag_rise_ps = $&lag_rise"
echo "refbuf.ref_lag_fall_ps = $&lag_fall"
echo "refbuf.delay_refp_ps = $&delay_refp"
echo "refbuf.delay_clk_ref_ps = $&delay_clock"
echo "refbuf.slew_refp_rise_ps = $&slew_refp_rise"
echo "refbuf.slew_refp_fall_ps = $&slew_refp_fall"
echo "refbuf.slew_refn_rise_ps = $&slew_refn_rise"
echo "refbuf.slew_refn_fall_ps = $&slew_refn_fall"
echo "refbuf.slew_ref_rise_ps = $&slew_ref_rise"
echo "refbuf.supply_ua = $&supply_ua"
.endc
.end
