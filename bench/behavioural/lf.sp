* lf, behavioural stand-in for the first closed loop (bench only)
.subckt lf vctrl preset psel vdd vssr
c1 vctrl vssr {1p*cspread}
bpreset vctrl vssr i={(v(preset) > vdd/2) * (v(vctrl, vssr) - 0.5*vdd) / 1k}
.ends lf
