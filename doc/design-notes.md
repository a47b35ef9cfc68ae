# Design notes

Each note is a failure met while designing, with its cause and the fix. Figures name the run that made them.
All figures here are from schematic runs (pre-layout, kit FinFETs, ideal R and C) unless a note says otherwise.

## Ring

### The first ring ran far too fast and its bands stepped by 37 %

With 4-fin delay inverters, a 2-fin base finger and band fingers of 1, 2, 4 and 8 fins at 40 nm, the ring ran
at 2.8 GHz in band 0 and 7.2 GHz in band 15 at vctrl 0.35 V (tt, development ring deck). Frequency against
finger width was strongly sublinear above 4 fins, and the first band step was 37 %. We doubled the delay and
latch inverters to 8 fins, set the base finger to 4 fins and drew the band fingers at 80 nm, which halves
their step.

### The ring nearly stopped at vctrl 0.15 V

With every starving finger gated by vctrl, the slvt fingers at 0.15 V are deep in weak inversion. The ring
ran at about 130 MHz at tt and under 20 MHz at ss and -40 C, with ring nodes falling only to 0.27 V, so the low
end of each band was neither usable nor measurable in a short bench. We added a floor finger (nmos_rvt,
160 nm, gate at vdd) that holds the ring at 1.4 GHz (ss), 1.9 GHz (tt) and 2.6 GHz (ff) in band 0 at 0.15 V.
A first floor finger of nmos_lvt at 80 nm set 3.0 GHz at tt on its own and was too strong.

The floor finger and the unstarved pull-up now dominate both ends of the range, so the bands spread little
(ring bench, tt: band 0 covers 1.84 to 5.67 GHz, band 15 covers 1.96 to 6.86 GHz). Coverage and overlap are met
with wide margins, but the bands do little, and this is to be reworked with the corners.

### ASAP7 runs stop with "timestep too small" above a 2.5 ps step

Ring decks with a 4 or 5 ps maximum step stopped with "Timestep too small" at fixed times, whatever the
mismatch seed. Gear integration failed earlier than trap. Every bench uses a maximum step of 2.5 ps or less,
and some decks need 1 ps (see the ring ground below).

### The divider powers up with its window forced

After a supply ramp the divider's restart flops come up with the request set and armed clear, even with inj_en
low, so sel stays high and stage 1 is held on refp until the first rising reference edge. A start from
ring_en before that edge is then really a release by the reference. The start-up bench places a reference
edge before ring_en and at 0.6 of the supply ramp, and fails if sel is high after the trigger. In the chip
the reset holds ring_en low for many reference cycles, so this matters only for a supply ramp with ring_en
high. The first start-up deck never forced the window at all: its reference, a B-source with a ternary over
tanh steps, reached twice vdd and stayed high. The reference is now a sum of tanh steps. A hand-wired deck
broke when the divider gained ports, so the bench now takes the ring, buffer and divider lines from the top
level. At a latch ratio of 1 band 0 runs at 450 ps at ss, so the bench steps through 2, 4 and 12 ns runs.

## Divider

### The select window opened too late at the ring node

The first window opened on the buffered s2n and closed on its falling edge. The tap buffer and the window
gate delayed both ends, so only 25 to 40 ps of window lay before the replaced edge at s4n, and the loop's
balance point fell outside it. Opening one phase earlier does not help by itself. A reference clamped at the
opening holds the mux output high until the close, and the mux then hands back to an s4n that has already
fallen, so the reset lands half a period before the close. The window is now the high phase of the stage 1
pair, read by the divider's own crossing latch, with a slowed closing pull-up that makes it half a period
long. In the window cycle s4n rises about 6 ps early, because the live mux takes stage 1's load off s4n while
sel is high. The divider bench failed its operating point at ss (trouble at vssr) even from a supply ramp,
and starts with `uic`.

### fb_slow lost its state at ff and 105 C

The first fb_slow used TSPC flip-flops. With a slow ring their stage outputs float for 8 ns or more, and at ff
and 105 C leakage flipped them. A transmission-gate master-slave version raced when a clock and its complement
overlapped and made glitches of up to 0.3 V. The C2MOS version has no race (plateau error 0.03 V at most) and
costs 56 transistors, which is most of why the divider has 190 transistors against the 120 aimed for.

### The TSPC stack nodes need a 1 ps step

At a 2 to 5 ps step ngspice stopped with "timestep too small" at TSPC stack nodes in slow-clock runs. The
divider bench runs at 1 ps.

