# MIST-QUAD architecture as built

The design follows the plan of record (MIST-QUAD architecture, the plan reviewed before design work). This page
lists where the first closed loop departs from that plan and why. Everything not named here is as planned.

## Changes

| Block | Plan | As built | Reason |
|---|---|---|---|
| `pfd` | Ports `ref fb up upb dn dnb bb near vdd vss`, bb from the detector's inputs | Ports `ref fb ring_node ref_node en up upb dn dnb bb near vdd vss`. While `en` (cp_en) is low both flip-flops are held reset; `en` is taken on the reference's falling edge. bb comes from an arbiter on `ring_node` (s4n) and `ref_node` (refp) at the live mux's inputs, each through a 1-fin inverter, written for about 50 ps after refp rises and held until the next refp edge. bb is high when the ring edge comes first. | Without a reset the detector pairs each reference edge with the next cycle's fb for ever (second reading, case R1). bb at the detector's inputs let the calibration null the detector's view and leave the paths' skew in the injected cycle (review of the first loop, case L6). |
| `mist_quad` | Four output buffers | One `outbuf` for each p/n pair of ring nodes: ck0 and ck180 from (s1p, s1n), ck90 and ck270 from (s3p, s3n), the divider's ck_count from (s2p, s2n); the divider's ck from (s4p, s4n) through a `tapbuf`, an outbuf input pair without the latch whose output follows s4n through four inverters (the reference buffer's copy of fb's path holds the same cell on refp, refn). The divider also reads (s1p, s1n) directly, so the s2, s3 and s4 pairs each carry a dummy `outbuf` in its place. Every ring node other than s4n, and refn, carries a copy of the sampler's 1-fin input inverter. | Every ring node then sees the same load, so the stage delays and the quadrature stay equal. |
| `outbuf` | One inverter pair per output | Ports `inp inn outp outn vdd vss`: an input pair with a latch as strong as itself, a latched second stage and 8/9-fin drivers. The fast rise of either ring node flips both sides, so both output edges come from the pair's crossings, half a period apart. | Only the ring's pull-down is starved, so one node's own rise and fall differ and a single-node buffer gave 8 to 18 % of duty error (review of the first loop, case L3). |
| `cp` | Sources and mirrors sized by fins | Every current-defining device is a row of one-fin instances at about 0.32 µA (pmos 200 nm, nmos 500 nm), 47 in each source, and one trim LSB is one instance (Icp/47). A replica of both sources with its drains at vctrl sets the down source's bias through a two-pair amplifier. | One 10 mV draw per instance, with the bias in weak inversion behind three mirrors, gave up to 83 % up/down mismatch (case L1). The replica removes the systematic mismatch over the vctrl range. |
| `refbuf` | ref, refp, refn, clk_ref | `ref` reaches the PFD about one buffer delay after `refp` reaches the mux. | fb comes from the buffered s4n, so both PFD inputs lag the mux by the same buffer. |
| `divider` | Counter restarts on a reference edge when inj_en rises | When inj_en rises, the select window is forced open from the next reference falling edge until just after the following rising edge r0. The ring stops and waits with the reference's low level at the mux, and restarts exactly on r0. The counters are held in reset while the window is forced, and fb does not pulse then. | The first injection then lands on r0 itself, so the first normal window is centred on r1 when the frequency is right, whatever the ring's phase before. |
| `divider` | Window from s2n and s2p | Ports `ck ring_p ring_n ck_count ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss`. The window is the high phase of the stage 1 pair (s1p, s1n), read directly through the divider's own crossing latch in the last ring cycle of N, and stretched by the closing pull-up (two 20 nm fins, with the series pull-up on force as wide), placed so that the window ends near T/4 with the stage 1 copy loading s4p. It spans 3T/8 before to T/8 after the replaced edge plus the divider's delay, about 58 to 83 ps on either side of the replaced edge at the ring node. ck is the buffered s4n and ck_count the buffered s2p. | The window from s2n and s2p opened only 25 to 40 ps before the replaced edge at the ring node after the tap buffer and the window gate (case C3 and review case L2). An early reference clamped at the opening resets the ring half a period before the close, so the close is kept short. |
| `ring` | Four stages, only stage 1's mux live | The four stages and a copy of stage 1 (X1c, last in the subcircuit) on the same vctrl, band code and enable, with its mux inputs swapped: it takes refp and refn while sel is low and s4n and s4p while sel is high, so refp, refn, s4n and s4p each drive one stage input through an on pass gate and one through an off pass gate in both states. Its outputs carry only their wire load. The settling run's behavioural top loads refp and refn with one stage held on them. | With stage 1 alone, refp drove stage 1's delay gates only in the window and s4n only outside it, so ref lagged refp by 48 to 51 ps where fb lagged s4n by 36 ps, and the 12.6 ps path residual (18.6 at ss) set most of the injected cycle's error (review cases B1 and B10). |
| `ring_stage` | Base finger and four band fingers, all gated by vctrl | The same, plus a floor finger (nmos_rvt, 160 nm, gate at vdd) that keeps the ring running near vctrl = 0.15 V. The base finger is 4 fins at 40 nm, the band fingers 1, 2, 4 and 8 fins at 80 nm. `en` is one wide series switch between the inverters' sources and the finger array. | Without the floor the ring ran at about 10 MHz at vctrl 0.15 V at the slow corner, which is no usable tuning range and can't be measured in a short bench. With `en` low every node rises to vdd, so the start from `en` begins in the symmetric state that only mismatch breaks. |
| Loop bench | Start from preset codes | The run starts from a supply ramp of 0.2 ns with every code at its preset, and the reference and sequenced codes are smooth (tanh-shaped) sources through 50 ohm and kit buffers. The calibration's trim bits reach the pump the same way, each through a kit buffer from a tanh edge that the deck's control section places after its stop. | With static clocks the dynamic nodes of the divider and PFD have no robust DC solution, and the corners of PWL sources made ngspice's time step collapse on reference edges while the ring switched. |
| Loop bench | The whole loop on transistors at every corner: settle, hold 16 cycles, 20 ps step, 16 cycles more | The specification's two shorter runs at every corner, side by side, both started from the pump and filter as a 300 ns pre-run with the loop open left them (ip/mist_quad.sp puts the pump, filter, reference buffer and detector first, because ngspice draws mismatch in netlist order). The settling run has the transistor reference buffer, detector, pump and filter around a behavioural oscillator and divider fitted to the ring's and the divider's decks at that corner. It starts from the model's preset codes with vctrl set for a 50 ps first error (late at tt and ff, early at ss), runs the logic's calibration rule on the transistor sampler's bb from cycle 20, a decision every cycle until bb toggles (31 at most), settles 16 cycles, holds 16, takes the 20 ps step and runs 16 more. The transistor run is the whole deck, started where its first compared edge meets the reference, from three probes of the same deck's first compared edge run side by side (where the fitted curve puts that edge 0, 60 and 120 ps early, and the parabola through their errors puts 0 ps, with a fourth probe beyond them where that parabola reaches 0 ps nowhere near them), held from its start at the code where the settling run's rule toggled, which the settling run's deck hands over as soon as its rule ends while it runs on, settling seven cycles after its first compared edge, holding 16 and then taking a 15 ps reference step for five cycles, for the whole deck's beta. `make loop_pair` adds a second run at the other toggle code, side by side. The behavioural oscillator's ring node rises with the ring's own 20 to 80 % time near the lock point, read from the loop bench's ring deck, because the bb sampler's decision moves with its input slew. The model takes the pump's delivered charge per ps of error from a gain deck (detector, pump and filter at the lock vctrl and the handed code). The settling run, probes and transistor run go first in the queue for cores, and the model's block decks run beside them (bench/spice.py, core_slot). The whole loop runs in `make lock`. | The whole loop takes over an hour a corner (about 1140 devices at a 1 ps step). |
| Ring bench | Ring with the divider's clock load | The ring, the four pair buffers with next stages on the quadrature outputs and the divider's clock taps, and the top level's other ring loads (`bench/ring_loads.sp`: a second buffer input on every pair, standing in for the divider's crossing latch on s1 and the dummies elsewhere, and the sampler inverters). The quadrature bench carries the same loads. | The divider doubled the device count of 32 runs a corner point. |

## Effects on the plan's numbers

The first-cut ring spans about 1.8 to 5.7 GHz in every band at the typical corner, because the floor finger
sets the low end and the unstarved pull-up limits the high end. The bands therefore overlap almost completely
and move the frequency by only about 20 % from band 0 to band 15. Kvco/f averages 2.5 to 2.8 /V over the
range, inside the plan's 1.5 to 7 /V, so the pump current and beta stand as planned. Narrower bands are left to
the corners work, where the range rows are judged at every temperature.

## Rules for the parts not built yet

- The logic must restore the trim code held when lock was declared, freeze it and raise cal_fail if near falls
  during calibration, before it judges loss of lock (second reading, case R4). Its bench runs this case on the
  fast-corner model with both stuck values of bb.
- The model must hold the ring until a late reference arrives, with the window's close timed from the injected
  edge, and clamp only an early reference at the window's opening (second reading, case R3, and case C5). It is
  checked against the transistor ring and divider with steps of plus and minus 100 ps.
- The loop bench must start from both signs of vctrl offset, and the model must carry the PFD's state
  (second reading, case R1).
