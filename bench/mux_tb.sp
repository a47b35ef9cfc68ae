MIST-QUAD mux and sampler bench, the ring with its live mux and the bb sampler at their real loads

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/refbuf.sp
.include ../ip/ring_stage.sp
.include ../ip/pfd.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp

.param sigma_vt=0.01
.param vctrl_set=0.345

* refp edge of each injection against its nominal place k cycles after the first (ps)
* Injections 1 to 3 start the ring, 4 to 19 are the decisions.
.param d1=0
.param d2=0
.param d3=0
.param d4=0
.param d5=0
.param d6=0
.param d7=0
.param d8=0
.param d9=0
.param d10=0
.param d11=0
.param d12=0
.param d13=0
.param d14=0
.param d15=0
.param d16=0
.param d17=0
.param d18=0
.param d19=0

* injections every two ring periods
.param first=1.5n
.param cycle=500p
.param stop_time=11.3n
.csparam cs_stop={stop_time}

* refbuf delay, so that refp rises close to each nominal place
.param ref_lead=20p

* edges: refin 50 ps and sel 20 ps from 10 to 90 %, select window +-T/4
.param ref_tau=22.76p
.param sel_tau=9.1p
.param window=62p

* supplies and static codes
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vvctrl vctrl_src 0 {vctrl_set}
rvctrl vctrl_src vctrl 100
rgnd vssr vss {1*rspread}
Cw_vssr vssr vss {wire_ff*cspread*1e-15}

* ring, buffers on every node, next stages on the four outputs
xring refp refn sel seln vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
xb1 s1p s1n ck0 ck180 vdd vss outbuf
xb3 s3p s3n ck90 ck270 vdd vss outbuf
xb2 s2p s2n t2p t2n vdd vss outbuf
xb4 s4p s4n t4p t4n vdd vss tapbuf
xn0 ck0 vdd vss nextstage
xn90 ck90 vdd vss nextstage
xn180 ck180 vdd vss nextstage
xn270 ck270 vdd vss nextstage

* reference through 50 ohm, one pulse per injection
* Each edge is a tanh step, so no source corner sets a breakpoint inside a ring transition.
bref refsrc 0 v={vdd/2*(
+ tanh((time-first-d1*1p+ref_lead)/ref_tau)-tanh((time-first-d1*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-1*cycle-d2*1p+ref_lead)/ref_tau)-tanh((time-first-1*cycle-d2*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-2*cycle-d3*1p+ref_lead)/ref_tau)-tanh((time-first-2*cycle-d3*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-3*cycle-d4*1p+ref_lead)/ref_tau)-tanh((time-first-3*cycle-d4*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-4*cycle-d5*1p+ref_lead)/ref_tau)-tanh((time-first-4*cycle-d5*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-5*cycle-d6*1p+ref_lead)/ref_tau)-tanh((time-first-5*cycle-d6*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-6*cycle-d7*1p+ref_lead)/ref_tau)-tanh((time-first-6*cycle-d7*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-7*cycle-d8*1p+ref_lead)/ref_tau)-tanh((time-first-7*cycle-d8*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-8*cycle-d9*1p+ref_lead)/ref_tau)-tanh((time-first-8*cycle-d9*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-9*cycle-d10*1p+ref_lead)/ref_tau)-tanh((time-first-9*cycle-d10*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-10*cycle-d11*1p+ref_lead)/ref_tau)-tanh((time-first-10*cycle-d11*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-11*cycle-d12*1p+ref_lead)/ref_tau)-tanh((time-first-11*cycle-d12*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-12*cycle-d13*1p+ref_lead)/ref_tau)-tanh((time-first-12*cycle-d13*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-13*cycle-d14*1p+ref_lead)/ref_tau)-tanh((time-first-13*cycle-d14*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-14*cycle-d15*1p+ref_lead)/ref_tau)-tanh((time-first-14*cycle-d15*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-15*cycle-d16*1p+ref_lead)/ref_tau)-tanh((time-first-15*cycle-d16*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-16*cycle-d17*1p+ref_lead)/ref_tau)-tanh((time-first-16*cycle-d17*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-17*cycle-d18*1p+ref_lead)/ref_tau)-tanh((time-first-17*cycle-d18*1p+ref_lead-cycle/2)/ref_tau)
+ + tanh((time-first-18*cycle-d19*1p+ref_lead)/ref_tau)-tanh((time-first-18*cycle-d19*1p+ref_lead-cycle/2)/ref_tau)
+ )}
rref refsrc refin 50
xrefbuf refin ref refp refn clk_ref vdd vss refbuf