## PFD and pump

### No operating point at -40 C

Decks holding the pump or the PFD failed their operating point at ss and -40 C, because the inner node of an
off NAND stack floats when both inputs are low and the kit's model adds no conductance there. The block benches
use a 10 GOhm shunt on every node (pump) or start with `uic` (PFD), and the loop and ring benches start from a
supply ramp instead.

### The pump's mismatch was large

The first pump gave up to 83 % up/down mismatch and 48 ps of charge error over eight seeds at tt (108 ps at
ss). Each instance takes one 10 mV draw whatever its fins, and the bias and sources sat in weak inversion
behind three mirrors. Rows of one-fin instances at 0.32 µA each (pmos 200 nm, nmos 500 nm) bring the worst
mismatch under 11 % at vctrl 0.35 V. The n diode then still sat at 0.34 V while the sources' drains follow
vctrl, which left ±11 % of systematic mismatch at the ends of the range. A replica of both sources with its
drains held at vctrl and an amplifier on bias_n remove it (under 0.32 % from 0.15 to 0.55 V without
mismatch). With single devices the amplifier's offset reached 40 mV at ss, where the p replica is close to
triode at 0.55 V, and the follower's offset is shared with vctrl at each switching, so both are rows of four.
The pump now has 465 devices (139 before), which makes the whole loop about 45 % larger.

A 20 ps maximum step in the pump bench's charge transient missed up to 0.15 fC, which is 14 ps at ss. A 2 ps
step agrees with 1 ps within 0.01 fC.

### bb moved to the live mux, and the mux then showed the reference's slow edge

With bb taken from s4n and refp at the live mux, the mux and sampler bench showed the delay of stage 1 from
refp 3.7 to 18.2 ps longer than from s4n (tt, eight seeds). refp rose in 48 to 66 ps (10 to 90 %) against 27
to 33 ps on s4n, and the starved delay inverter can't pull its output down until its unstarved pmos is nearly
off, so its delay grows with the input's rise time. After a trim that nulls bb the injected edge would land
4.5 to 13.2 ps late. A 3-fin refp driver and a weak refn driver (refn falls slowly, as the starved s4p does)
cut the worst residual to 6.4 ps at tt over four seeds (6.8 ps at ss over two). Two effects were not
expected. The sampler's offset follows the refp edge, from about -4 ps to -1 to +1.5 ps, so skew and offset
must be tuned together. And the ring's own falling edge changes with the corner, from 80 ps crossing 3 ps
early at ss to 140 to 200 ps crossing 15 ps late at ff, which a fixed refn edge can't follow. A replica of the
ring stage's starved inverter biased from vctrl in the reference buffer is the next attempt. The new buffer
also makes ref lag refp by 19 to 29 ps (7 ps before), which moves the loop's balance point and must be taken
up by the trim. The sampler decides about 30 ps after refp, just after clk_ref rises, so the logic's
synchroniser takes the previous cycle's decision.

In the sign-off run at ff the mux and sampler bench stopped: for one seed the measured refp offset moved
-0.59 ps for each commanded ps, which its bisection refuses, so row mux_residual has no figure at ff. In
this run both the reference buffer and the bench were new: the seeds after the first started from the first
seed's ring period, three at a time, where before each seed started from the one before it. Which of the two
broke the offset map at ff is not known yet.

## Loop

### The first whole loop did not lock: a limit cycle beyond the select window

The first whole-loop run at tt (loop bench, seed 21, 10 mV on every device, the divider as of its first
complete version, before the ring-ground wire loads) pulled in from -480 ps to +19 ps in four reference cycles
and then settled into a limit cycle. The phase-detector error stayed positive (the ring late), swinging between
about 40 and 240 ps with a period of about 14 reference cycles, while vctrl moved only between 0.325 and
0.330 V. The peak-to-peak error over the 16 held cycles was 192 ps, and the output slipped one ring cycle 7
times in the run (twice in the held cycles). The run took 75 CPU-minutes. The sign-off run of the final
design (ring-ground wire loads, final divider) shows the same: a first error of -633 ps, a limit cycle of 37 to
237 ps, 185 ps peak to peak over the held cycles and 7 slips (`doc/img/lock_tt.png`).

