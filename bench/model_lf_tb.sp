MIST-QUAD model fit, filter preset from below and from above

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/lf.sp
* end of corner

.param sigma_vt=0
.param vstart=0

vdd vdd 0 {vdd}
vpreset preset 0 {vdd}
vpsel psel 0 0
xlf vctrl preset psel vdd 0 lf

* vctrl is held at vstart through this bench switch for the first nanosecond of a run, never in DC
vforce force 0 {vstart}
vhold hold 0 dc 0 pwl(0 1 1n 1 1.01n 0)
sforce vctrl force hold 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16

.option method=trap
.tran 5p 120n 0 5p

.control
op
let supply = v(vdd)
set vddv = $&supply
foreach select 0 1
  if $select = 1
    alter vpsel dc=$vddv
  end

* tap with the switch open
  op
  let tap = v(vctrl)
  echo "tap_psel{$select}_v = $&tap"
  set tapv = $&tap

* from 0 V: time to come within 2 mV of the tap
  alter vforce dc=0
  run
  let goal = $tapv - 2e-3
  meas tran t_rise when v(vctrl)=$&goal rise=1
  let rise_ns = (t_rise - 1e-9)*1e9
  echo "rise_psel{$select}_ns = $&rise_ns"

* from vdd: two samples on the divider's exponential
  alter vforce dc=$vddv
  run
  meas tran v_early find v(vctrl) at=6n
  meas tran v_late find v(vctrl) at=36n
  let tau_ns = 30/ln((v_early - $tapv)/(v_late - $tapv))
  echo "fall_tau_psel{$select}_ns = $&tau_ns"
end
.endc
.end
