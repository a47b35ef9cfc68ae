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
| range_cover | ≥ 0 % | 22.15 % | ss temp=105 | +22.1 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| range_overlap | ≥ 10 % | 99.08 % | ff temp=105 | +89.1 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| start | ≤ 10 ns | 0.3128 ns | ss | +9.69 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| quad | ≤ 5 deg | 6.658 deg, not met | ff | -1.66 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| duty | ≤ 2 % | 1.847 % | ss | +0.153 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| lock_typ | ≤ 1 ps | 0.001733 ps | tt | +0.998 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| lock | ≤ 1 ps | 0.06367 ps | ss | +0.936 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| lock_start | ≥ 20 ps | 48.07 ps | ff | +28.1 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| slips | ≤ 0 cycles | 0 cycles | tt | +0 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| inj | ≤ 5 ps | 10.62 ps, not met | ff | -5.62 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| model_agree | ≤ 20 % | 15.83 % | ff | +4.17 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| power | ≤ 6 mW | 0.3063 mW | tt | +5.69 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| lock_time | ≤ 5 us | 3.568 us | tt | +1.43 | model | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| cal_time | ≤ 10 us | 2.692 us | ff | +7.31 | model | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| bw_low | ≥ 4 MHz | 5.996 MHz | ss | +2 | model | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| bw_high | ≤ 16 MHz | 27.95 MHz, not met | ff | -11.9 | model | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| jitter | ≤ 4 ps | 1.499 ps | ss | +2.5 | model | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| range_cover_w2 | ≥ 0 % | 9.051 % | ss temp=105 wire_ff=0.3 | +9.05 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| range_overlap_w2 | ≥ 10 % | 98.99 % | tt temp=105 wire_ff=0.3 | +89 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| start_w2 | ≤ 10 ns | 0.3845 ns | ss wire_ff=0.3 | +9.62 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| quad_w2 | ≤ 5 deg | 6.733 deg, not met | ff wire_ff=0.3 | -1.73 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| duty_w2 | ≤ 2 % | 1.899 % | ss wire_ff=0.3 | +0.101 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| lock_w2 | ≤ 1 ps | 0.007986 ps | tt wire_ff=0.3 | +0.992 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| inj_w2 | ≤ 5 ps | 2.953 ps | tt wire_ff=0.3 | +2.05 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| power_w2 | ≤ 6 mW | 0.3312 mW | tt wire_ff=0.3 | +5.67 | schematic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| jitter_w2 | ≤ 4 ps | 1.12 ps | ss wire_ff=0.3 | +2.88 | model | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| logic_bench | ≤ 0 checks | 0 checks | tt | +0 | RTL | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| logic_cases | ≥ 6 cases | 12 cases | tt | +6 | RTL | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| logic_reset | ≤ 0 outputs | 0 outputs | tt | +0 | RTL | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| flow_setup | ≥ 0 ns | 0.3584 ns | tt | +0.358 | routed logic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| flow_hold | ≥ 0 ns | 0.0182 ns | tt | +0.0182 | routed logic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| flow_drc | ≤ 0 markers | 0 markers | tt | +0 | routed logic | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
<!-- end of rows -->

The CI run of commit faec1f8 (130.4 minutes on the session's machine) ended SIGNOFF FAIL only because the
ring, quadrature and pump points waited in its queue for cores past their 110-minute time-out. The ring and
quadrature rows therefore come from a sign-off run of commit 66a3535 limited to those benches, with the same
cells. Every row not met in these runs is on the list of open items. The loop bench runs the
specification's two shorter runs at every corner from the pump and filter settled in a pre-run (seed 21,
schematic): the settling run has the transistor reference buffer, detector, pump and filter around the
behavioural oscillator, and the transistor run is the whole deck, held at the code where the settling run's
rule toggled. Its other figures in the CI run of commit faec1f8:

| Figure | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| start_err_ps (settling run) | 49.0 | 52.1 | 48.1 | 49.9 |
| code where the settling run's rule toggled, held by the transistor run | -10 | -16 | -10 | -8 |
| first error of the transistor run (ps) | -1.2 | -3.8 | -6.0 | -1.0 |
| held cycles, mean and peak to peak (ps) | +3.75, 2.24 | +3.59, 4.31 | +4.51, 1.95 | +3.65, 2.92 |
| bb early over the 16 held cycles | 0 % | 6 % | 0 % | 0 % |
| path residual over the held cycles (ps) | -0.03 | +1.02 | -0.60 | +0.80 |
| inj_err_ps (transistor run) | 4.68 | 8.66, not met | 10.62, not met | 2.95 |
| power_mw (transistor run) | 0.306 | 0.221 | 0.456 | 0.331 |

bb reads "ring late" on nearly every held cycle at every corner, so the held code is not yet where the
transistors' own bb toggles, and the injected cycle misses its row at ss and ff.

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
start. Once such an edge has passed, the ring starts within 0.31 ns at ss (0.38 ns with doubled wire loads),
counted from ring_en or from the end of the supply ramp, over every band, three seeds and three ways (from
ring_en, from a supply ramp with ring_en high, and released by the divider's forced window). The start-up
bench places a reference edge before ring_en and during the ramp for that reason. These figures are from the
start-up bench in the CI run of commit faec1f8.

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
| range_cover | ≥ 0 % | +22.1 | +9.05 | -13.1 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| range_overlap | ≥ 10 % | +89.1 | +89 | -0.09 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| start | ≤ 10 ns | +9.69 | +9.62 | -0.0717 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| quad | ≤ 5 deg | -1.66 | -1.73 | -0.075 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| duty | ≤ 2 % | +0.153 | +0.101 | -0.052 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| lock | ≤ 1 ps | +0.998 | +0.992 | -0.00625 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| inj | ≤ 5 ps | +0.319 | +2.05 | +1.73 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| power | ≤ 6 mW | +5.69 | +5.67 | -0.0249 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
| jitter | ≤ 4 ps | +2.5 | +2.88 | +0.379 | CI run of commit faec1f8 (ring and quadrature rows: sign-off run of commit 66a3535 limited to them) |
<!-- end of wire loads -->

## Plots

- `doc/img/tuning_tt.png`: tuning curves at tt (ring bench).
- `doc/img/lock_tt.png`: vctrl and the per-cycle error of the whole loop at tt (`make lock`, did not lock).
- `doc/img/settle_tt.png`: vctrl and the per-cycle error of the settling run at tt (loop bench).
- `doc/img/logic_routed.png`: the routed control logic (flow bench).
