* outbuf: two-inverter output buffer, so rise and fall pass the same stages
.subckt outbuf in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ 2 fins, the load every ring node sees
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nn2 out mid vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigma_vt,1)} $ fan-out of 3, drives an 8-fin next stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigma_vt,1)}
Cw_mid mid vss {wire_ff*cspread*1e-15}
Cw_out out vss {wire_ff*cspread*1e-15}
.ends outbuf
