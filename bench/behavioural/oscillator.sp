* oscillator: the ring, its live mux and the divider as the loop sees them (bench only, settling run)
.func over(x, width) {0.5*(1 + tanh(x/width))}

.subckt oscillator refp freq inj_en fb ring_node vdd vss n=16 window_open=0.375 fb_delay=0.1 node_width=0.01

.param tau=10p
.param edge_width=0.01
.param hold=0.5
.param turn_tau={5*tau}
.param armed_tau=100p
.param window_at={n - window_open}
.param stop_at={n + hold}
.param fb_at={n + fb_delay}

* logic levels of the inputs
bref_high ref_high vss v = over(v(refp) - {vdd/2}, {0.01*vdd})
binj inj vss v = over(v(inj_en) - {vdd/2}, {0.01*vdd})

* injection armed by a low reference phase with inj_en high, as the divider's restart, slowly so
* that it never rises inside a reference edge
carmed armed vss 1p
rarmed armed vss 1T
barmed vss armed i = 1e-12/{armed_tau}*(v(inj)*(1 - v(ref_high))*(1 - v(armed)) - (1 - v(inj))*v(armed))

* turn toggles on each falling reference edge and names the integrator that starts at the next rise.
* An integrator is reset only once master agrees, so the one that has just run is left alone.
cmaster master vss 1p
rmaster master vss 1T
bmaster vss master i = 1e-12/{turn_tau}*v(ref_high)*(over(0.5 - v(turn), 0.05) - v(master))
cturn turn vss 1p
rturn turn vss 1T
bturn vss turn i = 1e-12/{turn_tau}*(1 - v(ref_high))*(over(v(master) - 0.5, 0.05) - v(turn))
bturn_a turn_a vss v = over(v(turn) - 0.5, 0.05)
bnext_a next_a vss v = over(v(master) - 0.5, 0.05)

* Integrators A and B take turns, one a reference cycle, each holding the ring's phase in cycles from
* the injected edge to its own Nth edge. An early reference starts the other one while this one runs on
* to its edge, because the ring node that fb reads is already on its way; a reference earlier than the
* window's opening is clamped there. freq is the ring's frequency in GHz. The forced window holds the
* idle integrator past its Nth edge.
cphase_a phase_a vss 1p
rphase_a phase_a vss 1T
bphase_a vss phase_a i = 1e-12*(1e9*v(freq)*v(go_a)*(1 - over(v(phase_a) - {stop_at}, 0.002))
+ - v(phase_a)/{tau}*v(reset_a) + ({stop_at} - v(phase_a))/{tau}*v(force_a))
breset_a reset_a vss v = v(turn_a)*v(next_a)*(1 - v(ref_high))
bforce_a force_a vss v = (1 - v(armed))*(1 - v(turn_a))
bgo_a go_a vss v = max(v(turn_a)*v(ref_high)*v(armed)*over(v(phase_b) - {window_at}, {edge_width}), over(v(phase_a) - 1e-3, 2e-5))
+ *(1 - v(reset_a))*(1 - v(force_a))

cphase_b phase_b vss 1p
rphase_b phase_b vss 1T
bphase_b vss phase_b i = 1e-12*(1e9*v(freq)*v(go_b)*(1 - over(v(phase_b) - {stop_at}, 0.002))
+ - v(phase_b)/{tau}*v(reset_b) + ({stop_at} - v(phase_b))/{tau}*v(force_b))
breset_b reset_b vss v = (1 - v(turn_a))*(1 - v(next_a))*(1 - v(ref_high))
bforce_b force_b vss v = (1 - v(armed))*v(turn_a)
bgo_b go_b vss v = max((1 - v(turn_a))*v(ref_high)*v(armed)*over(v(phase_a) - {window_at}, {edge_width}), over(v(phase_b) - 1e-3, 2e-5))
+ *(1 - v(reset_b))*(1 - v(force_b))

* The ring node at the mux rises at either integrator's Nth edge, and fb fb_delay cycles later, the
* tap buffer's and the divider's delay. The ring node takes the ring's own rise (node_width, in cycles),
* because the bb sampler's input inverter trips later on a slow edge.
bfb fb_source vss v = {vdd}*min(1, over(v(phase_a) - {fb_at}, {edge_width}) + over(v(phase_b) - {fb_at}, {edge_width}))
rfb fb_source fb 100
cfb fb vss {0.3e-15*cspread}
bring ring_source vss v = {vdd}*min(1, over(v(phase_a) - {n}, {node_width}) + over(v(phase_b) - {n}, {node_width}))
rring ring_source ring_node 100
cring ring_node vss {0.3e-15*cspread}
.ends oscillator