An error that large and one-sided, with vctrl almost still, means the pump delivers no net charge at an error of
about 140 ps, a static offset far beyond the 1 ps the plan expects before trim. That error is past the select
window's opening, so the injected edge is clamped to the window and the ring no longer realigns fully each
cycle. The loop then behaves as a phase loop with an integrating path only, which cycles, and the ring slips
when the accumulated phase passes a full ring period. The suspect is the pump under mismatch: its block bench
spread up and down currents from 0.57 to 1.74 of each other under 10 mV draws, and a leak of about 0.5 uA into
vctrl would also explain the offset. A diagnostic run of the same deck with no mismatch draw (sigma 0, 24
reference cycles, run by hand outside CI) settled smoothly: the error went from -366 ps to -1.1 ps in 20
reference cycles, shrinking by a factor of 0.77 each cycle (beta about 0.23), with no slip. The limit cycle
therefore comes from the mismatch draw. That run also shows that 20 settling cycles leave about 1 ps of
decaying error at the start of the held cycles, so the bench needs about 28 before the lock row can be met.

The fix is not in yet. The pump's bias and sources must move to strong inversion or be split into several
instances so that their draws average, and the loop bench must then be run with and without mismatch.

### The repaired loop ran vctrl to the rail: a runt fb after the restart

The whole loop with every repair in (`python -m bench.loop --corner tt`, seed 21, band 0 and pump code 3 from
the model's band search, 85 minutes wall, 63 CPU-minutes, run outside CI) did not lock. The divider's first
window after its restart on r0 gave a runt fb pulse of 0.33 V at 17 ns, under the PFD's threshold. The
detector, released on the reference's falling edge before it, took the reference edge at 17.05 ns without its
fb, so UP stayed on until the next cycle's fb at 20.75 ns. From then on every reference edge was paired with
the next cycle's fb, UP lasted about 3 ns a cycle, and vctrl ran to 0.70 V within 30 ns. The ring then ran at
the top of band 0 and waited at the window for the reference each cycle, so every reference cycle still held
16 output cycles, and fb led the reference by 1.06 ns for the rest of the run (`doc/img/lock_tt.png`). The
bench stopped on its own check that every reference edge has an fb edge within 1 ns, so it printed no
figures. The calibration, which reads bb at the mux, stepped trim down on each of its eight decisions (ring
early) to -8, as it should with the ring waiting at the window.

This is the failure of the second reading's case R1 in another form: the detector's enable only helps if the
first compared reference edge has its own full fb pulse. The divider's fb in the first window after the
restart must be a full pulse (its enable rises too close to ck there), or the detector's enable must be taken
one cycle later. The divider bench checks one fb per window in a free-running ring and does not look at the
pulse's height in the first window, so it missed this.

## Model

### The model's bandwidth is too high at tt and ff

At tt beta is 0.38 to 0.41 and at ff 0.51 to 0.65, against 0.33 for row bw_high. At both corners every band
runs above 4 GHz at the vdd/2 preset, so the search ends in band 0 and the lock points (0.21 to 0.33 V) sit on
the steep part of the tuning curve, where Kvco/f is 3.2 to 6.2 /V. The gain count reads Kvco between vdd/2
and 0.65 vdd, where the curve is flatter, takes the gain as low and picks code 2 or 3. The fix belongs to the
bands or the gain count: bands that reach 3 to 4 GHz near vdd/2, or a gain-count tap below the lock point
(cases C1 and L4).

### A scaled number inside a B-source expression was misread

A vctrl staircase written with `tanh((time - t1)/20p)` gave wrong levels: 0.4 V instead of 0.15 V in a
three-line check deck, and the first model ring deck read 6.1 GHz on every plateau. The edge is now a
`.param edge=20p` used by name.

### The ring's plateaus were too short at ss

Band 0 runs at 1.74 GHz at 0.25 V at ss, so a 1.4 ns plateau held only two edges. The plateaus were
lengthened (steps at 4.3, 6.7, 8.5 and 9.8 ns, stop at 11.1 ns).

### The jitter estimate

At ss the estimate gives 1.51 ps from 10 kHz to 125 MHz (1.13 ps with doubled wire loads, where the search
picks band 7), of which the ring gives 1.49 ps, the reference buffer 0.15 ps and the pump 0.20 ps. That is
inside the 4 ps limit but 2.5 times the 0.6 ps the plan budgets for the ring. The ring's white noise alone
gives 0.68 ps per free-running cycle, and the largest white sources are the mux pass devices, then the base
and band fingers, then the delay pull-ups. Flicker hardly matters after the loop (0.07 ps), because the
loop's ramp tracks the ring's slow drift. An unseeded trnoise run outside CI (white current into all eight
ring nodes at ss, 267 periods) gave 900 fs of period jitter against 846 fs predicted from the kick-based
ISF. Output buffer, divider, detector and supply noise are not in the estimate, and every run uses nominal
devices.

Uniform kicks resolved the ISF poorly: the narrow lobe at the rising edge got two or three samples, and two
runs whose operating points differed by nanovolts gave 1.49 and 1.42 ps. The kicks are now placed from a short
run up to the first kick, 16 around each s2p edge and 8 elsewhere, and repeat runs agree exactly. The first
fit counted cycles with a guessed period 1 % short, so the count slipped after about 85 cycles and every kick
seemed to move the ring by 8.8 ps. The period and the shifts are now fitted together. ngspice writes each
device's noise only when the `.noise` line has points per summary as its fifth argument. The pump's noise is
not white over the reset overlap (its bias loops peak near 100 MHz), so its spectrum is weighted with the
overlap, which gives 0.20 ps instead of the 0.38 ps of a white level read at 100 MHz to 1 GHz.

## Outputs

### The outputs followed the ring's slow fall

Only the ring's pull-down is starved, so a ring node rises in 22 ps and falls in 76 ps (20 to 80 %, tt,
4 GHz). The first outbuf, two inverters on one node, passed that on, and the quadrature bench over eight seeds
gave duty errors of 11.6, 8.3 and 17.7 % at tt, ss and ff. Each outbuf now takes a p/n pair and has a latch
as strong as its input inverters, so the fast rise of one node flips both sides and the pair's crossings,
half a period apart, set both edges. Without mismatch the duty is within 0.1 % of 50 % at every corner, and
the worst over eight seeds is 1.93 to 2.05 %. Most of that is the ring's own, because the crossings of the
ring pairs are already 1.5 to 1.8 % off under mismatch. The buffer's delay grew from 9 to 17 ps to 33 to
37 ps on both edges, which the divider's window must allow for. With 8 fins in the output driver's pmos
instead of 9 the ff corner missed (2.11 %) instead of ss, so the ninth fin stays.

