* cp, behavioural stand-in for the first closed loop (bench only)
.subckt cp up upb dn dnb en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss
bpump vdd vctrl i={15e-6*(v(en)>vdd/2)*((v(up)>vdd/2) - (v(dn)>vdd/2))}
.ends cp
