MIST-QUAD model fit, pump currents by code, vctrl and trim

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/cp.sp
* end of corner

.param sigma_vt=0

* The kit's BSIM-CMG adds no gmin, so an off stack's inner node floats and the operating point fails
* at -40 C. rshunt puts 10 Gohm on every node, under 60 pA at vctrl against microamperes measured.
.option rshunt=1e10

vdd vdd 0 {vdd}

* pump switches and codes, static levels at the rails
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vicp1 icp1 0 {vdd}
vicp0 icp0 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* vctrl held by the meter
vforce vctrl 0 0.35
xcp up upb dn dnb en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd 0 cp

.control
op
let supply = v(vdd)
set vddv = $&supply

* up and down currents at each code over vctrl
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
  alter vup dc=$vddv
  alter vupb dc=0
  dc vforce 0.15 0.55 0.1
  let iup = i(vforce)*1e6
  let k = 0
  foreach point 15 25 35 45 55
    let value = iup[k]
    echo "iup_c{$code}_v{$point}_ua = $&value"
    let k = k + 1
  end
  alter vup dc=0
  alter vupb dc=$vddv
  alter vdn dc=$vddv
  alter vdnb dc=0
  dc vforce 0.15 0.55 0.1
  let idn = -i(vforce)*1e6
  let k = 0
  foreach point 15 25 35 45 55
    let value = idn[k]
    echo "idn_c{$code}_v{$point}_ua = $&value"
    let k = k + 1
  end
  alter vdn dc=0
  alter vdnb dc=$vddv
end

* full trim at code 2 and 0.35 V: +31 adds to up, -31 to down
alter vicp1 dc=$vddv
alter vicp0 dc=0
alter vtrim4 dc=$vddv
alter vtrim3 dc=$vddv
alter vtrim2 dc=$vddv
alter vtrim1 dc=$vddv
alter vtrim0 dc=$vddv
alter vup dc=$vddv
alter vupb dc=0
op
let value = i(vforce)*1e6
echo "iup_trim_plus_ua = $&value"
alter vup dc=0
alter vupb dc=$vddv
alter vtrim5 dc=$vddv
alter vdn dc=$vddv
alter vdnb dc=0
op
let value = -i(vforce)*1e6
echo "idn_trim_minus_ua = $&value"
.endc
.end
