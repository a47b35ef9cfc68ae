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
                   |    | refp, refn           |         +-----+ en=cp_en        |
                   |    v                      |                                 |
                   |  +------------------------+  sel  +-----------+             |
                   |  | ring: stage 1 live mux |<------| divider   |             |
                   |  | stages 2 to 4 dummies  |       | TSPC by N |             |
                   |  | starved by vctrl       |       +-----------+             |
                   |  +------------------------+             ^ s4n, s2n, s2p     |
                   |       | every node         +------------+ (tap buffers)     |
                   |       +--> outbuf x8 ------+--> ck0 ck90 ck180 ck270        |
                   |       ^                                                     |
                   |       +-----------------------------------------------------+
                   v clk_ref
                 logic (not built yet): ring_en, preset, psel, cp_en, inj_en, band, icp, trim, nsel
```

## Results

Every figure below is from a schematic simulation in ngspice with the kit's BSIM-CMG models, 0.15 fF of wire
load on every local net and a 10 mV mismatch draw on every device (named seeds). None is from a layout, and
none from the loop model, which is not built yet. The runs are the project's own benches, named in the table.

| Row of the specification | Limit | Figure | Run |
|---|---|---|---|
| Range cover, worst target, worst of tt, ss and ff at -40, 25 and 105 °C | ≥ 0 % | 13.8 % (ff, 105 °C) | ring bench in the sign-off run, seed 11 |
| Range cover with doubled wire load, worst of the same nine points | ≥ 0 % | 14.9 % (ss, 105 °C) | ring bench in the sign-off run, seed 11 |
| Adjacent band overlap, worst of the nine points, single and doubled wire load | ≥ 10 % | 99.05 % | ring bench in the sign-off run, seed 11 |
| Range cover and overlap at tt, 25 °C | | 38.3 %, 99.7 % | ring bench in the sign-off run, seed 11 |
| Lock at tt, N = 16, peak-to-peak error over 16 cycles | ≤ 1 ps | 185 ps, not met: limit cycle | loop bench in the sign-off run, tt, seed 21 |
| First-cycle error after release | ≥ 20 ps | 633 ps | loop bench in the sign-off run, tt, seed 21 |
| Output-cycle slips | 0 | 7, not met | loop bench in the sign-off run, tt, seed 21 |
| Injected-cycle error, trim at zero | ≤ 5 ps | not measured: the output slips | loop bench in the sign-off run, tt, seed 21 |
| Power at 4 GHz in lock, buffers and next stages included | ≤ 6 mW | not measured: no lock | loop bench in the sign-off run, tt, seed 21 |

The first whole loop on transistors does not lock yet. With mismatch seed 21 it pulls in from a 633 ps error
and then settles into a limit cycle with its static error beyond the select window, so the output slips a
ring cycle every dozen or so reference cycles. The design notes describe the evidence and the suspected cause,
the pump's mismatch. The same deck without the mismatch draw settles to 1.1 ps in 20 reference cycles (run
by hand). `doc/img/lock_tt.png` shows vctrl and the per-cycle error of the sign-off run, and
`doc/img/tuning_tt.png` the tuning curves. The model rows, start-up, quadrature, duty cycle, the logic and its flow are not built
yet. `signoff/pending` lists each with its reason, and CI prints it.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt` (installed into `.venv` by `make venv`), and the sign-off command `signoff`, which is the
project's sign-off. It runs the benches at the typical, slow and fast corners and holds every figure to the
specification's locked rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | Runs the typical lock on transistors and writes `doc/img/lock_tt.png` |
| `make test` | The unit tests, then `signoff run signoff/mist_quad.toml` whole (what CI runs) |
| `make ring` | The ring bench at tt, printing every band's range and Kvco |
| `make tuning` | Tuning curves of bands 0, 5, 10 and 15 at tt, `doc/img/tuning_tt.png` |

Each bench script also runs on its own, for example `.venv/bin/python -m bench.loop --corner tt`, and writes its
decks and waveforms under `build/run/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | The blocks, one SPICE subcircuit a file |
| `bench/` | Bench scripts and decks, the measurement library, `nextstage.sp`, and bench-only stand-ins in `behavioural/` |
| `tests/` | Unit tests of the measurement code; `cases/` holds our own inputs |
| `signoff/` | The sign-off configuration, the locked limits copy and `pending` |
| `doc/` | Design notes, the design review, the architecture as built and the plots |
