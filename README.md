# MIST-QUAD

MIST-QUAD is a multiplying delay-locked loop on the ASAP7 predictive FinFET kit. It takes a 250 MHz reference and
gives four quadrature clocks at 3.0, 3.5 or 4.0 GHz (N = 12, 14 or 16) for a wide stacked-memory interface, from
0.7 V (±5 %) over -40 to 105 °C. The oscillator is a four-stage pseudo-differential ring, current-starved on its
own ground. Once per reference cycle a mux in the first stage passes the reference edge in place of the ring's
own edge, so the ring's phase error never builds up over more than N cycles. A frequency loop (phase detector,
charge pump and one integrating capacitor) tunes the ring so that the replaced edge would have landed on the
reference edge anyway. The design is pre-layout: every block is a hand-written transistor schematic.

```
                 +--------+ ref                          +-----+ up, dn +----+ vctrl  +----+
 refin --50 R--> | refbuf |----------------------------->| pfd |------->| cp |---+--->| lf |
 (real edges)    +--------+                 fb +-------->|     |        +----+   |    +----+
                   |    | refp, refn           |         | bb sampler <- s4n, refp at the live mux
                   |    v                      |         +-----+ en=cp_en        |
                   |  +------------------------+  sel  +-----------+             |
                   |  | ring: stage 1 live mux |<------| divider   |<- s1p, s1n  |
                   |  | stages 2 to 4 dummies  |       | TSPC by N |<- ck, ck_count (pair buffers)
                   |  | starved by vctrl       |       +-----------+             |
                   |  +------------------------+                                 |
                   |       | every p/n pair                                      |
                   |       +--> pair outbuf x4 -----> ck0 ck90 ck180 ck270, divider clocks
                   |       ^                                                     |
                   |       +-----------------------------------------------------+
                   v clk_ref
                 logic (rtl/mist_quad_ctrl.sv): ring_en, preset, psel, cp_en, inj_en, band, icp, trim, nsel
```

## Results

Every transistor figure below is from a schematic simulation in ngspice with the kit's BSIM-CMG models, 0.15 fF
of wire load on every local net (0.30 fF for the doubled-load rows) and a 10 mV mismatch draw on every device
(named seeds). None is from a layout. The model figures come from the loop model fitted at each corner to
block decks that the model bench runs there, with the logic's RTL closed around it. Unless a row says
otherwise, each figure is from the sign-off run `signoff run signoff/mist_quad.toml` of CI on a clean clone of
commit faec1f8. On the session's machine that run took 130.4 minutes, and its ring, quadrature and pump points
waited for cores past their 110-minute time-out, so the ring and quadrature rows come from a sign-off run of
commit 66a3535 limited to those benches, with the same cells (open item ci_time).