* select window around each injection, as the divider opens it
bsel selsrc 0 v={vdd/2*(
+ tanh((time-first-d1*1p+window)/sel_tau)-tanh((time-first-d1*1p-window)/sel_tau)
+ + tanh((time-first-1*cycle-d2*1p+window)/sel_tau)-tanh((time-first-1*cycle-d2*1p-window)/sel_tau)
+ + tanh((time-first-2*cycle-d3*1p+window)/sel_tau)-tanh((time-first-2*cycle-d3*1p-window)/sel_tau)
+ + tanh((time-first-3*cycle-d4*1p+window)/sel_tau)-tanh((time-first-3*cycle-d4*1p-window)/sel_tau)
+ + tanh((time-first-4*cycle-d5*1p+window)/sel_tau)-tanh((time-first-4*cycle-d5*1p-window)/sel_tau)
+ + tanh((time-first-5*cycle-d6*1p+window)/sel_tau)-tanh((time-first-5*cycle-d6*1p-window)/sel_tau)
+ + tanh((time-first-6*cycle-d7*1p+window)/sel_tau)-tanh((time-first-6*cycle-d7*1p-window)/sel_tau)
+ + tanh((time-first-7*cycle-d8*1p+window)/sel_tau)-tanh((time-first-7*cycle-d8*1p-window)/sel_tau)
+ + tanh((time-first-8*cycle-d9*1p+window)/sel_tau)-tanh((time-first-8*cycle-d9*1p-window)/sel_tau)
+ + tanh((time-first-9*cycle-d10*1p+window)/sel_tau)-tanh((time-first-9*cycle-d10*1p-window)/sel_tau)
+ + tanh((time-first-10*cycle-d11*1p+window)/sel_tau)-tanh((time-first-10*cycle-d11*1p-window)/sel_tau)
+ + tanh((time-first-11*cycle-d12*1p+window)/sel_tau)-tanh((time-first-11*cycle-d12*1p-window)/sel_tau)
+ + tanh((time-first-12*cycle-d13*1p+window)/sel_tau)-tanh((time-first-12*cycle-d13*1p-window)/sel_tau)
+ + tanh((time-first-13*cycle-d14*1p+window)/sel_tau)-tanh((time-first-13*cycle-d14*1p-window)/sel_tau)
+ + tanh((time-first-14*cycle-d15*1p+window)/sel_tau)-tanh((time-first-14*cycle-d15*1p-window)/sel_tau)
+ + tanh((time-first-15*cycle-d16*1p+window)/sel_tau)-tanh((time-first-15*cycle-d16*1p-window)/sel_tau)
+ + tanh((time-first-16*cycle-d17*1p+window)/sel_tau)-tanh((time-first-16*cycle-d17*1p-window)/sel_tau)
+ + tanh((time-first-17*cycle-d18*1p+window)/sel_tau)-tanh((time-first-17*cycle-d18*1p-window)/sel_tau)
+ + tanh((time-first-18*cycle-d19*1p+window)/sel_tau)-tanh((time-first-18*cycle-d19*1p-window)/sel_tau)
+ )}
bseln selnsrc 0 v={vdd-v(selsrc)}
rsel selsrc sel 100
rseln selnsrc seln 100

* detector idle, sampler on s4n and refp at the live mux
Xpfd ref vss s4n refp vss up upb dn dnb bb near vdd vss pfd
Nbb_load_p bb_load bb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nbb_load_n bb_load bb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Cw_bb_load bb_load vss {wire_ff*cspread*1e-15}

* sampler input copies on the other ring nodes and refn, as in the top
Nsampler_s1p_p sampler_s1p s1p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s1p_n sampler_s1p s1p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s1p sampler_s1p vss {wire_ff*cspread*1e-15}
Nsampler_s1n_p sampler_s1n s1n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s1n_n sampler_s1n s1n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s1n sampler_s1n vss {wire_ff*cspread*1e-15}
Nsampler_s2p_p sampler_s2p s2p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s2p_n sampler_s2p s2p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s2p sampler_s2p vss {wire_ff*cspread*1e-15}
Nsampler_s2n_p sampler_s2n s2n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s2n_n sampler_s2n s2n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s2n sampler_s2n vss {wire_ff*cspread*1e-15}
Nsampler_s3p_p sampler_s3p s3p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s3p_n sampler_s3p s3p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s3p sampler_s3p vss {wire_ff*cspread*1e-15}
Nsampler_s3n_p sampler_s3n s3n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s3n_n sampler_s3n s3n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s3n sampler_s3n vss {wire_ff*cspread*1e-15}
Nsampler_s4p_p sampler_s4p s4p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_s4p_n sampler_s4p s4p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_s4p sampler_s4p vss {wire_ff*cspread*1e-15}
Nsampler_refn_p sampler_refn refn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsampler_refn_n sampler_refn refn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_sampler_refn sampler_refn vss {wire_ff*cspread*1e-15}

.option method=trap
.save v(s4n) v(refp) v(s1p) v(bb) v(s4p) v(refn)

.control
set wr_singlescale
set wr_vecnames
* The operating point fails at ss and -40 C on the detector's floating stack nodes, so the run starts
* from zero and the first injections start the ring.
tran 1p $&cs_stop 0 1p uic
wrdata mux.txt v(s4n) v(refp) v(s1p) v(bb) v(s4p) v(refn)
.endc
.end
