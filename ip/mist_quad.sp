* mist_quad: top level of the quadrature MDLL
.subckt mist_quad vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near
* Pump and filter come first, then the reference buffer and detector. ngspice draws each instance's
* mismatch in netlist order, so the loop bench's pre-run of the pump and filter alone and its settling
* run, which has the same four blocks first, draw them exactly as this top level does.
xcp up upb dn dnb cp_en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss cp
xlf vctrl preset psel vdd vssr lf
rgnd vssr vss {1*rspread} $ ground-routing estimate of the ring's own ground
Cw_vssr vssr vss {wire_ff*cspread*1e-15}
xrefbuf refin ref refp refn clk_ref vdd vss refbuf
xpfd ref fb s4n refp cp_en up upb dn dnb bb near vdd vss pfd

* oscillator
xring refp refn sel seln vctrl band3 band2 band1 band0 ring_en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring

* quadrature outputs
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf

* divider taps
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss tapbuf

* The divider reads the stage 1 pair directly, with about one buffer input's load, so every other pair
* carries a dummy buffer to keep the stage delays, and the quadrature, equal.
xd2 s2p s2n d2p d2n vdd vss outbuf
xd3 s3p s3n d3p d3n vdd vss outbuf
xd4 s4p s4n d4p d4n vdd vss outbuf

* divider
xdiv t4n s1p s1n t2p ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss divider

* sampler input copies, so that every ring node and refn carries the load bb puts on s4n and refp
Nsampler_s1p_p sampler_s1p s1p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s1p_n sampler_s1p s1p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s1p sampler_s1p vss {wire_ff*cspread*1e-15}
Nsampler_s1n_p sampler_s1n s1n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s1n_n sampler_s1n s1n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s1n sampler_s1n vss {wire_ff*cspread*1e-15}
Nsampler_s2p_p sampler_s2p s2p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s2p_n sampler_s2p s2p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s2p sampler_s2p vss {wire_ff*cspread*1e-15}
Nsampler_s2n_p sampler_s2n s2n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s2n_n sampler_s2n s2n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s2n sampler_s2n vss {wire_ff*cspread*1e-15}
Nsampler_s3p_p sampler_s3p s3p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s3p_n sampler_s3p s3p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s3p sampler_s3p vss {wire_ff*cspread*1e-15}
Nsampler_s3n_p sampler_s3n s3n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s3n_n sampler_s3n s3n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s3n sampler_s3n vss {wire_ff*cspread*1e-15}
Nsampler_s4p_p sampler_s4p s4p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_s4p_n sampler_s4p s4p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s4p sampler_s4p vss {wire_ff*cspread*1e-15}
Nsampler_refn_p sampler_refn refn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the pfd's ring_node inverter
Nsampler_refn_n sampler_refn refn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_refn sampler_refn vss {wire_ff*cspread*1e-15}
.ends mist_quad
