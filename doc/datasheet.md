# MIST-QUAD datasheet

MIST-QUAD multiplies a 250 MHz reference by N = 12, 14 or 16 and gives four quadrature clocks at 3.0, 3.5 or
4.0 GHz from 0.7 V (±5 %) over -40 to 105 °C on ASAP7. Every figure here is from a simulation of the
schematic (hand-written transistor netlists with 0.15 fF of wire load on every local net and a 10 mV
threshold draw on every device), from the loop model fitted to those schematics, or from the routed control
logic. None is from an extracted layout, since the kit draws no analog layout. Each figure names its run.

## Rows of the specification

The table holds the worst corner of each row in the sign-off run named in its last column, with the margin
to the limit (negative where the row is not met). Rows not measured there are listed as such, and the list of
open items in the project (`signoff/pending`) gives each one's reason.

<!-- rows: written by bench/datasheet.py from the sign-off run's values -->
| Row | Limit | Figure | Where | Margin | Source | Run |
|---|---|---|---|---|---|---|
| range_cover | ≥ 0 % | 21.25 % | ss temp=105 | +21.2 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| range_overlap | ≥ 10 % | 99.07 % | ff temp=105 | +89.1 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| start | ≤ 10 ns | 0.3045 ns | ss | +9.7 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| quad | ≤ 5 deg | 6.658 deg, not met | ff | -1.66 | schematic | quadrature bench run by hand on the cells of commit b46997b (runs duty/quad_*) |
| duty | ≤ 2 % | 1.847 % | ss | +0.153 | schematic | quadrature bench run by hand on the cells of commit b46997b (runs duty/quad_*) |
| lock_typ | ≤ 1 ps | 0.002198 ps | tt | +0.998 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| lock | ≤ 1 ps | 0.06396 ps | ss | +0.936 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| lock_start | ≥ 20 ps | 48.06 ps | ff | +28.1 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| slips | ≤ 0 cycles | 0 cycles | tt | +0 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| inj | ≤ 5 ps | 9.16 ps, not met | ss | -4.16 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| model_agree | ≤ 20 % | 15.84 % | ff | +4.16 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| power | ≤ 6 mW | 0.305 mW | tt | +5.7 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| lock_time | ≤ 5 us | 3.568 us | tt | +1.43 | model | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| cal_time | ≤ 10 us | 2.692 us | ff | +7.31 | model | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| bw_low | ≥ 4 MHz | 5.996 MHz | ss | +2 | model | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| bw_high | ≤ 16 MHz | 28 MHz, not met | ff | -12 | model | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| jitter | ≤ 4 ps | 1.499 ps | ss | +2.5 | model | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| range_cover_w2 | ≥ 0 % | 8.242 % | ss temp=105 wire_ff=0.3 | +8.24 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| range_overlap_w2 | ≥ 10 % | 99.06 % | ff temp=105 wire_ff=0.3 | +89.1 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| start_w2 | ≤ 10 ns | 0.3073 ns | ss wire_ff=0.3 | +9.69 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| quad_w2 | ≤ 5 deg | 6.733 deg, not met | ff wire_ff=0.3 | -1.73 | schematic | quadrature bench run by hand on the cells of commit b46997b (runs duty/quad_*) |
| duty_w2 | ≤ 2 % | 1.899 % | ss wire_ff=0.3 | +0.101 | schematic | quadrature bench run by hand on the cells of commit b46997b (runs duty/quad_*) |
| lock_w2 | ≤ 1 ps | 0.009727 ps | tt wire_ff=0.3 | +0.99 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| inj_w2 | ≤ 5 ps | 5.394 ps, not met | tt wire_ff=0.3 | -0.394 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| power_w2 | ≤ 6 mW | 0.33 mW | tt wire_ff=0.3 | +5.67 | schematic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| jitter_w2 | ≤ 4 ps | 1.12 ps | ss wire_ff=0.3 | +2.88 | model | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| logic_bench | ≤ 0 checks | 0 checks | tt | +0 | RTL | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| logic_cases | ≥ 6 cases | 12 cases | tt | +6 | RTL | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| logic_reset | ≤ 0 outputs | 0 outputs | tt | +0 | RTL | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| flow_setup | ≥ 0 ns | 0.3584 ns | tt | +0.358 | routed logic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| flow_hold | ≥ 0 ns | 0.0182 ns | tt | +0.0182 | routed logic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| flow_drc | ≤ 0 markers | 0 markers | tt | +0 | routed logic | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
<!-- end of rows -->

Rows quad, duty, quad_w2 and duty_w2 come from the quadrature bench run by hand on the present ring, whose
pull-ups and latch are drawn in parts. Every other row comes from the run named in its last column. The CI
run of commit 209d159 ended SIGNOFF OPEN with each failure on the list of open items, and it took longer
than CI's 120-minute stop, so the commit did not land on it. The loop bench runs the
specification's two shorter runs at every corner from the pump and filter settled in a pre-run (seed 21,
schematic): the settling run has the transistor reference buffer, detector, pump and filter around the
behavioural oscillator, and the transistor run is the whole deck. Its other figures in that run:

