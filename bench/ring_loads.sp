* ring_loads: the top's second buffer input and sampler inverter on every ring node
* xd1 stands in for the divider's crossing latch on the stage 1 pair, which loads it like one buffer input.
.subckt ring_loads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
xd1 s1p s1n d1p d1n vdd vss outbuf
xd2 s2p s2n d2p d2n vdd vss outbuf
xd3 s3p s3n d3p d3n vdd vss outbuf
xd4 s4p s4n d4p d4n vdd vss outbuf
Nsampler_s1p_p sampler_s1p s1p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s1p_n sampler_s1p s1p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s1n_p sampler_s1n s1n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s1n_n sampler_s1n s1n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s2p_p sampler_s2p s2p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s2p_n sampler_s2p s2p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s2n_p sampler_s2n s2n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s2n_n sampler_s2n s2n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s3p_p sampler_s3p s3p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s3p_n sampler_s3p s3p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s3n_p sampler_s3n s3n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s3n_n sampler_s3n s3n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s4p_p sampler_s4p s4p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s4p_n sampler_s4p s4p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s4n_p sampler_s4n s4n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s4n_n sampler_s4n s4n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_d1p d1p vss {wire_ff*cspread*1e-15}
Cw_d1n d1n vss {wire_ff*cspread*1e-15}
Cw_sampler_s1p sampler_s1p vss {wire_ff*cspread*1e-15}
Cw_sampler_s1n sampler_s1n vss {wire_ff*cspread*1e-15}
Cw_sampler_s2p sampler_s2p vss {wire_ff*cspread*1e-15}
Cw_sampler_s2n sampler_s2n vss {wire_ff*cspread*1e-15}
Cw_sampler_s3p sampler_s3p vss {wire_ff*cspread*1e-15}
Cw_sampler_s3n sampler_s3n vss {wire_ff*cspread*1e-15}
Cw_sampler_s4p sampler_s4p vss {wire_ff*cspread*1e-15}
Cw_sampler_s4n sampler_s4n vss {wire_ff*cspread*1e-15}
.ends ring_loads
