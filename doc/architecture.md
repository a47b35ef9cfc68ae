# MIST-QUAD architecture as built

The design follows the plan of record (MIST-QUAD architecture, the plan reviewed before design work). This page
lists where the first closed loop departs from that plan and why. Everything not named here is as planned.

## Changes

| Block | Plan | As built | Reason |
|---|---|---|---|
| `pfd` | Ports `ref fb up upb dn dnb bb near vdd vss` | Ports `ref fb en up upb dn dnb bb near vdd vss`. While `en` (cp_en) is low both flip-flops are held reset. `en` is taken on the reference's falling edge, so the first comparison is the next reference edge with its own fb. | Without a reset, reference edges before the first fb leave UP set, and the detector then pairs each reference edge with the next cycle's fb for ever (second reading, case R1). |
| `mist_quad` | Four output buffers | Every ring node drives one `outbuf`. The four quadrature outputs come from s1p, s3p, s1n and s3n. The divider's clock inputs `ck`, `ck_open` and `ck_close` are the buffered s4n, s2n and s2p, and the buffered s4p is unloaded. | Every ring node then sees exactly the same load, and the divider's flip-flops are isolated from the ring. |
| `refbuf` | ref, refp, refn, clk_ref | `ref` reaches the PFD about one buffer delay after `refp` reaches the mux. | fb comes from the buffered s4n, so both PFD inputs lag the mux by the same buffer. |
| `divider` | Counter restarts on a reference edge when inj_en rises | When inj_en rises, the select window is forced open from the next reference falling edge until just after the following rising edge r0. The ring stops and waits with the reference's low level at the mux, and restarts exactly on r0. The counters are held in reset while the window is forced, and fb does not pulse then. | The first injection then lands on r0 itself, so the first normal window is centred on r1 when the frequency is right, whatever the ring's phase before. |
| `divider` | Window from s2n and s2p | sel = (buffered s2n) AND gate AND armed, OR force. gate is a full-rate register clocked by the buffered s2p, high for one ring cycle in N. | The window opens on the phase 90 degrees before the replaced edge and closes on the phase 90 degrees after it. A late reference holds the window open, because the closing phase is made by the injected edge itself. |
| `ring_stage` | Base finger and four band fingers, all gated by vctrl | The same, plus a floor finger (nmos_rvt, 160 nm, gate at vdd) that keeps the ring running near vctrl = 0.15 V. The base finger is 4 fins at 40 nm, the band fingers 1, 2, 4 and 8 fins at 80 nm. `en` is one wide series switch between the inverters' sources and the finger array. | Without the floor the ring ran at about 10 MHz at vctrl 0.15 V at the slow corner, which is no usable tuning range and can't be measured in a short bench. With `en` low every node rises to vdd, so the start from `en` begins in the symmetric state that only mismatch breaks. |
| Loop bench | Start from preset codes | The run starts from a supply ramp of 0.2 ns with every code at its preset, and the reference and sequenced codes are smooth (tanh-shaped) sources through 50 ohm and kit buffers. | With static clocks the dynamic nodes of the divider and PFD have no robust DC solution, and the corners of PWL sources made ngspice's time step collapse on reference edges while the ring switched. |
| Ring bench | Ring with the divider's clock load | The three divider taps drive a next-stage inverter (8 fins and 1 fF) each, in place of the divider. | The ring nodes see the same buffer input either way. The divider doubled the device count of 32 runs a corner point. |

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
