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
<!-- end of rows -->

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

The ring starts within 0.31 ns at ss (0.34 ns with doubled wire loads) over every band, three seeds and three
ways (from ring_en, from a supply ramp with ring_en high, and released by the divider's forced window), from
the start-up bench run by hand at ss before the pair buffer and the new divider landed in the top level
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

The `_w2` rows run with 0.30 fF on every local net. The table of how each margin moves is not built yet.

## Plots

- `doc/img/tuning_tt.png`: tuning curves at tt (ring bench).
- `doc/img/lock_tt.png`: vctrl and the per-cycle error of the typical lock (loop bench).
- `doc/img/logic_routed.png`: the routed control logic (flow bench).
