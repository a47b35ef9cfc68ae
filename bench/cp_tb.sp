* cp_tb: charge pump currents, charge per reference cycle and offset trim

* corner, tt (ss: 7nm_SS.pm, -40, 0.665, 1.2; ff: 7nm_FF.pm, 105, 0.735, 0.8)
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/cp.sp
* end of corner

.param sigma_vt=0.01
.param overlap=38p
.param nominal=1
.csparam cs_nominal={nominal}

* The kit's BSIM-CMG adds no gmin, so the inner node of an off nand stack floats and the operating
* point fails at -40 C. rshunt puts 10 Gohm from every node to ground. The leakage figure takes off
* its share at vctrl.
.option method=trap rshunt=1e10

* supplies, the pump on its own for the current figure
vdd vdd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}

* PFD stand-in: one reset overlap of equal up and dn pulses in a 4 ns cycle, through 2-fin inverters
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Cw_out out vss {wire_ff*cspread*1e-15}
.ends driver
vup_in up_in 0 dc {vdd} pulse({vdd} 0 0.5n 10p 10p {overlap-10p} 4n)
vupb_in upb_in 0 dc 0 pulse(0 {vdd} 0.5n 10p 10p {overlap-10p} 4n)
vdn_in dn_in 0 dc {vdd} pulse({vdd} 0 0.5n 10p 10p {overlap-10p} 4n)
vdnb_in dnb_in 0 dc 0 pulse(0 {vdd} 0.5n 10p 10p {overlap-10p} 4n)
xup_driver up_in up vdd 0 driver
xupb_driver upb_in upb vdd 0 driver
xdn_driver dn_in dn vdd 0 driver
xdnb_driver dnb_in dnb vdd 0 driver

* static codes, icp 10 and trim 0
ven en 0 dc {vdd}
vicp1 icp1 0 dc {vdd}
vicp0 icp0 0 dc 0
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* vctrl held by a source, whose current is the pump's output
xcp up upb dn dnb en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd_cp 0 cp
vforce vctrl 0 dc 0.35

.control
op
let vdd_value = v(vdd)
let half = vdd_value/2
set vddv = $&vdd_value
set halfv = $&half
let supply = -i(vdd_cp)*1e6
echo "supply_ua = $&supply"

* up and down currents against vctrl at code 10
alter vup_in dc=0
alter vupb_in dc=$vddv
dc vforce 0.15 0.55 0.1
let current = i(vforce)*1e6
let index = 0
foreach point 0p15 0p25 0p35 0p45 0p55
  let value = current[index]
  echo "iup_{$point}_ua = $&value"
  let index = index + 1
end
alter vup_in dc=$vddv
alter vupb_in dc=0
alter vdn_in dc=0
alter vdnb_in dc=$vddv
dc vforce 0.15 0.55 0.1
let current = -i(vforce)*1e6
let index = 0
foreach point 0p15 0p25 0p35 0p45 0p55
  let value = current[index]
  echo "idn_{$point}_ua = $&value"
  let index = index + 1
end
alter vdn_in dc=$vddv
alter vdnb_in dc=0

* leakage into vctrl with en low, less the shunt at vctrl
alter ven dc=0
dc vforce 0.15 0.55 0.2
let leak = (i(vforce) + v(vctrl)/1e10)*1e12
let leak0 = leak[0]
let leak1 = leak[1]
let leak2 = leak[2]
echo "leak_0p15_pa = $&leak0"
echo "leak_0p35_pa = $&leak1"
echo "leak_0p55_pa = $&leak2"
alter ven dc=$vddv

* charge in one cycle with equal pulses of one reset overlap
* A 20 ps maximum step misses up to 0.15 fC of the switching charge, 2 ps agrees with 1 ps within
* 0.01 fC. The pump settles within 1 ns of the pulse, and the rest of the cycle carries only the
* leakage printed above, so the integral stops at 2.3 ns.
set count = 0
foreach point 0p15 0p35 0p55
  let level = 0.15 + 0.2*$count
  set levelv = $&level
  alter vforce dc=$levelv
  let next = $count + 1
  set count = $&next
  tran 2p 2.4n 0 2p
  meas tran charge integ i(vforce) from=0.3n to=2.3n
  meas tran width_up trig v(up) val=$halfv rise=1 targ v(up) val=$halfv fall=1
  meas tran width_dn trig v(dn) val=$halfv rise=1 targ v(dn) val=$halfv fall=1
  let charge_fc = charge*1e15
  let up_ps = width_up*1e12
  let dn_ps = width_dn*1e12
  echo "charge_{$point}_fc = $&charge_fc"
  echo "pulse_up_{$point}_ps = $&up_ps"
  echo "pulse_dn_{$point}_ps = $&dn_ps"
end
alter vforce dc=0.35

if cs_nominal > 0.5
  * current codes at 0.35 V
  foreach code 0 1 3
    if $code = 0
      alter vicp1 dc=0
      alter vicp0 dc=0
    end
    if $code = 1
      alter vicp1 dc=0
      alter vicp0 dc=$vddv
    end
    if $code = 3
      alter vicp1 dc=$vddv
      alter vicp0 dc=$vddv
    end
    alter vup_in dc=0
    alter vupb_in dc=$vddv
    op
    let up_value = i(vforce)*1e6
    set upv = $&up_value
    alter vup_in dc=$vddv
    alter vupb_in dc=0
    alter vdn_in dc=0
    alter vdnb_in dc=$vddv
    op
    let dn_value = -i(vforce)*1e6
    alter vdn_in dc=$vddv
    alter vdnb_in dc=0
    echo "iup_code{$code}_ua = $upv"
    echo "idn_code{$code}_ua = $&dn_value"
  end
  alter vicp1 dc=$vddv
  alter vicp0 dc=0

  * trim at both ends of its range
  alter vtrim4 dc=$vddv
  alter vtrim3 dc=$vddv
  alter vtrim2 dc=$vddv
  alter vtrim1 dc=$vddv
  alter vtrim0 dc=$vddv
  tran 2p 2.4n 0 2p
  meas tran charge integ i(vforce) from=0.3n to=2.3n
  let charge_fc = charge*1e15
  echo "charge_plus31_fc = $&charge_fc"
  alter vtrim5 dc=$vddv
  tran 2p 2.4n 0 2p
  meas tran charge integ i(vforce) from=0.3n to=2.3n
  let charge_fc = charge*1e15
  echo "charge_minus31_fc = $&charge_fc"

  * one LSB each way, for the step at the middle of the range
  alter vtrim4 dc=0
  alter vtrim3 dc=0
  alter vtrim2 dc=0
  alter vtrim1 dc=0
  tran 2p 2.4n 0 2p
  meas tran charge integ i(vforce) from=0.3n to=2.3n
  let charge_fc = charge*1e15
  echo "charge_minus1_fc = $&charge_fc"
  alter vtrim5 dc=0
  tran 2p 2.4n 0 2p
  meas tran charge integ i(vforce) from=0.3n to=2.3n
  let charge_fc = charge*1e15
  echo "charge_plus1_fc = $&charge_fc"
end
.endc
.end
