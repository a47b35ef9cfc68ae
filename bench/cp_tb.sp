* cp_tb: charge pump and loop filter bench

* corner, tt (ss: 7nm_SS.pm, -40, 0.665, 1.2; ff: 7nm_FF.pm, 105, 0.735, 0.8)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rspread=1 cspread=1 wire_ff=0.15
.param sigma_vt=0
.csparam cs_value={cspread}

.include ../ip/cp.sp
.include ../ip/lf.sp

* The kit's BSIM-CMG adds no gmin, so the inner node of an off nand stack floats and the operating
* point fails at -40 C. rshunt puts 10 Gohm from every node to ground, which adds 15 to 55 pA at
* vctrl. The lf leakage figure takes it off.
.option method=trap rshunt=1e10

* supplies, one per block for the current figures
vdd vdd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vdd_lf vdd_lf 0 {vdd}
vdd_leak vdd_leak 0 {vdd}

* PFD stand-in: 35 ps pulses at 250 MHz through 2-fin inverters
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Cw_out out vss {wire_ff*cspread*1e-15}
.ends driver
vup_in up_in 0 dc {vdd} pulse({vdd} 0 4n 10p 10p 25p 4n)
vupb_in upb_in 0 dc 0 pulse(0 {vdd} 4n 10p 10p 25p 4n)
vdn_in dn_in 0 dc {vdd} pulse({vdd} 0 4n 10p 10p 25p 4n)
vdnb_in dnb_in 0 dc 0 pulse(0 {vdd} 4n 10p 10p 25p 4n)
xup_driver up_in up vdd 0 driver
xupb_driver upb_in upb vdd 0 driver
xdn_driver dn_in dn vdd 0 driver
xdnb_driver dnb_in dnb vdd 0 driver

* static codes
ven en 0 dc {vdd}
vicp1 icp1 0 dc {vdd}
vicp0 icp0 0 dc 0
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vpsel psel 0 dc 0

* preset through an inverter, low unless a run lifts it
vpreset_in preset_in 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
Npreset_p preset preset_in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npreset_n preset preset_in 0 0 nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_preset preset 0 {wire_ff*cspread*1e-15}

* pump into the real filter
xcp up upb dn dnb en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd_cp 0 cp
xlf vctrl preset psel vdd_lf 0 lf

* vctrl is forced through this switch in DC and for the first 2 ns of a run
vforce force 0 dc 0.35
vhold hold 0 dc 1 pwl(0 1 2n 1 2.01n 0)
Sforce vctrl force hold 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* second filter, preset off, for its leakage at a forced vctrl
vleak leak 0 dc 0.15
xlf_leak leak 0 psel vdd_leak 0 lf

.control
* pump currents against vctrl
op
let vdd_value = v(vdd)
let half = vdd_value/2
let c_int = 1e-12*cs_value
set vddv = $&vdd_value
set halfv = $&half
set cintv = $&c_int
let idle_ua = -i(vdd_cp)*1e6
echo "cp.supply_idle_ua = $&idle_ua"
set worstv = 0
foreach code 0 1 2 3
  if $code = 0
    alter vicp1 dc=0
    alter vicp0 dc=0
  end
  if $code = 1
    alter vicp1 dc=0
    alter vicp0 dc=$vddv
  end
  if $code = 2
    alter vicp1 dc=$vddv
    alter vicp0 dc=0
  end
  if $code = 3
    alter vicp1 dc=$vddv
    alter vicp0 dc=$vddv
  end
  alter vup_in dc=0
  alter vupb_in dc=$vddv
  dc vforce 0.15 0.55 0.2
  let iup = i(vforce)*1e6
  let a0 = iup[0]
  let a1 = iup[1]
  let a2 = iup[2]
  set up15 = $&a0
  set up35 = $&a1
  set up55 = $&a2
  alter vup_in dc=$vddv
  alter vupb_in dc=0
  alter vdn_in dc=0
  alter vdnb_in dc=$vddv
  dc vforce 0.15 0.55 0.2
  let idn = -i(vforce)*1e6
  let dn15 = idn[0]
  let dn35 = idn[1]
  let dn55 = idn[2]
  let up15 = $up15
  let up35 = $up35
  let up55 = $up55
  alter vdn_in dc=$vddv
  alter vdnb_in dc=0
  echo "cp.iup_code{$code}_0p15_ua = $&up15"
  echo "cp.iup_code{$code}_0p35_ua = $&up35"
  echo "cp.iup_code{$code}_0p55_ua = $&up55"
  echo "cp.idn_code{$code}_0p15_ua = $&dn15"
  echo "cp.idn_code{$code}_0p35_ua = $&dn35"
  echo "cp.idn_code{$code}_0p55_ua = $&dn55"
  let mismatch = 100*(up35-dn35)/(0.5*(up35+dn35))
  echo "cp.mismatch_code{$code}_pct = $&mismatch"
  let dev = 100*abs(up15/up35-1)
  if 100*abs(up55/up35-1) > dev
    let dev = 100*abs(up55/up35-1)
  end
  if 100*abs(dn15/dn35-1) > dev
    let dev = 100*abs(dn15/dn35-1)
  end
  if 100*abs(dn55/dn35-1) > dev
    let dev = 100*abs(dn55/dn35-1)
  end
  echo "cp.range_code{$code}_pct = $&dev"
  if dev > $worstv
    set worstv = $&dev
  end
  if $code = 2
    let icp = 0.5*(up35+dn35)
    set icpv = $&icp
  end
