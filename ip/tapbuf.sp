* tapbuf: the divider's tap on s4n and its copy on refp
* outn follows inn through four inverters, and inp only carries the input pair's load. Without the input
* latch the rise no longer waits for the other input's fall, which is starved in the ring (2 ps after s4n at
* ss, 26 ps at ff) but fixed in the reference buffer (13 ps after refp), so both paths lag alike.
.subckt tapbuf inp inn outp outn vdd vss

* input pairs, as in outbuf
Nnia1 a inp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ 2 fins in all, as outbuf loads s4p
Nnia2 a inp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npia1 a inp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npia2 a inp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnib1 b inn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ 2 fins in all, as outbuf loads s4n
Nnib2 b inn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npib1 b inn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npib2 b inn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nna_load outp a vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ a's load matches b's, and drives outp so that it never floats
Npa_load outp a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* inn to outn
Nnc c b vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npc c b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nnd d c vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ fan-out of 2
Npd d c vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nnon outn d vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ as outbuf's driver
Npon outn d vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,sigma_vt,1)}

* wire loads
Cw_a a vss {wire_ff*cspread*1e-15}
Cw_b b vss {wire_ff*cspread*1e-15}
Cw_c c vss {wire_ff*cspread*1e-15}
Cw_d d vss {wire_ff*cspread*1e-15}
Cw_outp outp vss {wire_ff*cspread*1e-15}
Cw_outn outn vss {wire_ff*cspread*1e-15}
.ends tapbuf
