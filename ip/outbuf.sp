* outbuf: output buffer for one p/n pair of ring nodes
.subckt outbuf inp inn outp outn vdd vss

* input pair, split into single-fin instances so their threshold draws average
Nnia1 a inp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ 2 fins in all, the load every ring node sees
Nnia2 a inp vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npia1 a inp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npia2 a inp vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnib1 b inn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnib2 b inn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npib1 b inn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npib2 b inn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* input latch
* It is as strong as the input pair, so the fast rising edge of one ring node flips both sides and the
* starved fall of the other never sets an edge. Both flips then come half a period apart.
Nnka1 a b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ split like the input pair, its draws move the flip as much
Nnka2 a b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npka1 a b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npka2 a b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnkb1 b a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnkb2 b a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npkb1 b a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npkb2 b a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* second stage with its latch
Nnc c a vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ fan-out of 2
Npc c a vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nnd d b vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Npd d b vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nnkc c d vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ 3 of 4 fins, a 1-fin latch left the duty 2 % low
Npkc c d vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nnkd d c vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Npkd d c vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}

* drivers, three inversions in all, so outp follows inp
Nnop outp d vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ drives the 8-fin next stage and its 1 fF of route
Npop outp d vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,sigma_vt,1)} $ 9 fins centre the duty within 0.1 % at every corner, 8 left it 0.1 to 0.2 % low
Nnon outn c vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Npon outn c vdd vdd pmos_lvt l=20n nfin=9 delvtrand={agauss(0,sigma_vt,1)}

* wire loads
Cw_a a vss {wire_ff*cspread*1e-15}
Cw_b b vss {wire_ff*cspread*1e-15}
Cw_c c vss {wire_ff*cspread*1e-15}
Cw_d d vss {wire_ff*cspread*1e-15}
Cw_outp outp vss {wire_ff*cspread*1e-15}
Cw_outn outn vss {wire_ff*cspread*1e-15}
.ends outbuf
