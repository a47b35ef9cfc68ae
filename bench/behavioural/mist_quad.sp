* mist_quad for the settling run: transistor reference buffer, detector, pump and filter around the
* behavioural oscillator (bench only). The deck sets osc_n, osc_fb_delay, osc_window_open and
* osc_node_width and holds the subcircuit tuning, the ring's frequency in GHz against vctrl.
.subckt mist_quad vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near
* the top level's first four blocks, in its order, so that their mismatch draws are the same
xcp up upb dn dnb cp_en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss cp
xlf vctrl preset psel vdd vssr lf
rgnd vssr vss {1*rspread}
Cw_vssr vssr vss {wire_ff*cspread*1e-15}
xrefbuf refin ref refp refn clk_ref vdd vss refbuf
xpfd ref fb s4n refp cp_en up upb dn dnb bb near vdd vss pfd

* the sampler copy on refn
Nsampler_refn_p sampler_refn refn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ as in the top level
Nsampler_refn_n sampler_refn refn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_refn sampler_refn vss {wire_ff*cspread*1e-15}

xtuning vctrl freq vss tuning
xosc refp freq inj_en fb s4n vdd vss oscillator n={osc_n} fb_delay={osc_fb_delay} window_open={osc_window_open}
+ node_width={osc_node_width}

* The ring's stage 1 and its copy load refp and refn with one stage input on and one off in either mux
* state, so one stage held on its own inputs stands in for both. It is placed last to keep the other
* blocks' mismatch draws.
Xmux_load refp refn refp refn vss vdd mux_load_p mux_load_n vctrl band3 band2 band1 band0 ring_en vdd vss vssr ring_stage

* the behavioural ring has no quadrature outputs
rck0 ck0 vss 1k
rck90 ck90 vss 1k
rck180 ck180 vss 1k
rck270 ck270 vss 1k
rfb_slow fb_slow vss 1k
.ends mist_quad