| Figure | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| start_err_ps (settling run) | 42.9 | 63.8 | 47.6 | 40.9 |
| trim reached (settling run, until bb toggles) | -4 | -8 | -11 | +5 |
| first error of the transistor run (ps) | -9.0 | -13.3 | -15.1 | -12.5 |
| trim held (transistor run, two decisions up, no toggle) | -2 | -6 | -9 | +7 |
| held cycles, peak to peak (ps) | 1.29 | 2.25 | 1.14 | 1.20 |
| path residual over the held cycles (ps) | 12.6 | 18.7 | 7.4 | 17.3 |
| inj_err_ps (transistor run) | 18.0, not met | 17.1, not met | 23.6, not met | 5.5, not met |
| power_mw (transistor run) | 0.318 | 0.230 | 0.478 | 0.345 |

The transistor run's two decisions read "ring late" at every corner and step the code up by two from the
settling run's, so its held code is not yet where its own bb toggles. With doubled wires the injected cycle
reads 5.5 ps at a positive code (+7), against 17 to 24 ps at the negative codes of tt, ss and ff.

## Pins

| Pin | Direction | Function |
|---|---|---|
| refin | in | 250 MHz reference, through the reference buffer |
| ck0, ck90, ck180, ck270 | out | Quadrature clocks, each driving an 8-fin next stage |
| ring_en | in | Ring enable, from the logic |
| preset, psel | in | vctrl preset to vdd/2 (psel: 0.65 vdd for the gain count) |
| inj_en, cp_en | in | Injection with the divider's restart, and the detector and pump release one cycle later |
| band3..band0 | in | Ring band |
| icp1, icp0 | in | Pump current code (7.6, 10.6, 14.9 and 20.6 µA at tt) |
| trim5..trim0 | in | Pump offset trim, sign (trim5) and magnitude, 0.80 ps a step at tt |
| nsel1, nsel0 | in | N = 12, 14, 16 for codes 0, 1, 2 |
| clk_ref, fb_slow, bb, near | out | To the logic: reference clock, ring divided by 8N, sampler decision, near flag |
| vdd, vss | supply | 0.7 V |

The logic's registers and its own pins are in the Logic document, section Registers.

## Start-up

Out of reset the ring runs from ring_en with vctrl preset to vdd/2. The logic searches the band on fb_slow,
counts the gain at the psel tap, sets the pump code, turns injection on with the divider's restart on a
reference edge and releases the pump one cycle later, then calibrates the pump's offset on bb in lock. The
loop model with the logic gives the lock and calibration times in the rows above (lock_time, cal_time).

The divider's restart flops power up with the window forced, so after a supply ramp sel is high and stage 1
is held on refp until the first rising reference edge. With the reference stopped the ring therefore does not
start. Once such an edge has passed, the ring starts within 0.31 ns at ss (0.34 ns with doubled wire loads),
counted from ring_en or from the end of the supply ramp, over every band, three seeds and three ways (from
ring_en, from a supply ramp with ring_en high, and released by the divider's forced window). The start-up
bench places a reference edge before ring_en and during the ramp for that reason. These figures are from the
start-up bench run by hand at ss before the pair buffer and the new divider landed in the top level
(`python -m bench.ring_start --corner ss`, cells of commit 7ecdaa1).

## Latch ratio

Start-up time of the ring against its latch ratio, worst over bands 0 and 15, seeds 41 to 43 and the three
start ways, from `python -m bench.latch_sweep` (`make latch_sweep`) with the cells of commit 7ecdaa1. No
ratio latched the ring in any way.

| Latch fins | Ratio | ss | tt | ff |
|---|---|---|---|---|
| 8 | 1 | 0.38 ns | 0.29 ns | 0.19 ns |
| 4 | 2 (built) | 0.31 ns | 0.19 ns | 0.14 ns |
| 2 | 4 | 0.22 ns | 0.13 ns | 0.11 ns |

## Doubled wire loads

The `_w2` rows run with 0.30 fF on every local net, which stands in for the layout that the kit can't draw.
The table gives each row's worst margin at the corners where both loads ran, and how far it moves.

<!-- wire loads: written by bench/datasheet.py from the sign-off run's values -->
| Row | Limit | Margin, 0.15 fF | Margin, 0.30 fF | Change | Run |
|---|---|---|---|---|---|
| range_cover | ≥ 0 % | +21.2 | +8.24 | -13 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| range_overlap | ≥ 10 % | +89.1 | +89.1 | -0.01 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| start | ≤ 10 ns | +9.7 | +9.69 | -0.0028 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| quad | ≤ 5 deg | -1.66 | -1.73 | -0.075 | quadrature bench run by hand on the cells of commit b46997b (runs duty/quad_*) |
| duty | ≤ 2 % | +0.153 | +0.101 | -0.052 | quadrature bench run by hand on the cells of commit b46997b (runs duty/quad_*) |
| lock | ≤ 1 ps | +0.998 | +0.99 | -0.00753 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| inj | ≤ 5 ps | +2.94 | -0.394 | -3.33 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| power | ≤ 6 mW | +5.7 | +5.67 | -0.025 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
| jitter | ≤ 4 ps | +2.5 | +2.88 | +0.379 | CI run of commit 209d159 (model bench rows: sign-off run of commit edeb378 limited to them) |
<!-- end of wire loads -->

## Plots

- `doc/img/tuning_tt.png`: tuning curves at tt (ring bench).
- `doc/img/lock_tt.png`: vctrl and the per-cycle error of the whole loop at tt (`make lock`, did not lock).
- `doc/img/settle_tt.png`: vctrl and the per-cycle error of the settling run at tt (loop bench).
- `doc/img/logic_routed.png`: the routed control logic (flow bench).
