MIST-QUAD model fit, pump charge per cycle against phase error, detector, pump and filter together

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/pfd.sp
.include ../ip/cp.sp
.include ../ip/lf.sp
* end of corner

.param sigma_vt=0
.param vctrl=0.35
.param icp1_bit=1
.param icp0_bit=0
.param trim5_bit=0
.param trim4_bit=0
.param trim3_bit=0
.param trim2_bit=0
.param trim1_bit=0
.param trim0_bit=0

* The kit's BSIM-CMG adds no gmin, so an off stack's inner node floats and the operating point fails
* at -40 C. rshunt puts 10 Gohm on every node, under 60 pA at vctrl against microamperes measured.
.option rshunt=1e10

* phase error of fb against ref in each reference cycle (ps)
* ref starts high with the detector in reset, and its first fall takes the enable, so cycles 1 to 5 are
* read. A 1 ns cycle holds the charge of a pulse and keeps the run short at the 1 ps step.
.param e1=0 e2=-20 e3=20 e4=-10 e5=10

vdd vdd 0 {vdd}
ven_pfd en_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
ren_pfd en_src en_pfd 50
ven_cp en_cp 0 {vdd}

* reference and fb edges as in the detector's own deck, ref rising through half swing at 1 ns * cycle
vref ref_src 0 pulse({vdd} 0 0.475n 50p 50p 450p 1n)
rref ref_src ref 50
vfb1 fb_src fb_1 pulse(0 {vdd} {1n+e1*1p-10p} 20p 20p 80p 1)
vfb2 fb_1 fb_2 pulse(0 {vdd} {2n+e2*1p-10p} 20p 20p 80p 1)
vfb3 fb_2 fb_3 pulse(0 {vdd} {3n+e3*1p-10p} 20p 20p 80p 1)
vfb4 fb_3 fb_4 pulse(0 {vdd} {4n+e4*1p-10p} 20p 20p 80p 1)
vfb5 fb_4 0 pulse(0 {vdd} {5n+e5*1p-10p} 20p 20p 80p 1)
rfb fb_src fb 200

* bb's inputs are not read here
vring ring_node 0 0
vrefp refp 0 0

xpfd ref fb ring_node refp en_pfd up upb dn dnb bb near vdd 0 pfd
cw_bb bb 0 {wire_ff*cspread*1e-15}
cw_near near 0 {wire_ff*cspread*1e-15}

* codes, static levels at the rails
vicp1 icp1 0 {vdd*icp1_bit}
vicp0 icp0 0 {vdd*icp0_bit}
vtrim5 trim5 0 {vdd*trim5_bit}
vtrim4 trim4 0 {vdd*trim4_bit}
vtrim3 trim3 0 {vdd*trim3_bit}
vtrim2 trim2 0 {vdd*trim2_bit}
vtrim1 trim1 0 {vdd*trim1_bit}
vtrim0 trim0 0 {vdd*trim0_bit}

* vctrl held by the meter, whose current is the pump's output, with the filter idle on it
vforce vctrl 0 dc {vctrl} ac 1
xcp up upb dn dnb en_cp icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd 0 cp
vpreset preset 0 0
vpsel psel 0 0
xlf vctrl preset psel vdd 0 lf

.option method=trap
.tran 1p 5.75n 0 1p

.control
run

* charge into vctrl over each cycle, from a quarter cycle before its ref edge
let errs = vector(5) * 0
let charge = vector(5) * 0
let k = 0
foreach tag 0 m20 p20 m10 p10
  let t_from = 0.75n + k * 1n
  let t_to = t_from + 1n
  meas tran q integ i(vforce) from=$&t_from to=$&t_to
  let charge[k] = q * 1e15
  let value = charge[k]
  echo "charge_{$tag}_fc = $&value"
  let k = k + 1
end
let errs[1] = -20
let errs[2] = 20
let errs[3] = -10
let errs[4] = 10

* least-squares line through the five cycles, fC per ps is mA
let mean_e = mean(errs)
let mean_q = mean(charge)
let slope = mean((errs - mean_e) * (charge - mean_q)) / mean((errs - mean_e) * (errs - mean_e))
let gain_ua = slope * 1e3
let zero_fc = mean_q - slope * mean_e
let late_ua = (charge[2] - charge[0]) / 20 * 1e3
let early_ua = (charge[0] - charge[1]) / 20 * 1e3
echo "charge_gain_ua = $&gain_ua"
echo "charge_zero_fc = $&zero_fc"
echo "charge_gain_late_ua = $&late_ua"
echo "charge_gain_early_ua = $&early_ua"

* capacitance at vctrl of the filter and the idle pump, with the detector in reset as at time zero
ac lin 1 1g 1g
let vctrl_pf = -imag(i(vforce)) / (2 * pi * 1e9) * 1e12
echo "vctrl_capacitance_pf = $&vctrl_pf"
.endc
.end
