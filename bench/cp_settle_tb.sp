* cp_settle_tb: pump and filter from power-up, net charge of every reference cycle

* corner, tt (ss: 7nm_SS.pm, -40, 0.665, 1.2; ff: 7nm_FF.pm, 105, 0.735, 0.8)
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/cp.sp
.include ../ip/lf.sp
* end of corner

.param sigma_vt=0
.param overlap=38p
.param stop=400n
.param max_step=20p
.param reference_stop=40.3n
.csparam cs_vdd={vdd}
.csparam cs_stop={stop}
.csparam cs_max_step={max_step}
.csparam cs_reference_stop={reference_stop}

* The operating point of the reference run needs the shunt at -40 C, as in cp_tb.sp. Its 35 pA at vctrl
* is under 0.01 ps of Icp a cycle.
.option method=trap rshunt=1e10

* supply ramp, replaced by a flat supply for the reference run
vdd vdd 0 pwl(0 0 0.2n {vdd})

* PFD stand-in, as in cp_tb.sp
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nn out in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Cw_out out vss {wire_ff*cspread*1e-15}
.ends driver
vup_in up_in 0 pulse({vdd} 0 0.5n 10p 10p {overlap-10p} 4n)
vupb_in upb_in 0 pulse(0 {vdd} 0.5n 10p 10p {overlap-10p} 4n)
vdn_in dn_in 0 pulse({vdd} 0 0.5n 10p 10p {overlap-10p} 4n)
vdnb_in dnb_in 0 pulse(0 {vdd} 0.5n 10p 10p {overlap-10p} 4n)
xup_driver up_in up vdd 0 driver
xupb_driver upb_in upb vdd 0 driver
xdn_driver dn_in dn vdd 0 driver
xdnb_driver dnb_in dnb vdd 0 driver

* pump at code 10 and trim 0, en tied to the supply
* The logic holds en low until cp_en, but both sources run all the time, so the bias settles the same.
* en is held high here so that every cycle shows the charge the pump would deliver if released then.
xcp up upb dn dnb vdd vdd 0 0 0 0 0 0 0 pump_out vdd 0 cp
vsense pump_out vctrl 0

* filter held at the vdd/2 tap, as during the band search
xlf vctrl vdd 0 vdd 0 lf

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* power-up, every node at zero
tran 1p $&cs_stop 0 $&cs_max_step uic
wrdata cp_settle_powerup.txt i(vsense) v(vctrl) v(xcp.bias_n)

* reference from the operating point with the supply up
set vddv = $&cs_vdd
alter @vdd[pwl] = [ 0 $vddv 0.2n $vddv ]
tran 1p $&cs_reference_stop 0 $&cs_max_step
wrdata cp_settle_reference.txt i(vsense) v(vctrl) v(xcp.bias_n)
.endc
.end