| Row of the specification | Limit | Figure | Source |
|---|---|---|---|
| Range cover, worst of tt, ss, ff at -40, 25, 105 °C | ≥ 0 % | 22.2 % (ss, 105 °C) | schematic, ring bench |
| Range cover, doubled wire loads | ≥ 0 % | 9.1 % (ss, 105 °C) | schematic, ring bench |
| Start-up at ss, every band, three seeds, three ways | ≤ 10 ns | 0.313 ns (0.385 ns with doubled wires), from ring_en or the ramp's end once a rising reference edge has cleared the divider's forced window | schematic, start-up bench |
| Quadrature error at 4 GHz, seeds 1 to 8 and 32 | ≤ 5° | 6.66° (ff), not met; 6.73° with doubled wires (ff), not met | schematic, quadrature bench |
| Duty error at 4 GHz, seeds 1 to 8 and 32 | ≤ 2 % | 1.85 % (ss); 1.90 % with doubled wires (ss) | schematic, quadrature bench |
| Lock, N = 16, peak to peak over 16 held cycles | ≤ 1 ps | 0.002 (tt), 0.064 (ss), 0.001 (ff), 0.008 ps (tt, doubled wires) | settling run of the loop bench (transistor reference buffer, detector, pump and filter, behavioural oscillator fitted at the corner), seed 21 |
| Model against the settling run, 20 ps step | ≤ 20 % | 12.94 (tt), 13.32 (ss), 15.83 % (ff) | loop bench |
| Injected cycle, worst of 16 held cycles | ≤ 5 ps | 4.68 (tt), 8.66 (ss), 10.62 ps (ff), not met at ss and ff; 2.95 ps (tt, doubled wires) | transistor run of the loop bench (whole deck), seed 21 |
| Slips over the transistor run, power at tt | 0, ≤ 6 mW | 0 at every corner; 0.306 mW (0.331 with doubled wires) | transistor run of the loop bench |
| Lock time, worst of N = 12, 14, 16 | ≤ 5 µs | 3.57 µs (tt) | model and RTL, model bench |
| Calibration time | ≤ 10 µs | 2.69 µs (ff) | model and RTL, model bench |
| Tracking bandwidth, least and greatest over N | 4 to 16 MHz | 6.0 (ss) to 27.95 MHz (ff), not met at ff | model, model bench |
| Jitter at ss, 10 kHz to 125 MHz | ≤ 4 ps | 1.50 ps (1.12 ps with doubled wires) | estimate from ISF and .noise, model bench |
| Pump settling from power-up (the project's row from review case K1) | ≤ 3300 ns | 116 (tt), 192 (ss), 56 ns (ff), clean-clone CI of commit e9edf27 (the pump is unchanged since) | schematic, pump bench |
| Logic bench failures, cases, reset X | 0, ≥ 6, 0 | 0, 12, 0 | RTL in Icarus, logic bench |
| Setup and hold slack of the routed logic, router violations | ≥ 0, ≥ 0, 0 | 0.358 ns, 0.018 ns, 0 | routed logic, flow bench |
| Injected edge left after a trim that nulls bb (the project's row from review case L6) | ≤ 4.5 ps | 2.97 (tt), 9.21 (ss), 5.34 ps (ff), not met at ss and ff | schematic, mux and sampler bench |

The whole loop takes over an hour a corner, so the loop bench runs the specification's two shorter runs at
every corner in CI, both from a pre-run of the pump and filter with the loop open. The settling run keeps the
transistor reference buffer, detector, pump and filter around a behavioural oscillator and divider fitted to
their own decks at the corner, whose ring node rises as the ring's own does; it locks at every corner
(`doc/img/settle_tt.png`). The transistor run is the whole deck, started where three probes put its first
compared edge on the reference and held at the code where the settling run's calibration rule toggled, which
the settling run hands over while it runs on: it counts 16 output cycles in every reference cycle and
corrects with the right sign. Outside CI, `make loop_pair` adds a second run at the other toggle code and a
15 ps step. A copy of stage 1 loads refp and s4n alike in either mux state, and the divider's tap and its copy
in the reference buffer are a latch-free tapbuf, so ref lags refp as fb lags s4n within 1.1 ps at every
corner. The injected cycle meets its row at tt (4.68 ps) but not at ss and ff (8.66 and 10.62 ps), where the
transistors' bb reads ring late on nearly every held cycle: the settling run's rule decides every cycle and
toggles past its own null (review case B6), and that is open. The loop model, with the pump's delivery from a
gain deck, follows the settling run's 20 ps step within 13 to 16 %.
`signoff/pending` lists every open row with its reason, and `doc/datasheet.md` holds every row.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt` (installed into `.venv` by `make venv`), a C compiler for the Newton limiter that the loop,
ring, start-up and model benches preload into ngspice (`make limiter`, bench/osdi_limit.c), and the sign-off
command `signoff`, which is the project's sign-off. It runs the benches at the typical, slow and fast corners and holds every figure to the
specification's locked rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | Runs the whole loop on transistors at tt (over an hour) and writes `doc/img/lock_tt.png` |
| `make lock_step` | The same with the 20 ps reference step and 16 cycles after it |
| `make loop CORNER=ss` | The loop bench's two shorter runs at one corner, as CI runs them |
| `make loop_pair CORNER=ss` | The same with a second transistor run at the other code where the settling run's rule toggled, and whether bb reads opposite ways in the two |
| `make crossings` | Each block's shortest bench at the four crossing corners, outside CI |
| `make test` | The unit tests, then `signoff run -j 64 signoff/mist_quad.toml` whole (what CI runs; every point starts at once and its simulations wait in one queue for the machine's cores, the loop bench's first) |
| `python -m bench.cpu_table build/signoff/mist_quad/spec` | CPU and wall time of every ngspice run of a sign-off run, by bench and point |
| `make presets` | The model bench at tt, ss and ff, and the loop's preset codes from its band search (`bench/presets.json`) |
| `make latch_sweep` | The start-up bench at every corner for latch ratios 1 to 4 |
| `make mux_load` | The ring with the select window toggling against held low at ss and ff: how the live mux moves the s4n and refp edges |
| `make path_lag` | ref's lag behind refp and fb's behind s4n at tt, ss and ff, node by node, on the ring with the top level's loads |
| `make flow` | The control logic through the kit's OpenROAD flow |
| `make ring` | The ring bench at tt, printing every band's range and Kvco |
| `make tuning` | Tuning curves of bands 0, 5, 10 and 15 at tt, `doc/img/tuning_tt.png` |

Each bench script also runs on its own, for example `.venv/bin/python -m bench.loop --corner tt`, and writes its
decks and waveforms under `build/run/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | The blocks, one SPICE subcircuit a file |
| `bench/` | Bench scripts and decks, the measurement library, `nextstage.sp`, and bench-only stand-ins in `behavioural/` |
| `rtl/` | The control logic in SystemVerilog |
| `model/` | The loop model, its fit and the jitter estimate |
| `flow/` | The logic's OpenROAD flow: driver, config.mk and SDC |
| `tests/` | Unit tests of the measurement code, the model and the benches; `cases/` holds our own inputs and the planted faults |
| `signoff/` | The sign-off configuration, the locked limits copy and `pending` |
| `doc/` | Design notes, the design review, the architecture as built and the plots |
