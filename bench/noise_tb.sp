MIST-QUAD ring stage noise bench, one frozen point of the cycle

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40
.param vdd=0.665
.param rspread=1.2 cspread=1.2 wire_ff=0.15
.include ../ip/ring_stage.sp
* end of corner

.param sigma_vt=0

* frozen point: stage inputs and outputs at their voltages from the ISF bench's transient
.param v_inp=0.3
.param v_inn=0.3
.param v_outp=0.3
.param v_outn=0.3
.param vctrl_level=0.3325
.param band3_bit=1
.param band2_bit=0
.param band1_bit=0
.param band0_bit=0

* ISF of each output (s/C) at this point, so that the output is the rate of timing drift
.param weight_p=1
.param weight_n=1

* supplies and the ring ground
* vctrl comes straight from a silent source, because its noise is the pump's and is counted there.
vdd vdd 0 {vdd}
vss vss 0 0
rgnd vssr vss {1*rspread}
cw_vssr vssr vss {wire_ff*cspread*1e-15}
vctrl vctrl vssr {vctrl_level}

* codes, the mux passing the feedback inputs
vband3 band3 0 {band3_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband0 band0 0 {band0_bit*vdd}
ven en 0 {vdd}
vsel sel 0 0
vseln seln 0 {vdd}

* inputs held, with the AC input that .noise asks for on inp
vinp inp 0 dc {v_inp} ac 1
vinn inn 0 {v_inn}

* outputs held through sensing sources, whose currents are the short-circuit noise at each node
xstage inp inn vss vdd sel seln outp outn vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage
vholdp holdp 0 {v_outp}
vsensep outp holdp 0
vholdn holdn 0 {v_outn}
vsensen outn holdn 0

* controlled sources are silent, so the output adds the two weighted currents without noise of its own
hweightp rate_p 0 vsensep {weight_p}
hweightn rate rate_p vsensen {weight_n}

* the sparse solver, because KLU breaks .noise
.option sparse
.noise v(rate) vinp dec 10 1k 10g 1

.control
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata noise.txt all
.endc
.end