end
echo "cp.range_worst_pct = $worstv"
alter vicp1 dc=$vddv
alter vicp0 dc=0

* charge per cycle with equal 35 ps pulses, code 10, trim 0
foreach point 1 2 3
  if $point = 1
    alter vforce dc=0.15
    set label = v0p15
  end
  if $point = 2
    alter vforce dc=0.35
    set label = v0p35
  end
  if $point = 3
    alter vforce dc=0.55
    set label = v0p55
  end
  tran 1p 36n 0 1p
  meas tran v_first find v(vctrl) at=11n
  meas tran v_last find v(vctrl) at=31n
  let q_fc = 1e15*$cintv*(v_last - v_first)/5
  let q_ps = 1e3*q_fc/$icpv
  echo "cp.charge_{$label}_fc = $&q_fc"
  echo "cp.charge_{$label}_ps = $&q_ps"
  if $point = 2
    meas tran width_up trig v(up) val=$halfv rise=3 targ v(up) val=$halfv fall=3
    meas tran width_dn trig v(dn) val=$halfv rise=3 targ v(dn) val=$halfv fall=3
    meas tran supply avg i(vdd_cp) from=11n to=31n
    let width_up_ps = width_up*1e12
    let width_dn_ps = width_dn*1e12
    let supply_ua = -supply*1e6
    echo "cp.pulse_up_ps = $&width_up_ps"
    echo "cp.pulse_dn_ps = $&width_dn_ps"
    echo "cp.supply_pulsed_ua = $&supply_ua"
  end
end

* trim at both ends of its range, code 10, vctrl 0.35 V
alter vforce dc=0.35
alter vtrim4 dc=$vddv
alter vtrim3 dc=$vddv
alter vtrim2 dc=$vddv
alter vtrim1 dc=$vddv
alter vtrim0 dc=$vddv
tran 1p 36n 0 1p
meas tran plus_first find v(vctrl) at=11n
meas tran plus_last find v(vctrl) at=31n
let q_plus = 1e15*$cintv*(plus_last - plus_first)/5
set qplusv = $&q_plus
alter vtrim5 dc=$vddv
tran 1p 36n 0 1p
meas tran minus_first find v(vctrl) at=11n
meas tran minus_last find v(vctrl) at=31n
let q_minus = 1e15*$cintv*(minus_last - minus_first)/5
let q_plus = $qplusv
let step_fc = (q_plus - q_minus)/62
let step_ps = 1e3*step_fc/$icpv
let span_ps = 31*step_ps
echo "cp.trim_plus31_fc = $&q_plus"
echo "cp.trim_minus31_fc = $&q_minus"
echo "cp.trim_step_fc = $&step_fc"
echo "cp.trim_step_ps = $&step_ps"
echo "cp.trim_range_ps = $&span_ps"
alter vtrim5 dc=0
alter vtrim4 dc=0
alter vtrim3 dc=0
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0

* preset from 0 V, then hold with en low while the pulses go on
alter vforce dc=0
alter @vhold[pwl] = [ 0 1 1e-9 1 1.01e-9 0 ]
alter @vpreset_in[pwl] = [ 0 $vddv 2e-9 $vddv 2.02e-9 0 50e-9 0 50.02e-9 $vddv ]
alter ven dc=0
foreach select 0 1
  if $select = 1
    alter vpsel dc=$vddv
  end
  tran 5p 100n 0 5p
  meas tran v_tap find v(vctrl) at=49n
  let v_goal = v_tap - 0.002
  meas tran t_settle when v(vctrl)=$&v_goal rise=1
  let settle_ns = (t_settle - 2e-9)*1e9
  let tap_ratio = v_tap/$vddv
  echo "lf.preset_psel{$select}_ratio = $&tap_ratio"
  echo "lf.preset_psel{$select}_settle_ns = $&settle_ns"
  if $select = 0
    meas tran hold_first find v(vctrl) at=59n
    meas tran hold_last find v(vctrl) at=99n
    let drift_mv = 1e3*(hold_last - hold_first)
    let hold_fc = 1e15*$cintv*(hold_last - hold_first)/10
    echo "cp.hold_drift_mv = $&drift_mv"
    echo "cp.hold_charge_fc = $&hold_fc"
  end
end
alter vpsel dc=0

* filter leakage with preset low, and divider current
op
let leak = 1e9*(-i(vleak) - 0.15/1e10)
let divider = -i(vdd_leak)*1e6
echo "lf.leak_0p15_na = $&leak"
echo "lf.divider_psel0_ua = $&divider"
alter vleak dc=0.55
op
let leak = 1e9*(-i(vleak) - 0.55/1e10)
echo "lf.leak_0p55_na = $&leak"
alter vpsel dc=$vddv
op
let divider = -i(vdd_leak)*1e6
echo "lf.divider_psel1_ua = $&divider"
.endc
.end
