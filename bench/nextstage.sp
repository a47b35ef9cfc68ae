* nextstage: the load each output drives, standing in for the duty-cycle corrector
.subckt nextstage in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Np out in vdd vdd pmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Cr in vss {1e-15*cspread} $ 1 fF of route
Cw_out out vss {wire_ff*cspread*1e-15}
.ends nextstage
