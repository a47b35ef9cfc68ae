* Loop filter: integrating capacitor and preset to a divider tap
.subckt lf vctrl preset psel vdd vssr

C1 vctrl vssr {1p*cspread}

* divider, tap at vdd/2 or 0.65 vdd
Rtop vdd tap {72k*rspread}
Rbottom tap vssr {72k*rspread}
Rparallel parallel tap {84k*rspread}

* reference divider for the assist, same ratio and unloaded
Rreference_top vdd tap_reference {720k*rspread}
Rreference_bottom tap_reference vssr {720k*rspread}
Rreference_parallel parallel_reference tap_reference {840k*rspread}

* psel switches, sized for about equal drops
Npsel_switch parallel psel_n vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ about 3 mV drop, absorbed in Rparallel
Npsel_reference parallel_reference psel_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ a tenth of the current

* control inverters
Npsel_p psel_n psel vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static, minimum size
Npsel_n psel_n psel vssr vssr nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npreset_p preset_n preset vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npreset_n preset_n preset vssr vssr nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* preset switch
Npreset_ngate vctrl preset tap vssr nmos_rvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ long, regular threshold, under 1 nA off
Npreset_pgate vctrl preset_n tap vdd pmos_rvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* preset assist
* The divider alone would take several of its 36 ns time constants, so an amplifier pulls vctrl up
* to the reference tap while preset is high. It only sources, so a preset from above is slow.
Nassist_tail assist_tail preset vssr vssr nmos_rvt l=500n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ long tail, a few uA, off with preset
Nassist_plus assist_mirror vctrl assist_tail vssr nmos_slvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ low threshold for a 0.33 V tap
Nassist_minus assist_out tap_reference assist_tail vssr nmos_slvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nassist_pdiode assist_mirror assist_mirror vdd vdd pmos_slvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ low threshold, so the kicker is off at balance
Nassist_pload assist_out assist_mirror vdd vdd pmos_slvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nassist_off assist_out preset vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ holds the kicker off
Nassist_kick kick assist_out vdd vdd pmos_rvt l=60n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ about 30 uA at full drive, long for leakage
Nassist_gate vctrl preset_n kick vdd pmos_rvt l=60n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ stacked off device cuts leakage

* wire loads
Cw_tap tap vssr {wire_ff*cspread*1e-15}
Cw_parallel parallel vssr {wire_ff*cspread*1e-15}
Cw_tap_reference tap_reference vssr {wire_ff*cspread*1e-15}
Cw_parallel_reference parallel_reference vssr {wire_ff*cspread*1e-15}
Cw_psel_n psel_n vssr {wire_ff*cspread*1e-15}
Cw_preset_n preset_n vssr {wire_ff*cspread*1e-15}
Cw_assist_tail assist_tail vssr {wire_ff*cspread*1e-15}
Cw_assist_mirror assist_mirror vssr {wire_ff*cspread*1e-15}
Cw_assist_out assist_out vssr {wire_ff*cspread*1e-15}
Cw_kick kick vssr {wire_ff*cspread*1e-15}
.ends lf