### Quadrature spacing is set by the ring's mismatch

The ring pairs' crossings are 4.9 to 8.0 degrees off 90 over eight seeds at 4 GHz (quadrature bench, every
corner), and the outputs 7.5 to 10.2 degrees, against a limit of 5. At tt, draws on the starving fingers
alone give 2.9 degrees and draws on the mux, delay and latch devices alone give 4.3 degrees (patched copies
of the ring stage, run outside CI), because each stage's delay rests on single instances. Repeated instances
in the ring's core, or a quadrature corrector, are the next step. This is the first of the three attempts
that the specification asks for before the row can be called out of reach.

## Benches

### Two seed options: ngspice keeps the first

The sign-off header carries `.option seed=1`. A second `.option seed` in the bench's deck is ignored, so every
named mismatch seed would have drawn seed 1. A reset with `setseed` in the control section did not help either.
The benches now read the header and write their own seed in its place (`spice.deck_header(seed)`), and a unit
test holds that exactly one seed card is replaced.

### The calibration runs inside the loop's own transient

Row inj needs the trim code that the calibration rule reaches on the transistors' own bb decisions, in the
same transient. The loop deck's control section therefore stops the run once a reference cycle, in the middle
of the low phase where bb holds its last decision (`stop when time > T`, then `resume`), reads bb, and sets the
trim sources with `alter` when the rule asks for a step. The rule is the logic's, with shorter spans: from
cycle 12 it ignores two cycles after each step, takes the majority of the next two, and ends on a split or
reversed majority, at a rail or after twelve decisions. A stop must be cleared with `delete all` before the
next one is set. In a control section `>` and `<` redirect output, so the script compares with `gt`, `lt`,
`ge` and `eq`; the first try used `>` and silently counted no ring-early decision at all.

### Breakpoints on reference edges made the time step collapse

The first closed loop stopped at 9 ns, a reference edge, with "Timestep too small", and the stop moved with
the reference when the edges were shifted by 0.3 ns. Options (`xmu`, `trtol`, `reltol`, gear) did not help,
and a step of 0.5 ps only delayed it. The corners of PWL and PULSE sources set breakpoints, and the solver
collapsed when a breakpoint fell inside a ring transition. A sine source got through. The reference is now
tanh of a sine (50 ps from 10 to 90 %) through 50 ohm, the sequenced codes are tanh edges through kit buffers,
and a phase step is taken in the middle of a low phase, where the waveform is flat.

