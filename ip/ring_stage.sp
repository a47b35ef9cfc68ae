* ring_stage: starved pseudo-differential delay stage with its 2:1 injection mux
.subckt ring_stage inp inn refp refn sel seln outp outn vctrl band3 band2 band1 band0 en vdd vss vssr ratio=2

* injection mux, p path
Nmuxfp mp seln inp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ feedback pass, 2 fins keep the mux RC under 3 ps
Npmuxfp mp sel inp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nmuxrp mp sel refp vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ reference pass, same size so both inputs see equal RC
Npmuxrp mp seln refp vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* injection mux, n path
Nmuxfn mn seln inn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npmuxfn mn sel inn vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nmuxrn mn sel refn vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npmuxrn mn seln refn vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* delay inverters
* The unstarved pull-ups set the pair's crossings, so their threshold draws move the duty cycle most. Each
* is drawn as four 2-fin instances to average its draws; the starved pull-downs follow the shared rail.
Npd outp mp vs vss nmos_lvt l=40n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ 40 nm for flicker noise, pull-down is starved
Nppd1 outp mp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ 8 fins in all
Nppd2 outp mp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nppd3 outp mp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nppd4 outp mp vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nnd outn mn vs vss nmos_lvt l=40n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Npnd1 outn mn vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npnd2 outn mn vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npnd3 outn mn vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Npnd4 outn mn vdd vdd pmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* latch, weaker than the delay inverters by ratio, each device in two halves like the pull-ups
Npl1 outp outn vs vss nmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)} $ shares the starved rail so the ratio holds over vctrl
Npl2 outp outn vs vss nmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}
Nppl1 outp outn vdd vdd pmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}
Nppl2 outp outn vdd vdd pmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}
Nnl1 outn outp vs vss nmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}
Nnl2 outn outp vs vss nmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}
Npnl1 outn outp vdd vdd pmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}
Npnl2 outn outp vdd vdd pmos_lvt l=40n nfin={4/ratio} delvtrand={agauss(0,sigma_vt,1)}

* enable, common to every finger
Nen vs en vt vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigma_vt,1)} $ wide so it drops under 10 mV at full current

* starving fingers on the ring ground
Nfl vt vdd vssr vss nmos_rvt l=160n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ floor current, keeps the ring turning near vctrl 0.15 V
Nsb vt vctrl fb vss nmos_slvt l=40n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ base finger, always on
Nwb fb vdd vssr vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ dummy switch so the base matches the band fingers
Ns0 vt vctrl f0 vss nmos_slvt l=80n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ band weight 1, 80 nm halves the step
Nw0 f0 band0 vssr vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ns1 vt vctrl f1 vss nmos_slvt l=80n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ band weight 2, 80 nm halves the step
Nw1 f1 band1 vssr vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ns2 vt vctrl f2 vss nmos_slvt l=80n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ band weight 4, 80 nm halves the step
Nw2 f2 band2 vssr vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Ns3 vt vctrl f3 vss nmos_slvt l=80n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ band weight 8, 80 nm halves the step
Nw3 f3 band3 vssr vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)}

* wire loads
Cw_mp mp vss {wire_ff*cspread*1e-15}
Cw_mn mn vss {wire_ff*cspread*1e-15}
Cw_outp outp vss {wire_ff*cspread*1e-15}
Cw_outn outn vss {wire_ff*cspread*1e-15}
Cw_vs vs vss {wire_ff*cspread*1e-15}
Cw_vt vt vss {wire_ff*cspread*1e-15}
Cw_fb fb vss {wire_ff*cspread*1e-15}
Cw_f0 f0 vss {wire_ff*cspread*1e-15}
Cw_f1 f1 vss {wire_ff*cspread*1e-15}
Cw_f2 f2 vss {wire_ff*cspread*1e-15}
Cw_f3 f3 vss {wire_ff*cspread*1e-15}
.ends ring_stage