### The whole loop has no robust DC operating point

With the transistor divider and PFD in the deck, the operating point failed ("trouble with node ring_en"),
with DC sources or smooth ones, while the ring alone converged. The dynamic (TSPC) nodes of the divider float
while its clocks are static. A 1 GOhm shunt on every node made the divider converge alone, but it leaks about
1 nA from vctrl and was not kept. The loop bench now starts from a supply ramp of 0.2 ns, from which the
operating point is zero everywhere.

### The XSPICE divider stand-in could not close the loop

The first behavioural loop used XSPICE gates for the divider. It stopped with "Timestep too small" at the
first reference edge after start-up whenever the select output could switch. With select held low it ran.
The loop was therefore closed first with behavioural reference buffer, pump and filter around the transistor
ring, divider and PFD, and then each of those was swapped for transistors.

## CPU time

Measured on this machine with one thread per ngspice run. Before the repairs of the first loop, the ring
bench's 32 decks (16 bands at vctrl 0.15 and 0.55 V, 160 devices each) took 5.6 CPU-minutes at tt, and the
whole loop (about 620 devices) ran at about 19 CPU-seconds for each simulated nanosecond with the 1 ps step it
needs, so its 57 reference cycles took about 72 minutes a corner.

The repairs made the whole loop about 1.8 times larger (about 1140 devices: the pump's rows of one-fin
instances, the pair buffers, their dummies and the sampler's input copies). With seven other runs on the
machine it ran at 24 to 29 CPU-seconds a simulated nanosecond, so even the shortened run of 47 reference
cycles (calibration from cycle 12, 28 settling cycles after release, 16 held cycles, no reference step) takes
75 to 90 minutes at tt. That is far past the 30 minutes a corner that the specification allows for the whole
loop, and CI could not hold it next to the other benches. The whole loop therefore runs in `make lock` (and
with the 20 ps step in `make lock_step`), its result is recorded below, and the loop rows stay open until the
specification's two shorter runs are built.

| Bench, one corner | Simulations | CPU time |
|---|---|---|
| Pump (eight seeds) | 9 | 4.5 to 6 minutes |
| Divider (N = 12, 14, 16) | 4 to 6 | 9 to 15 minutes wall on the shared machine |
| Mux and sampler (eight seeds, three decks at once) | 24 | 26 minutes at tt |
| Quadrature (eight seeds) | 11 to 13 | 2.4 to 3.2 minutes |
| Start-up (16 bands, three seeds, three ways, ss) | 144 to 165 | 25 minutes wall with two decks at once |
| Model (fit, nine cold starts) | about 30 | 17.6 to 27.6 minutes, plus 4 to 6 for the jitter estimate at ss |
| Flow (routed logic) | | 3.8 to 4.7 minutes wall |
| Logic (RTL cases) | | 14 seconds |

### A 2.5 ps step is not enough in the whole loop

With a 2.5 ps maximum step the loop stopped with "Timestep too small" at the restart edge r0 (13 ns) or at the
inj_en edge. A relaxed tolerance, a smaller charge tolerance and a resistor on the ring enable did not help, and
a 1 ps step got through. The loop bench therefore runs at 1 ps, which doubles its cost.

### The ring ground had no capacitance

The ring bench stopped with "Timestep too small" or failed its operating point with the trouble node vssr at ss
and ff. vssr joins vss through the 1 ohm ground estimate and had no capacitor, which trap handles badly. Every
local net carries a wire load, and vssr had been missed. With its wire load (`Cw_vssr` in the top, and in the
ring bench) the failing decks ran. The ring bench also starts from a 0.2 ns supply ramp, because the operating
point at ss failed with en low, and drives vctrl through 100 ohm.

The finger nodes inside each stage (vt, the base and band finger nodes) had no wire load either, and the kit's
models carry no junction capacitance, so those nodes had almost none. With their wire loads added, decks at
tt and ff at -40 C and at ff 25 C still stopped at a 2.5 ps step, and ran at 1 ps. The ring bench runs each
deck at 2.5 ps and again at 1 ps where ngspice stops with "timestep too small", and prints how many decks
needed the second run (retries_at_1ps). At those three points 23 to 32 of the 32 decks needed it.
