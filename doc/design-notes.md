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

### Band 0 at 0.15 V had not settled in 5 ns at ss with doubled wires

In the CI run of commit e9edf27 the ring bench stopped at ss, 25 C, with doubled wires: band 0 at 0.15 V runs
at 1.06 GHz there, and its last four periods in the 5 ns deck read 923.4, 940.6, 941.5 and 942.2 ps, 2.0 %
apart, against the bench's 2 %. The same deck run for 10 ns settles at 942.6 to 943.0 ps (run by hand from the
CI's deck). A band still short after the full stop now runs once more for twice as long.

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

### The first fb after the restart was cut by ck_count

fb was ck AND not ck_count AND the window enable, so it ended when s2p rose, about T/4 after s4n. In the
first window after the restart the ring runs a few percent off, and the reference reaches the mux before the
ring's own edge and is injected at once. The injected edge brings s2p, and so ck_count, forward by as much,
which cut fb to 0.20 V with the reference 75 ps early (N = 16, tt). With the reference ahead of the window's
opening (about 100 ps early at N = 16), the injected edge reaches s3 before s4n has finished rising, so the
ring's own edge is swallowed and ck does not rise in that window at all. This is the runt that stopped the
whole loop. fb is now ck AND hold. hold is set by the window enable while ck is low and cleared after one ck
high phase has passed with it, so fb ends on ck's fall. When the edge is swallowed, fb waits for the next s4n
edge, 100 to 300 ps after the opening, which keeps the detector's pairing but marks a later edge. The divider
bench runs the restart with the ring 1 % and 2.5 % slow and prints first_fb_pct (99.9, 100 and 100 % at tt,
ss and ff, nominal devices; row first_fb). A plain latch without the done stage mended the 1 % case but still
gave no fb at 2.5 % slow. The bench then took 17 to 20 minutes a corner, against 8.5 before. Where the band
and vctrl of a corner are known, it now runs a short staircase of at most 20 mV steps over them instead of
the full one, which sets each N within 0.1 % of its target without a retune (10 decks and 10.6 minutes at tt,
one deck at a time, run injdiv_after_tt; a stale entry falls back to the full staircase).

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

### A replica reference buffer for the mux (not on main)

With the top level's dummy buffers added to the mux deck, the fixed reference buffer gave skews of -2.4 and
-7.6 ps on seeds 1 and 4 at tt, about +5 ps at ss, and the bench stopped at ff. The stop was in the bench:
each later search run used offsets a few tenths of a ps apart and alternating in sign, so a fit on that run
alone could not tell the gain from the intercept, and seed 7 fitted -0.59 ps per commanded ps. Only the first,
wide run now fits the gain, and later runs refit the intercept. Two copies of ring_stage on vctrl and the band
code then gave refp and refn the ring's own shape, with a mean skew of -0.6 ps at tt and +0.1 ps at ss, but the
spread stayed, because the ring's mismatch sets the lag of s4p behind s4n (2 to 13 ps between seeds) and the
sampler sees s4n alone. Splitting the replica's devices and giving each replica pair the top level's loads
left the injected edge early (residual -0.3 to -6.5 ps over seven seeds). A third replica stage, so that the
second sees ring-shaped inputs, and a 3-fin load on refn brought row mux_residual to 3.96 ps at tt (eight
seeds), with the finished seeds inside 4.5 ps at ss (six) and ff (seven). ref now comes through a copy of the
divider's fb gate, so it lags refp by about 48 ps as fb lags s4n. The buffer draws about 14 uW at tt. The change
needs new refbuf ports (vctrl and the band code) in the top level, the loop's decks and the jitter estimate's
reference deck, none of which were changed or rerun, so it was kept on a branch of its own (no longer in the repository) and main keeps
the fixed buffer. The mux deck's ring ran at 3.75 to 3.86 GHz rather than 4.0 GHz at the bench's vctrl.

### The pump's rows can't be cut much

The pump's 465 devices are about a third of the whole loop deck, and its worst static error over eight seeds
left the trim range five to nine times that error, where row pump_trim_room asks for three. Two-fin instances
in place of pairs of one-fin instances were tried to cut its CPU time, with every current, code ratio and
trim step kept. Only the two sources and the two replica rows set the up/down match, and with them in two-fin
instances the worst static error at ss rose to 12.0 to 15.2 ps, a trim room of 2.0 to 2.6 (342 and 366
devices, runs pumprows/cp_a_ss and cp_d_ss). With only the bias, code and trim rows in two-fin instances (412
devices) the room stayed at 3.96 to 6.57, but the trim's carry from code 15 to 16 then stepped backwards in 7
of 16 cases over eight seeds at tt (2 of 16 before, worst 0.84 ps against 0.36 ps, run pumprows/carry), and a
bang-bang calibration needs a monotonic trim. The pre-run deck was 16 % faster (64.5 against 76.6 CPU-s at tt,
runs pumprows/prerun2_before_tt and prerun2_after_tt), about 4 % of the whole loop deck. The pump stays as it
was. Moving devices ahead of the sources also hands the sources other draws, and the eight seeds' worst
static error moved by about a third with it, so the trim room of any reordering of the pump must be read
with that in mind.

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

### The loop bench runs the specification's two shorter runs

The whole loop takes over an hour a corner, so the loop bench runs the two shorter runs in its place, and
the whole loop stays in `make lock`. The settling run keeps the transistor reference buffer, detector, pump and
filter and replaces the ring, its mux and the divider with a behavioural oscillator (`bench/behavioural/`). Its
tuning is the ring's own deck in the preset band at the run's corner, and its fb delay and window reach come
from the divider's deck at the same corner, so nothing in it is a hand estimate. It starts with vctrl set where
the fitted ring misses the first edge by 50 ps (late at tt and ff, early at ss), runs the calibration's rule
from cycle 20 with a decision every cycle until bb toggles (31 decisions at most), settles 16 cycles, and holds
16 before the 20 ps step. The loop model, fitted to this corner's pump, filter, detector, ring and divider
decks, runs the same step for row model_agree. The second run is the whole transistor deck (below). Both start
from the pump and filter as a pre-run with the loop open left them, and run side by side.

The first version of this bench (until this landing) calibrated from cycle 24 with a decision every two
cycles and ran ten transistor cycles from the fitted ring's 4 GHz vctrl at trim zero instead.

### What the two shorter runs showed in the first version

The settling runs of the first version (loop bench outside CI, seed 21, schematic) lock at tt, ff and tt with doubled wires, with
0.000, 0.004 and 0.054 ps peak to peak over the held cycles, and the model fitted to the same corner's block
decks follows their response to the 20 ps step within 15.0, 12.9 and 10.3 %. At ss the pump's drift after cp_en
lasts about 40 cycles, the error reaches -525 ps, and the loop is still pulling in when the held cycles begin
(3.6 ps, and 45.5 % against the model). The calibration, from cycle 24, runs during that pull-in at ss and ends
on its 20th decision at -20 at tt, ss and ff without a reversal, so its search is cut short (review case V6).
The ten transistor cycles count 16 output cycles in every reference cycle at every corner, but the same drift
makes vctrl rise in every cycle while fb comes 150 to 330 ps early, so they show no correction of the right
sign yet. The transistor ring at the fitted ring's 4 GHz vctrl runs about 3.7 % fast at tt; the fit's deck
has the top level's loads but not its mismatch draws or its pump and filter on vctrl.

### The behavioural oscillator's first versions

Three faults showed in a small check deck (the oscillator alone with a fixed frequency input) before the
oscillator went into the loop. ngspice pastes a parameter into a B-source expression as text, so
`1e-12/{5*tau}` became `1e-12/5*(2e-13)`; every such divisor is now a parameter of its own. The integrator
that had just run was reset at the falling reference edge before the turn flag had flipped, so the two
integrators started half a cycle late; an integrator is now reset only when the next turn agrees. With a
0.2 ps reset time constant, trap rang and gear stopped with "Timestep too small" on the reference input; the
time constant is now 10 ps, which the two-nanosecond low phase allows. At a 5 ps step the oscillator's fb
lands 0.6 ps early, the same in every cycle, against 0.04 ps at 2 ps. At 5 ps the settling run also stopped
with "Timestep too small" on the reference input at tt and ff after 10 to 15 minutes, even with a 100 fF pad
on it, so it runs at 2 ps (1 ps on a retry), which costs about 16 CPU-seconds a reference cycle.

### The pump drives vctrl up for about 16 cycles after release

In the first settling runs at tt the detector's pulses were right (DN wider while fb came early), yet vctrl
rose by 1.9 mV every reference cycle for 16 cycles after cp_en, as if about 0.47 uA flowed into the filter
whatever the error, and only then turned. The loop pulled in once that had passed, about 30 cycles after
release. The pump's block bench measures it in steady state and never sees its first cycles after enable. The
cause was the bench's start: the pump's bias had settled for only 13 ns after a supply ramp. The settled
start below mends it.

### A settled start stops ngspice at a coarse step

The loop bench must power up with the ring held off and let every bias settle before cp_en, as the logic
does (review case K1). The pump's own settling from power-up is now measured on its bench: 116 ns at tt and
192 ns at ss (`cp.settle_ns`, nominal devices, runs cpsettle_after_tt and _ss), while its bias_n slews at
about 1.6 mV/ns. The logic holds cp_en low for at least 3368 ns after reset (842 reference cycles of windows
in rtl/mist_quad_ctrl.sv), so the pump has 17 times the time it needs. The drift of the first loop cycles is
therefore the bench's start, not the design.

The first attempt pre-ran the whole deck for 50 reference cycles with the ring and the loop idle at a 20 ps
step and handed its nodes to the run with `wrnodev` (branch settled-start). ngspice stopped after a few
steps with every node at NaN ("trouble with node refin") at tt and ss, from power-up and from a state
settled at 1 ps alike. Cutting the deck down showed that the idle ring (floating mux and source nodes) runs to
NaN above about 2 ps, and that the reference buffer with the detector does so from power-up at ss, while the
pump and filter alone run at 20 ps. At 2 ps the idle whole deck costs 5.4 CPU-seconds a nanosecond, so 200 ns
of settling would cost 18 minutes a corner, and at 10 ps the loop side stopped after 17 ns. The next attempt
pre-runs the pump and filter alone at 20 ps. They must then come first in the top level, because ngspice
draws each instance's mismatch in netlist order and only then do the pre-run and the whole deck draw alike.
That reorder gives the loop a new mismatch sample at seed 21, so it lands with a rerun of the loop bench at
every corner. The order rule was checked on a deck of two inverters at seed 21: swapping the two instance
lines swaps their output voltages exactly, and removing the second leaves the first's unchanged.

The second attempt was built on that branch and, after the branch was lost, built again on main the same way.
The pump and filter come first in the top level, then the reference buffer and the detector, and the
settling run's top has the same four first, so the settling run draws their mismatch exactly as the whole
deck does. The pre-run (`bench/loop_prerun_tb.sp` with `bench/behavioural/loop_side.sp`) holds the pump and
filter alone, with the detector's outputs tied at rest, cp_en and preset low and vctrl starting at the fitted
ring's lock point, for 300 ns at 20 ps, and its `wrnodev` file gives the runs their `.ic` lines (88 nodes).
On the branch the pre-run ran 50 reference cycles. At ss it took 48 CPU-seconds and left the replica node at 0.396 V against vctrl 0.400 V with bias_n at
0.330 V, where the power-up deck of the first loop had bias_n at 0.01 V 4 ns in. A free-running whole-deck run
from those nodes (the rest of the deck powering up in it) ran at 4.745 GHz at vctrl 0.40 V, band 4, in 88
CPU-seconds. The run's only .ic lines are the pump's and the filter's nodes. The settling run and the
transistor cycles on the branch start from them, and the cycles' vctrl comes from that free-running run and
the fitted curve's slope. The settling run at ss from the settled pump and filter (branch settled-start,
run settle4_ss outside CI, schematic, seed 21) pulls in smoothly from -44.7 ps with no upward drift and holds
0.055 ps peak to peak over its 16 held cycles, against 3.6 ps from the old start, so row lock at ss is met
there. Its calibration still steps trim down on every one of its 20 decisions to -20, as before. 

On main the pre-run takes 60 CPU-seconds at ss and leaves the replica at 0.396 V against vctrl 0.400 V, as on
the branch, with vctrl 0.24 mV above its start after 300 ns (run me_pre_ss). Each run then starts with the
supply already up, the pump and filter at those nodes and vctrl set apart, and the rest of the deck at zero.
The settling runs pull in smoothly from 58, 42, 56 and 55 ps at tt, ss, ff and tt with doubled wires, with
no upward drift, and hold 0.067, 0.246, 0.003 and 0.203 ps peak to peak over their 16 held cycles (runs
me2_loop_tt, _ss, _ff and _w2, schematic, seed 21), so row lock is met at every corner.

### One run on transistors

The transistor run is the whole deck from the pre-run's nodes, with injection from cycle 1, cp_en from
cycle 2 and the first compared reference edge at cycle 3. A probe of the same deck up to that edge, at the
fitted ring's lock vctrl, gives the edge's phase-detector error, and the fitted curve's Kvco/f moves vctrl from
there so that the run's first error is -15 ps. The run then takes the calibration's rule on its own bb, a
decision every cycle from the first compared edge, until bb toggles or for two decisions (four in the runs below), settles one cycle
and holds 16 at the code reached. It prints the slips over the whole run, the first error, the correction (the
slope of each cycle's vctrl change against its error) and the pump's balance (where that slope's line crosses
zero change), the codes visited, and the injected cycle and the power over the held cycles.

| Figure (runs me2_loop_*, schematic, seed 21) | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| probe error at the fit's lock vctrl (ps) | +7.1 | -110.5 | +4.0 | -48.7 |
| first error of the run (ps) | -21.5 | +1.5 | -13.5 | -11.0 |
| slips | 0 | 0 | 0 | 0 |
| correction (mV of vctrl a ps) | 0.015 | 0.008 | 0.017 | 0.013 |
| pump balance (ps) | -8.3 | -15.2 | -1.7 | -7.2 |
| codes visited | -1 to -4 | -1 to -4 | -1 to -4 | -1 to -4 |
| held cycles, peak to peak (ps) | 5.3 | 1.8 | 0.9 | 3.6 |
| injected cycle (ps) | 18.5 | 21.2 | 8.1 | 17.1 |
| power (mW) | 0.315 | 0.227 | 0.469 | 0.341 |

The correction has the right sign at every corner, and the loop settles towards the pump's balance, which lies
at a negative error because of the pump's static error at trim -4. At ss the fitted Kvco/f under-reads the
transistor ring's, so the run starts at +1.5 ps and not at -15 ps. bb reads "ring early" on every decision, so
the rule steps down four times without a toggle, and the held cycles are still settling at tt and with doubled
wires. The injected-cycle and power figures above come from the committed analysis run again on these runs'
waveforms, because the runs printed the injected cycle with the earlier anchor, which the next section
corrects. Each point took 65 to
66 CPU-minutes and 47 minutes wall with two runs side by side and a load of about 10 on eight cores.

### The injected cycle ends at the first rise after the reference edge

In the transistor run at tt the ck0 period that spans each reference edge is 262 ps, against 249.2 ps for the
other fifteen, and the first ck0 rise after the reference edge comes 173 ps after it (run me_loop_tt). ck0 falls
at the injection, so its first rise after it comes half a period later, and the stretched period is the one
that ends at that rise. The anchor placed half an output period after that rise (review case K4) took the
plain period after it and read 0.84 ps. The anchor now lies half an output period before the first rise after
the reference edge, in the middle of the injected period, whichever ck0 edge the injection forces. The unit
tests build edges with the injected period ending at a rise that comes 0.3 and 0.7 of a period after the
reference edge, and check that both the old anchor and one half a period after the reference edge read a
plain cycle where they should.

### The detector balances 20 ps or more from the injected cycle's null

bb reads "ring early" at every decision of every run at every corner: the settling run's rule steps trim
from 0 to -31 in 31 decisions at tt, ss and ff without a toggle, and toggles at -27 only with doubled wires
(runs me2_loop_*). The settling run's balance at tt lies at -8.2 ps with trim +1 (run me_loop_tt) and at
+13.5 ps with trim -31, about 0.68 ps a code. The transistor run's injected cycle is 17 to 21 ps long at
trim -4 at tt and ss, so the detector's balance lies about 20 to 25 ps from the injected cycle's null, which
the trim (about 21 ps of balance on either side) barely reaches, and bb adds the mux and sampler residual on
top. The plan has both detector inputs lag
the mux by one buffer, but fb also carries the divider's delay after its tap buffer (0.14 to 0.17 of a ring
period, 36 to 42 ps, from the divider's deck at each corner), while ref lags refp by about 7 ps. Delaying ref
into the detector by a replica of that path, so that the balance falls on the injected cycle's null at every
corner and the trim is left to mismatch, is the next repair (with the replica reference buffer of the mux
residual). It is not built yet.

### ref through a copy of fb's path

In the whole deck at tt, ref lagged refp by 26.4 ps through its three inverters while fb lagged s4n by 35.9 ps
through the tap buffer and the fb gate (run pb_old, the loop's probe deck with refp, s4n and t4n saved). ref now
passes a copy of that path in the reference buffer (doc/blocks.md), and the two lags read 35.5 and 34.8 ps
(run pb_new). The settling run's rule now toggles inside the range: at +2 after three decisions at tt with the
first ring fit (run rb_loop/tt), and at -4 and -8 after five and nine decisions at tt and ss with the ring fit
below (runs rb_loop2/tt and rb_loop2/ss), where it walked to -31 without a toggle before. The transistor run's
pump balances at +0.2 to +2.4 ps, against -8 to -15 ps before. The copy also loads refp and refn, which slows
refp from 21.9 to 23.5 ps and refn's fall from 57.6 to 61.8 ps at tt, nearer the ring's own edges, and the mux
and sampler bench's residual moved from 6.44 to 4.43 ps at tt, 7.24 to 8.15 ps at ss and 9.52 to 7.92 ps at
ff (runs rb_mux/tt, ss and ff, eight seeds each). The jitter estimate at ss reads 1.512 ps against 1.511 (run
rb_jit/ss). The buffer grows from 17 to about 47 devices.

The loop bench prints the residual of the two paths, (ref - refp) - (fb - s4n), over the held cycles of both
runs. It reads 2.8 and 9.3 ps in the settling runs at tt and ss and 12.7 and 19.0 ps in the transistor runs,
far from the 0.7 ps of the probe's first compared edge. These held cycles were still pulling in from the
run's start, but with the decisions after the pull-in (section The transistor run starts from two probes and
the settling run's code) the held cycles settle to 0.79 ps peak to peak at tt and the residual still reads
12.6 ps, so the pull-in is not its cause. Why it differs from the first edge is not found yet.

### The lock point's own plateaus in the ring fit

The transistor run's probe is corrected to the start error through the fitted curve's Kvco/f. The fit's
plateaus sit at 0.15, 0.25, vdd/2, 0.65 vdd and 0.55 V, and the lock point falls between vdd/2 and 0.65 vdd,
where their spline read 12.9 GHz/V at tt against about 19 from the whole deck. A second ring deck now adds a
plateau 20 mV either side of the fitted lock point, which reads 17.4 GHz/V there (run rb_ringfit/tt). The
settling run's oscillator takes the same curve, so its gain at lock is the ring's.

### The transistor run starts from two probes and the settling run's code

The whole deck's gain still differs from the ring deck's: with one probe the runs started at -30.1 and
-32.1 ps at tt and ss against the -15 ps aimed at (runs rb_loop2/tt and ss, probe errors +98.6 and +72.5 ps).
A second probe at the corrected vctrl now gives the measured slope, and the run starts where the line through
both probes puts -15 ps. The probes run at 2.5 ps with the OSDI limiter (section The kit's BSIM-CMG has no Newton limiting), about
3 CPU-minutes each.

The run's trim starts at the code where the settling run's calibration ended. That run holds the same
reference buffer, detector and pump, which come first in both netlists and so draw the same mismatch. It
writes its code as soon as the rule ends, and the transistor run waits for it after its probes. With its two
decisions from the cycle after the first compared edge, they came while the run was still pulling in from
its start, so bb read "ring early" on both and stepped the trim down twice (-4 to -6 at tt, -8 to -10 at ss).
The held cycles were still settling too (11.7 and 20.2 ps peak to peak), so the injected cycle (20.1 and
17.3 ps) was read during the pull-in. The pull-in's time constant is about four reference cycles, so the
decisions now begin eleven cycles after the first compared edge, and the run is 44 ns longer, which the
limiter's faster step pays for.

With the pull-in before the decisions (runs exp/loop_tt, probes one after the other, and exp/loop_ss, probes
side by side as below; schematic, seed 21):

| Figure | tt | ss |
|---|---|---|
| probes (ps at V) | +98.1 at 0.3527, -29.8 at the corrected vctrl | +73.0 at 0.3470, -6.0 at 0.3499 |
| start vctrl (V), first error of the run (ps) | 0.3584, -16.3 | 0.3502, -13.3 |
| trim: settling run's code, decisions, code held | -4, up at cycles 14 and 15, -2 | -8, up at cycles 14 and 15, -6 |
| slips | 0 | 0 |
| correction (mV a ps), pump balance (ps) | 0.0176, -0.85 | 0.0099, -3.1 |
| held cycles, peak to peak (ps) | 0.79 | 2.25 |
| injected cycle (ps) | 17.85 | 17.13 |
| path residual over the held cycles (ps) | 12.56 | 18.68 |
| power (mW) | 0.318 | 0.230 |
| bench, CPU-minutes and minutes wall | 69, 45 | 70, 44 |

The held cycles have now settled (0.79 ps at tt, inside the lock row's 1 ps), and the injected cycle still
reads 17 to 18 ps. Both decisions read "ring late" and step the trim up by two from the settling run's code,
and the rule ends by its count without a toggle, so the held code is not yet the one where bb toggles. The
path residual stays at 12.6 and 18.7 ps with the loop settled, so the reason given for it in section ref
through a copy of fb's path (a loop still pulling in) does not hold; why it differs from the probe's first
edge is still not found (review case P3).

The probes then ran side by side, one at the fit's lock vctrl and one where the fitted curve puts the first
compared edge 60 ps early, with the run started where the line through their errors puts -15 ps. In the CI
run of commit af87a23 that started the tt run at -9.0 ps, outside the 10 to 20 ps that the run asks for: the
second probe read +24.1 ps at 0.3561 V, and the line, extrapolated 39 ps beyond it, missed by 6 ps (at ss and
ff, where the second probe fell near -15 ps, the runs started at -13.3 and -15.1 ps). The whole deck's error
against vctrl is far from a line there: its slope is -21.8 ps/mV between the first two probes and -14.5
ps/mV between 0.3579 and 0.3584 V (runs exp/loop_tt and the CI's loop/tt). Nor is it an affine map of the
ring deck's fitted curve, which missed by 2 and 5 ps at those two points. The probes are now three, side
by side, where the fitted curve puts the edge 0, 60 and 120 ps early, and the run starts where the parabola
through their errors puts -15 ps. Through the tt points at 0.3527, 0.3561 and 0.3584 V the parabola gives
-8.2 ps at 0.3579 V, where the deck gave -9.0, and puts -15 ps at 0.3583 V. With the three probes the tt
run read +98.1, +24.1 and -39.2 ps at 0.3527, 0.3561 and 0.3597 V and started at 0.3582 V, with its first
error at -14.2 ps (run exp/p3_tt). The start is taken only within
the probes' span widened by half of it on either side, so a whole deck 45 ps faster to 150 ps slower than the
ring's deck at the fit still starts near the probes, and a run whose probes do not fall with vctrl fails.

### The transistor run's code from a short calibration deck

In the CI run of commit af87a23 the transistor runs waited 15 to 26 minutes for the settling run's code
(the divider's deck, then the settling run to its calibration's end, under a load of 13 to 22 on eight
cores), and then ran 55 to 65 minutes. The loop bench's points took 78 to 90 minutes each there. The code
now comes from a short deck of the settling run's circuit, started from the pre-run at the fit's lock
vctrl, which runs the same rule from its first compared edge, a decision every cycle, until bb toggles and
stops there. It runs beside the probes, and the divider's deck, which the pre-run does not need, runs beside
the pre-run. The settling run itself is unchanged and still prints its own code.

| Corner (schematic, seed 21) | short deck: steps, code | settling run: steps, code |
|---|---|---|
| tt | 6 down from cycle 3, toggled at -6 | 4 down from cycle 20, toggled at -4 |
| ff | 11 down from cycle 3, toggled at -11 | 11 down from cycle 20, toggled at -11 |

(runs exp/sc_tt and sc_ff, and the CI's loop/ff.) At tt the short deck walks two codes further, because it
starts its decisions two cycles after the pump is enabled, while the loop is still moving to the pump's
balance. Both are the rule's walk at one decision a cycle, which lags the loop: the transistor run at tt read
"ring late" at -4 and -3 and stepped up to -2. The transistor run now starts at the short deck's code.

With the short deck and three probes the loop bench at tt (run exp/p3_tt, 43.6 minutes wall with one to
three other loop benches on the machine) started the transistor run at -14.2 ps with trim -6; its two
decisions read "ring late" again and stepped to -4, its held cycles read 1.29 ps peak to peak, the injected
cycle 19.6 ps (18.0 at -2 in the CI run of af87a23), the path residual 12.5 ps and the power 0.319 mW, with
no slip. Every figure of the settling run is unchanged. In every run so far the transistor run's own bb
wants a higher code than either calibration deck reaches, and with doubled wires, held at +7, its injected
cycle reads 5.5 ps. The run's two decisions are fewer than the plan's rule (until bb toggles) asks for.

The same bench at tt with up to eight decisions (run exp/d8_tt, a copy of the tree with
TRANSISTOR_DECISIONS = 8, not committed) stepped the transistor run's trim from -6 to +2, "ring late" on all
eight, without a toggle. So the whole deck's own bb balances more than eight codes (over 5 ps of pump
balance) above the code that either deck with the behavioural oscillator and divider reaches. The path
residual points the same way: 12.5 ps over the transistor run's held cycles against 2.8 ps in the settling
run at tt, so the behavioural divider and oscillator do not reproduce the delays between the ring node, fb,
refp and ref that set the detector's balance on transistors (review case P3). A code predicted by those decks
can't stand for the transistor run's own, and the run's rule would need ten or more decisions, a cycle each,
to reach its toggle. Held at +2 the run reads an injected cycle of 15.6 ps (19.6 at -4, 18.0 at -2), 1.47 ps
peak to peak over the held cycles and a path residual of 12.8 ps; the bench took 82 CPU-minutes and 45 minutes
wall. The injected cycle falls by about 0.7 ps a code, so the code alone does not bring it to 5 ps at tt.

### Two transistor runs at the short deck's codes (review cases B7 and B8)

Review case B7 asks for two whole-deck runs side by side, each started within 3 ps of lock and held 16
cycles at one of the two codes between which a calibration rule tracks, in place of the transistor run's
walk. They were built as the probes and the short calibration deck's two toggle codes, and run at tt and ss
outside CI (runs b7/loop_tt and loop_ss: schematic, seed 21, three cores for each corner, the two runs held
from the second cycle after the first compared edge; the bench of that run, whose figures are below).

| Corner | codes (short deck toggled between) | first compared error | bb early in the 16 held cycles | held mean | inj | power |
|---|---|---|---|---|---|---|
| tt | -6 and -5 | +0.84 and +0.78 ps | 0 and 0 % | +1.12 and +0.85 ps | 20.13 and 19.63 ps | 0.319 mW |
| ss | -9 and -8 | -0.87 and -0.88 ps | 0 and 0 % | +0.78 and +0.16 ps | 18.99 and 17.59 ps | 0.230 mW |

Both runs read "ring late" on every held cycle at both corners, so they do not bracket the transistors' own
null, which lies about 20 codes higher for the reason of case B1 (refp loaded by stage 1 only in the window;
the path residual read 12.6 ps in both runs at tt and 18.6 ps at ss). The review's rule of up to two more codes can't reach it.

The probes put the first compared error within 0.9 ps of the reference at both corners, but the release of
the preset and the pump's enable move the second compared error to -6.9 ps at tt and -5.8 ps at ss in every
run, and the loop then takes about seven cycles to come back (ten at ss): the held cycles from the second
cycle on read 5.2 to 6.5 ps peak to peak, most of it that recovery. A start within 3 ps of lock therefore
does not shorten the run; the runs now settle seven cycles (TRANSISTOR_LEAD) before their 16 held cycles,
the same length as the earlier pull-in.

CPU seconds of each deck (alone on its core, bench/spice.py's records):

| Deck | tt | ss |
|---|---|---|
| ring fit, two decks | 55 | 58 |
| pre-run, divider | 103, 136 | 105, 144 |
| short calibration deck | 197 | 265 |
| three probes | 275, 268, 247 | 244, 248, 251 |
| run a (84 ns held, then 21 ns of the 15 ps step) | 2036 | 1897 |
| run b (84 ns) | 1586 | 1513 |
| settling run | 1416 | 1510 |
| pump, filter and PFD decks of the model's fit | 9, 19, 351 | 13, 19, 375 |
| the point | 6698 (112 minutes), 44.6 minutes wall | 6633, 43.6 minutes wall |

The whole deck runs at 18 to 19 CPU-seconds a simulated nanosecond, so the second run costs about 26
CPU-minutes a point, which CI can't hold (section CPU time). CI runs one: run a, at the code where the short
deck's rule toggled, seven cycles of lead, 16 held and the 15 ps step for five cycles. `make loop_pair`
runs the pair outside CI.

The bench prints three betas (case B8), each from three compared errors after a step,
1 - (e3 - e2)/(e2 - e1), starting at the second cycle after it, because the first carries the step before
the injection's reset takes most of it out. From the runs above: the settling run 0.194 at tt and -0.03 at
ss, the model 0.371 and 0.192. The settling run's errors at ss fall by 0.46 and 0.48 ps in two cycles, nearly
a line, so a three-point beta there is at the mercy of 0.05 ps of noise. Run a's step read -14.6, +8.4,
+2.6, +3.0 and +2.3 ps at tt (held mean off) on held cycles that had not settled, which gives no usable beta;
CI's run with its lead gives the figure.

With doubled wires the short deck's rule toggles at -6, as at tt, while the settling run's toggles at +5
(run final/loop_w2, outside CI, the bench of this commit with five cycles of lead: 75.8 CPU-minutes for the
point, 26.5 of them the transistor run's 96 ns, injected cycle 20.9 ps at -6 with bb ring late on all 16 held
cycles, power 0.345 mW, no slip, the settling run's lock 0.239 ps and first error 40.9 ps, the settling run's
beta 0.130 against the model's 0.302). The short deck decides every cycle from its first compared edge, so it
walks down through the recovery from the preset's release before bb can show the balance. Its code then
stands for that recovery more than for the loop's balance, and the transistor run is held eleven codes
below the +7 that gave an injected cycle of 5.5 ps in the CI run of commit af87a23. The short deck should
start its decisions once the recovery is over and decide on settled spans (review cases B6 and R2); neither
is built.

### The whole deck's time step

A probe deck (16 ns of the whole deck at tt, alone on a core, run speed/) took 261 CPU-seconds at the
2.5 ps step with the limiter, 256 with KLU, 379 at 5 ps (the limiter clamped 68121 evaluations against 5271),
and more than 420 at 2 and 1.5 ps and with `.option bypass=1` (stopped there). The step stays at 2.5 ps.

### The model's step response with trim at -31

Row model_agree read 15.0, 45.5 and 12.9 % at tt, ss and ff with the old start, and reads 23.7, 23.8, 20.7 and
17.8 % at tt, ss, ff and with doubled wires now (runs me2_loop_*). At ss the settled start removed the pull-in
that spoilt the baseline, but at tt and ff the settling run now holds at trim -31, where the 20 ps step moves
the detector's error by only 5 to 11 ps in the first cycle and the injection takes up most of it. The model
runs the same trim and misses that response by a fifth. Where the model's pump trim or the injection's clamp
departs from the transistors at the end of the trim range is not found yet.

### The live mux loads refp only in the window (a copy of stage 1)

Only stage 1 has a live mux, so while sel is high refp drives stage 1's delay gates and s4n drives only off
pass gates, and while sel is low it is the other way round. In the transistor run at tt, ref lagged refp by
35.6 ps in the cycles before inj_en and by 48.4 to 51.1 ps once the window toggled, while fb lagged s4n by
about 36 ps throughout. That 12.5 ps (18.6 ps at ss) is the whole path residual, and it sets most of the
injected-cycle error. The behavioural ring of the settling run loads refp with 0.6 fF alone, so its
calibration code sits far from the transistors' own.

A copy of stage 1 (X1c) with its mux inputs swapped was built. It takes refp and refn while sel is low and
s4n and s4p while sel is high, so each pair drives one stage input through an on pass gate in both states.
The copy is a plain ring_stage on the same vctrl, band fingers and enable, so it follows the stage's speed
over the corners, and its outputs carry only their wire load, because the input edges are over before the
outputs move (a delay inverter pair on each output moved the window's s4n period by 0.008 ps at ff). Placed
last in the ring, it leaves stages 1 to 4 their mismatch draws, and the ring grows from 112 to 140
transistors. The settling run's top then loads refp and refn with the same copy and the other mux's off
pass gates.

`make mux_load` runs the ring with the top level's loads, refin through the reference buffer and sel from a
kit buffer, and opens a window of T/4 either side once every 12 periods. It compares the s4n period that ends
in the window, and refp's delay from refin, with sel toggling against sel held low (schematic, nominal
devices; runs ringload/mux_tt_ring_head_final, mux_ss_head3 and mux_ff_head2 for the ring on main,
ringload/mux_tt_ring_final, mux_load_ss and mux_load_ff for the copy, lead/mux_load2_ss and mux_load2_ff for
the copy with its selects through inverters):

| Shift with the window against sel held low (ps) | tt, main | tt, copy | ss, main | ss, copy | ss, copy and inverters | ff, main | ff, copy | ff, copy and inverters |
|---|---|---|---|---|---|---|---|---|
| s4n period that ends in the window | -4.79 | +0.53 | -3.88 | +0.06 | +0.10 | -4.85 | +0.95 | +0.84 |
| refp delay from refin | +4.61 | +0.04 | +4.56 | +0.04 | -0.07 | +4.65 | 0.00 | -0.05 |

With the copy, refp rises in about 15 ps (20 to 80 %) in both states at tt, where it rises in 5.4 ps with sel
low and 14.7 ps with sel high on main. The s4n period still misses the bench's 0.5 ps at tt and ff. When the
window opens, s4n is still on its starved fall (150 to 170 mV at ff), and the copy's delay gates, held at
refp's low level until then, share their charge with s4n and pull it down by about 36 mV. s4n then recovers
through the starved pull-down and rises late. The free-running ring barely moves with the copy: band 0 at tt
runs 1.594 to 5.290 GHz against 1.599 to 5.304 GHz, and Kvco falls by 0.3 % (runs ringload/ring_tt_before and
ring_tt_after).

The copy broke the divider's row window_margin, which is met on main. The divider's one-fin sel driver then
carries 16 fins of pass gates, the window's close at the ring node moves later, and the early reach, which
the close limits, falls short of T/5: margin -13.83 ps at ss and -3.07 ps at ff (N = 16, runs
lead/divider_ss and divider_ff) against +1.1 and +4.68 ps on main. Selects for the copy through one one-fin
inverter each, so that sel and seln keep a quarter more load instead of twice theirs, only brought the margin
to -11.34 ps at ss, -4.84 ps at tt and -1.08 ps at ff (runs lead/divider2_ss, divider2_tt and divider2_ff). So
the sel load is not the whole cause. With the copy, s4n stays loaded in the window and the replaced edge
moves with it, and the window's close is placed from the divider's own edges rather than from that edge. The
copy stayed off main until the divider's window was placed for it, and is now on main with the close below
(ip/ring.sp, X1c, the last instance of the ring).

#### The window's close placed for the stage 1 copy

With the copy of stage 1 in the ring, s4p keeps its stage load in the window. The divider bench's refn copies
s4p, so stage 1's falling input, s1n, pair_b and the close come about 10 ps later after the s4n rise than on
main, and the 16 fins of pass gates on sel add about 4 ps to its fall. We now close the window through two
20 nm fins in place of one 80 nm fin, with the series pull-up on force as wide, and leave sel and seln as they
were. A 2-fin sel with a 4-fin seln closed it early enough too, but put sel and seln 3.5 to 4.8 ps apart,
where this keeps them within 1 ps. Single decks at ss, N = 16, band 0, vctrl 0.3757 V (runs stagecopy/probe_*_ss):

| Closing pull-up, sel and seln drivers | Opening (ps) | Closing (ps) | Margin (ps) |
|---|---|---|---|
| main ring, 1 fin at 80 nm | 57.80 | 73.82 | +1.18 |
| copy, 1 fin at 80 nm / 40 nm / 20 nm | 59.42 / 60.16 / 60.53 | 88.83 / 79.25 / 74.71 | -13.83 / -4.25 / +0.29 |
| copy, 1 fin at 40 nm / 20 nm, 2-fin sel, 4-fin seln | 64.05 / 64.43 | 76.76 / 72.17 | -1.76 / +2.83 |
| copy, 2 fins at 20 nm, 2-fin sel, 4-fin seln | 63.20 | 62.88 | +12.12 |
| copy, 2 fins at 20 nm (kept) | 59.30 | 65.57 | +9.30 |

The divider bench's worst margin over N is now 10.13, 9.30 and 10.35 ps at tt, ss and ff (runs
stagecopy/divider_h_tt, divider_h_ss and divider_h_ff, schematic, nominal devices) against 7.7, 1.1 and 4.7 ps
on main. The opening side sets it at N = 16, and first_fb reads 102.8 to 103.1 %.

The settling run's behavioural top now loads refp and refn with one ring stage held on its own inputs, in
place of 0.6 fF each, since stage 1 and its copy give each of them one stage input on and one off in either
state. It is placed last, so the other blocks keep their draws. It does not reproduce the charge that refp
shares with the copy's gates when the window opens, because its select is static.

With the copy the loop bench at tt gives (schematic, seed 21, run lead/loop_tt in a copy of the repository,
outside CI):

| Loop bench at tt | ring of main (run b7/loop_tt) | with the copy (run lead/loop_tt) |
|---|---|---|
| short calibration deck's toggle code | -6 | -6 |
| settling run's toggle code | -4 | +3 |
| settling run, ref - refp and fb - s4n (ps) | 39.69 and 36.89 | 50.79 and 45.80 |
| transistor run, ref - refp and fb - s4n (ps) | 48.46 and 35.95 | 49.51 and 44.11 |
| transistor run's path residual (ps) | 12.6 | 5.38 |
| injected cycle, worst of 16 held (ps) | 20.13 | 6.86 |
| bb over the held cycles | ring late on all 16 | ring late on all 16 |
| slips, power (mW) | 0, 0.319 | 0, 0.321 |
| settling run's and model's beta | 0.194, 0.371 | 0.238, 0.373 |
| model_err_pct | 37.3 (CI of af87a23) | 69.1 |

The two paths' lags now differ by 5.4 ps in the transistor run and 5.0 ps in the settling run, against
the 2 ps that review case B1 asks for, and bb still reads ring late at the held code, so the transistors' own
null lies above -6. `make mux_load` gives an s4n shift of +0.06 ps at ss and +0.95 ps at ff and a refp shift of
+0.04 and 0.00 ps (runs stagecopy/mux_load_ss and mux_load_ff), so the bench still fails at ff on the charge
sharing described above. Band 0 at tt spans 1.594 to 5.290 GHz against 1.599 to 5.304 (run stagecopy/ring_tt).

With doubled wires at tt the short deck again toggles at -6, and the transistor run held there reads an
injected cycle of 8.09 ps (20.9 without the copy, run final/loop_w2), path residual 9.36 ps (ref - refp
57.89 ps, fb - s4n 48.55 ps), no slip, 0.347 mW, and the settling run toggles at +6 (run lead/loop_w2, outside
CI). The quadrature bench moves too, because the output buffers after the ring take other mismatch draws and
s4n and s4p carry the copy's off gates: the phase error is 7.11, 6.78 and 5.84 degrees at tt, ss and ff and
the duty error 1.37, 1.28 and 1.49 % (8.86 degrees and 2.008 % at worst before), and with doubled wires 6.14,
6.08 and 5.82 degrees and 1.27, 1.14 and 1.42 % (runs lead/quad_tt, quad_ss, quad_ff and quad_w2_*, outside
CI). Row duty is then met at every corner. We have not separated the share of the copy's load from the share of
the new draws.

The transistor run at tt with the copy was run again at codes -3 and 0 from the same start (runs
lead/codes_tt/c-3 and c+0, outside CI, the run_a deck of run lead/loop_tt with only the code changed):

| Code | bb early over 16 held cycles | held mean (ps) | injected cycle (ps) | path residual (ps) | power (mW) |
|---|---|---|---|---|---|
| -6 (CI's held code) | 0 % | +1.98 | 6.86 | 5.38 | 0.320 |
| -3 | 0 % | +0.16 | 5.20 | 5.55 | 0.320 |
| 0 | 0 % | -2.22 | 2.88 | 5.61 | 0.319 |

The injected cycle falls by about 0.66 ps a code and meets the 5 ps of row inj from about -2 up, but bb still
reads ring late at code 0, so the code that the transistors' own bb would settle on lies above 0, and a rule on
bb alone does not yet land where inj is met. No slip in either run.

The mux and sampler bench carries the same ring, so row mux_residual moved with the copy: 4.72, 10.54 and
5.51 ps at tt, ss and ff, with a refp-to-s4n skew of 4.1, 10.7 and 6.9 ps (CI run of commit 7ad36fc),
against 4.43, 8.15 and 7.92 ps without it. Why the copy raises it at ss and lowers it at ff is not found yet.
In the same CI the loop bench gave an injected cycle of 6.86, 7.96 and 8.63 ps at tt, ss and ff and 8.09 ps
with doubled wires, with ref - refp against fb - s4n of 49.5 and 44.1, 59.1 and 46.5, and 43.7 and 44.8 ps
at tt, ss and ff, no slip, and lock within 0.16 ps everywhere.

### The trim bits through kit buffers, and the two path lags

The loop deck's calibration used to set the pump's trim bits with `alter` on ideal DC sources, so the trim
switches saw a zero-time step at each control stop. Each bit now comes from a tanh edge (8 ps, as for the
sequenced codes) through the kit's BUFx2. The control section moves a bit by setting the source's old and
new levels and the edge's time, 100 ps after its stop, so the source's output stays smooth and adds no
breakpoint. An altered DC level through an RC was not used, because the RC's current would step at the
stop, wherever the ring is in its transition. Runs that start with the supply up start the buffers from
`.ic` lines at their levels. The buffers' inner nodes still start at zero, so at the first time point a pin
moves by up to 0.33 V for 2 to 12 ps, never across vdd/2 and 9.5 ns before cp_en (runs loopdeck/check/probe
and loopdeck/check/short_cal). The short calibration deck visits the same codes with the old and the new
drive, and its seven compared errors agree within 7 fs (run loopdeck/check/short_cal_old). In the whole deck
the truncation test puts steps down to 0.25 ps on the buffer's own edge, and the transistor run's trim steps
did not make it fall back to 1 ps.

The loop bench now prints ref's lag behind refp and fb's lag behind s4n over the held cycles, each as a mean
with its least and greatest, beside the path residual (schematic, tt, seed 21, run loopdeck/loop_tt, the
new trim drive on the ring of main):

| Lag over the 16 held cycles, injection on (ps) | mean | least | greatest |
|---|---|---|---|
| settling run, ref - refp | 39.69 | 39.69 | 39.69 |
| settling run, fb - s4n | 36.89 | 36.89 | 36.89 |
| transistor run, ref - refp | 48.46 | 48.35 | 48.58 |
| transistor run, fb - s4n | 35.95 | 35.83 | 36.07 |

Every other figure of that run is as before at tt: the short deck toggled at -6, the settling run at -4, the
transistor run stepped from -6 to -4 and held 1.13 ps peak to peak, injected cycle 19.35 ps, power 0.319 mW,
no slip. The bench took 85.7 CPU-minutes and 45 minutes wall, of which the transistor run took 37.4 and the
settling run 22.1.

### Why ref and fb lagged differently: the tap buffer's input latch

The path lag bench (bench/path_lag.py) takes the ring deck of `make mux_load` with the top level's loads, adds
the detector, the divider's ref flops with inj_en high and the divider's fb path on t4n, and times every node
of both paths at vdd/2 in the window after a settled injection (schematic, nominal devices, runs
path/set_ss, set_tt and set_ff):

| Window, outbuf as tap (ps) | ss | tt | ff |
|---|---|---|---|
| ref - refp | 55.52 | 47.18 | 42.06 |
| fb - s4n | 45.58 | 44.61 | 45.80 |
| path residual | +9.94 | +2.57 | -3.75 |
| refn crossing after refp | 12.96 | 12.38 | 12.82 |
| s4p crossing after s4n | 2.07 | 9.69 | 26.47 |
| input pair and latch flip, copy (refp to a) | 31.16 | 26.35 | 23.64 |
| input pair and latch flip, xb4 (s4n to a) | 24.07 | 26.35 | 29.63 |
| last inverter, ref against fb | 8.19 / 5.77 | 6.97 / 4.66 | 6.14 / 3.90 |

With sel held low the residual reads +12.57, +6.06 and +1.03 ps, close to the loop bench's +12.5, +5.4 and
-1.1 ps. The deck's window is driven from kit buffers rather than the divider, which may be why the window
reads 2.3 to 4.8 ps lower there.

Two things make up the residual. The main one is the tap buffer's input latch. It is as strong as the input
pair, so after the rising input pulls b down, node a can't rise until the other input has fallen. In the ring
that input is s4p, whose starved fall crosses 2 ps after s4n at ss and 26 ps after it at ff, while refn
crosses a fixed 13 ps after refp. The copy's flip is therefore 7.1 ps slower than xb4's at ss, equal at tt, and
6.0 ps faster at ff. A refn driver of 2 fins at 20 nm, which crosses 2 ps before refp, cut ref - refp by 14.1 ps
at ss (run path/var_ss/refnfast_window), whereas a refp driver of twice the size moved it by 1.1 ps (run
path/var_ss/refpfast_window). The second part is the load on ref. It also clocks the divider's restart flops
(four rvt fins of each type) and the detector's enable flop, so the fb driver's copy is 2.2 to 2.4 ps slower
than fb's own driver. Leaving the flops out of the deck took 1.7 ps off ref - refp at ss (run path/var_ss/noflops_window).

A separate refn for the copy with a fixed inverter can't follow s4p over the corners. With a 160 nm pull-down
the residual, with the fb load below, was -0.6 ps at ss and -7.0 ps at tt (runs path/tap_ss and tap_tt), so
this was not kept. A refn that tracks the starved fall would need vctrl and the band code in the reference
buffer.

We removed the dependence instead. The divider's tap xb4 and its copy in the reference buffer are now a
`tapbuf` (ip/tapbuf.sp, a cell of its own), which keeps outbuf's input pair, so s4p and s4n carry the same gates as before, but
has no input latch. Its outn follows inn through four inverters, and inp is only loaded. fb also carries
copies of ref's other gates (ip/divider.sp), so the two drivers see the same load. In the same deck the two
lags then read (schematic, nominal devices):

| Window, tapbuf and fb load (ps) | ss | tt | ff |
|---|---|---|---|
| ref - refp | 35.51 | 29.43 | 25.26 |
| fb - s4n | 34.66 | 29.65 | 26.05 |
| path residual | +0.86 | -0.22 | -0.79 |
| path residual, sel held low | +0.88 | -0.10 | -0.60 |

(runs path/fix_ss, fix_tt and fix_ff). With doubled wires at tt they read 36.24 and 36.06 ps in the
window, a residual of +0.18 ps (+0.27 ps with sel held low, run path/fix_tt_w2). Both lags fall by about
15 ps, because the tap no longer waits for a latch flip. refin to refp moves by under 0.1 ps, and refp's 20 to 80 % rise by under 1 ps, so the mux sees the same
edge.

The divider times fb from ck's rise. ck's fall ends the fb pulse and steps the hold and done latches, and it
now follows s4n's starved fall rather than s4p's rise.

The divider bench at ss gives a window margin of 9.16 ps over T/5 at N = 16 (12.61 and 13.32 ps at N = 12
and 14), against 9.30 ps before, and first_fb of 102.2 % (run path/divider_ss, schematic, nominal devices).
t4n now lags s4n by 21.4 ps there. The ring mux load bench at ss moves the s4n period by +0.061 ps and
refp's delay by +0.037 ps with the window (run path/mux_load_ss), as before. At ff it moves the s4n period by
+0.948 ps and refp's delay by -0.004 ps (run path/mux_load_ff), so the bench still fails there on the charge
sharing of the stage 1 copy, as before the change. The reference buffer's deck reads (schematic, runs
path/refbuf_tt, refbuf_ss and refbuf_ff):

| Reference buffer bench with the tapbuf | tt | ss | ff |
|---|---|---|---|
| ref lag behind refp, rising (ps) | 27.33 | 33.19 | 23.38 |
| refin to refp delay (ps) | 21.77 | 25.75 | 19.34 |
| supply current (uA) | 2.27 | 1.90 | 3.17 |

The loop bench would have to confirm the residual over the held cycles at every corner and with doubled
wires, the settling run's toggle code and the injected cycle (row inj). The quadrature, mux and jitter benches carry xb4
too and were not rerun.

### The transistor run at the settling run's code, and the ring node's rise

The short calibration deck decided every cycle from its first compared edge, so its code stood for the
pump's recovery from the preset's release more than for the loop's balance (section Two transistor runs at
the short deck's codes). It is gone. The settling run's deck now writes its code, the last step's sign and
whether its rule toggled to a file as soon as the rule ends, and goes on to its held cycles and step. The
loop bench reads that file while the run goes on and starts the transistor run at that code, beside the
settling run's tail. The settling run's decks are urgent in the queue for cores, since the transistor run
now waits for them. The bench checks at the end that the settling run ended at the code it handed over.

With this alone (runs hand_tt, hand_ss, hand_ff and hand_w2, schematic, seed 21, the four points side by
side with model bench runs on the machine), the settling run's rule toggled at +3, -8, -10 and +6, and:

| Transistor run at the settling run's code | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| code | +3 | -8 | -10 | +6 |
| bb early over the 16 held cycles | 25 % | 0 % | 0 % | 100 % |
| held mean (ps) | -4.57 | +1.19 | +4.98 | -10.19 |
| injected cycle (ps) | 2.80 | 6.63 | 8.63 | 7.32 |
| path residual (ps) | 5.63 | 12.53 | -1.09 | 9.70 |
| power (mW) | 0.320 | 0.231 | 0.479 | 0.347 |
| settling run's lock, peak to peak (ps) | 0.0004 | 0.079 | 0.009 | 0.162 |
| CPU-minutes of the point, wall minutes | 61.4, 40.2 | 62.4, 37.5 | 68.7, 46.4 | 63.6, 38.5 |

At tt the transistors' own bb read ring early in 4 of 16 held cycles, so their null lies just above +3, and
the injected cycle meets row inj there. With doubled wires they read early in every cycle at +6, where the
short deck's -6 had read late in every cycle, so their null lies between the two. At ss and ff they still read
late at the settling run's code.

The behavioural ring node rose in 3.5 ps (a tanh of 0.01 cycles), where s4n at the mux rises in 19 to 25 ps
from 20 to 80 % and falls in 59 to 92 ps (the loop bench's ring deck near the lock point at a 1 ps step,
runs edge/tt, ss and ff: rise 25, 20 and 30 ps at tt, ss and ff). The bb sampler's input inverter trips
later on a slow edge, so the settling run's bb read the ring early against the transistors'. The ring node
of the behavioural oscillator now rises with the ring's own 20 to 80 % time, which the loop bench reads from
its ring deck around the lock point (s4n is saved there) and prints as ring_node_rise_ps. With it (runs
rise_tt, rise_ss, rise_ff and rise_w2, the same conditions):

| Transistor run at the settling run's code, ring node with the ring's rise | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| ring node rise, 20 to 80 % (ps) | 23.9 | 19.2 | 26.0 | 22.5 |
| code | +9 | -4 | -4 | +11 |
| bb early over the 16 held cycles | 100 % | 0 % | 12 % | 100 % |
| injected cycle (ps) | 8.01 | 4.07 | 4.11 | 14.12 |
| settling run's lock, peak to peak (ps) | 0.006 | 0.324 | 0.007 | 0.073 |
| CPU-minutes of the point | 63.4 | 59.4 | 70.0 | 63.5 |

Every code moved up by 4 to 6. At ff the transistors now read early in 2 of 16 cycles, near their null, and
at ss late in every cycle, so the null lies above -4 there. At tt and with doubled wires the rule, which
walked up, now passes the transistors' null by several codes. A decision every cycle lags the loop, whose
error takes about 1/beta cycles to follow a code, so the first toggle lies past the null in the direction of
the walk (review case B6): the walks up at tt and with doubled wires end 4 to 6 codes above the null that the
transistor runs bracket, and the walks down at ss and ff end at or below it. Decisions on settled spans of
3/beta cycles, as the logic makes, would put the settling run's code at its null, but they cost about 12
cycles a step, and the settling run steps 4 to 11 times before it toggles, so the transistor run would start
30 to 60 minutes later. That waits for the CPU of case B3.

With the tapbuf of the section above as well (runs tap_tt, tap_ss, tap_ff and tap_w2, the ring decks still with
an outbuf on s4, the same conditions), both lags fall by about 15 ps and the rule walks down at every corner:

| Transistor run at the settling run's code, with the tapbuf | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| code | -10 | -16 | -10 | -8 |
| bb early over the 16 held cycles | 0 % | 0 % | 0 % | 0 % |
| held mean (ps) | +3.91 | +3.94 | +4.66 | +3.70 |
| ref - refp, fb - s4n (ps) | 30.15, 29.73 | 36.44, 34.94 | 25.85, 25.97 | 37.04, 35.85 |
| path residual (ps) | 0.40 | 1.59 | -0.14 | 1.19 |
| injected cycle (ps) | 2.06 | 9.16 | 7.99 | 5.39 |
| power (mW) | 0.305 | 0.220 | 0.453 | 0.330 |
| settling run's lock, peak to peak (ps) | 0.002 | 0.064 | 0.001 | 0.010 |

The two lags now agree within 2 ps in the loop at every corner and with doubled wires, as review case B1
asks. With the residual gone, the detector's balance puts s4n close to refp at the mux, and what moves bb's
null is the sampler's own offset against the two edges (row mux_residual) and the rule's lag. Every walk
ended on a code where the transistors read late, so their null lies above it at every corner. The
injected cycle meets row inj at tt only.

### The ring's new draws put the whole deck beyond its probes at tt

With the ring's pull-ups and latch drawn in parts every later device takes another mismatch draw, and seed 21
now leaves the whole deck far slower than the ring's deck at the fit. In the CI run of commit e9edf27 the probes
read +173.0, +108.7 and +56.0 ps at tt at 0.3535, 0.3570 and 0.3606 V, where the fitted curve put 0, -60 and
-120 ps. The parabola through them reaches 0 ps only 1.83 spans from the first probe, past the half span
allowed, so the loop bench stopped at tt. At ss, ff and with doubled wires the probes read +130 to +155 ps at
the fit's lock vctrl and the start still fell within the allowed span. When the aim lies beyond every probe's
error, the bench now runs a fourth probe where the line through the two probes nearest the aim reaches it,
and starts from the parabola through the three probes nearest the aim. At tt the fourth probe read -10.7 ps at
0.3644 V, and the start falls at 0.3639 V between the last two (the CI run's decks, the fourth run by hand).

## Model

### The model's bandwidth is too high at tt and ff

At tt beta is 0.38 to 0.41 and at ff 0.51 to 0.65, against 0.33 for row bw_high. At both corners every band
runs above 4 GHz at the vdd/2 preset, so the search ends in band 0 and the lock points (0.21 to 0.33 V) sit on
the steep part of the tuning curve, where Kvco/f is 3.2 to 6.2 /V. The gain count reads Kvco between vdd/2
and 0.65 vdd, where the curve is flatter, takes the gain as low and picks code 2 or 3. The fix belongs to the
bands or the gain count: bands that reach 3 to 4 GHz near vdd/2, or a gain-count tap below the lock point
(cases C1 and L4).

### The model's ring deck lacked the top level's loads

The model's ring deck carried the four pair buffers and two dummies but not the dummy on the s2 and s4 pairs
or the sampler's input copies, which the top level and the ring and quadrature benches carry. In band 0 at tt it
read 4.27 GHz at vctrl 0.35 V, against 3.95 GHz with the loads (`bench/ring_loads.sp`), so the settling run's
first fit put the transistor loop's start about 160 ps off. The deck now includes the same loads, so the model
bench's fit, the presets it picks and the loop bench's tuning table all move. bench/presets.json was not
regenerated after this change.

### The ring is fitted from four bands

The model bench runs the ring deck for bands 0, 5, 10 and 15 only, and the fit takes the other bands from a
cubic in band index at each grid voltage. At tt the other twelve bands' own decks at the two preset taps
(model bench run modelfit_before_tt, schematic) lie within 0.7 % of the four-band fit, the worst being band 4
at 0.35 V (0.66 % low). The run with the four-band fit (modelfit_after_tt) gives the same lock_us (3.552),
cal_us (1.924), bw_min_mhz (12.96), bw_max_mhz (19.63) and band and pump picks as the 16-band run, because the
logic picks band 0 at every N there.

### A scaled number inside a B-source expression was misread

A vctrl staircase written with `tanh((time - t1)/20p)` gave wrong levels: 0.4 V instead of 0.15 V in a
three-line check deck, and the first model ring deck read 6.1 GHz on every plateau. The edge is now a
`.param edge=20p` used by name.

### The ring's plateaus were too short at ss

Band 0 runs at 1.74 GHz at 0.25 V at ss, so a 1.4 ns plateau held only two edges. The plateaus were
lengthened (steps at 4.3, 6.7, 8.5 and 9.8 ns, stop at 11.1 ns).

### The block decks run only as long as their figures need

At tt the model bench spent 384 CPU-seconds in the PFD deck (a sweep and three refining runs of 60.6 ns each)
and 305 in the three divider decks (run h_model/before_tt). The refining runs now read the near window's upper
edge in cycles 8 to 11, beside the bb points, and stop at 44.6 ns, and each divider deck stops at 9.4 ns after
the first window past the restart. The PFD deck keeps its full runs for its other users by default. The
bandwidths, lock and calibration times and the PFD sweep's figures are unchanged at tt and ss, the near
window's upper edge moves by one 0.08 ps step of the deck's resolution (29.56 to 29.48 ps at tt), and the
window edges by at most 0.012 ps (runs h_model/after2_tt and after_ss). The loop bench's own PFD deck takes
the same settings.

The shared refining runs now also leave out cycle 1 and start with cycle 2's error of -20 ps, so every point
keeps the history it has in the full runs, and the enable and all cycles come one period earlier (cycles 7
to 10 for near_hi). near and bb are read 1 ns after each reference edge rather than 3.5 ns, since both
latches have settled by then and hold until the next edge. The sweep stops at 58.1 ns and each refining run
at 38.1 ns, 172 ns in all against 194, still at the 1 ps step. At tt the model bench prints exactly the same
figures and fitted parameters, all 49 sweep and refining points read the same near and bb levels, and at ss
every PFD figure equals the loop bench's deck of run b7/loop_ss (schematic, runs pfdcut/before_tt, after2_tt
and exp/pfd_final_ss). The deck simulates 11 % fewer time points, about 40 CPU-seconds of its 290 to 330. A
4 ps step for the early refining runs moved the near window's lower edge by 1.25 ps and was dropped.

The bench also hands out its three slots deck by deck now. Before that, the PFD deck took 4.3 minutes at tt and
ss, each ring band about 0.4 minutes, each divider deck about 1.0, the pump and filter decks 0.4 together and
the cold starts 0.2, and at ss the jitter estimate (109 simulations, one at a time) took another 4.5 minutes
after all of them. The ring's first band now runs alone, because the step it needs sets where the others start,
and the other three run side by side. So do the three divider decks once the ring is fitted, with the pump and
filter decks queued behind them. The PFD deck and the jitter estimate take their slots first, and the jitter
estimate, which needs nothing from the fit, runs on beside the cold starts. A band that started at the coarse
step after one that needed the finer step would run again at the finer step, so the points stay those of the
bands in turn. No sign-off corner needs that, because ff needs the finer step from band 0 on.

Every printed figure, the simulation count and their order are unchanged at tt and ss (schematic, runs
h_model2/before_tt, after3_tt, before_ss and after3_ss, with five to eight other simulations on the machine).

| Corner | Wall before | Wall after | CPU before | CPU after |
|---|---|---|---|---|
| tt | 5.0 min | 4.3 min | 9.7 min | 9.2 min |
| ss, with the jitter estimate | 9.4 min | 4.5 min | 13.9 min | 13.1 min |

At tt the PFD deck is now the whole chain. Its refining runs cannot run side by side, because each one puts its
points inside the brackets that the run before it left. A deck for each edge would change the cycles ahead of
each point, and that moved the near window's upper edge by 0.3 ps once before.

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

### The pump delivers about 0.83 of its DC current per ps of error

The model takes the pump's charge per ps of detector error as the detector's gain times the code's DC
current, so at tt with code 3 at the lock vctrl (0.355 V) it moves 1.046 x 20.6 = 21.5 uA per ps. A deck with
the detector and the pump together, vctrl held by a source and fb stepped against ref (schematic, nominal
devices, run modelgain/charge_tt_c3c, a deck outside the tree), gives -0.367 fC at -20 ps and +0.164 fC at
+10 ps against -0.007 fC at 0 ps. The pulses into the pump's switch drivers differ by -20.69 and +10.19 ps,
as on the detector's block deck, so the detector's gain holds and the pump delivers 17.5 and 16.6 uA per ps of
extra width, 0.85 and 0.81 of its DC current. The pump's DC deck can't show this.

With the pump's tables scaled by 0.84, the model fitted as the loop bench fits it reads +6.31 ps in the
second cycle after the 20 ps step at tt and then decays by 0.68 a cycle, against +7.50 and 0.62 as fitted and
+5.47 and 0.67 to 0.72 on the settling run (model alone in Python, trim -4). The decay then agrees and the
second cycle is still about 15 % high. That part is not found yet, and the model is not changed until the
charge comes from a deck that the model bench runs.

The model bench's bandwidth rows take Kvco from the spline through its five ring plateaus, which at the
N = 16 lock point (0.355 V, band 0, tt) reads Kvco/f 3.22 /V, where two plateaus 20 mV either side of the lock
point give 4.17 /V (run modelgain/ringhead). The loop bench's own fit adds those plateaus and reads 4.35 /V.
So the bandwidth rows use a Kvco about a quarter low and a charge about a fifth high at that point, and the
two nearly cancel: with both mended N = 16 gives beta 0.316 and 15.1 MHz, where the model bench prints 0.277
and 12.9 MHz (run modelgain/model_tt).

### The pump's delivery, Kvco at the lock point and C from block decks (review cases B2 and B8)

We now take the pump's charge per ps of detector error from a deck of its own, `bench/model_gain_tb.sp`. It
holds the detector, the pump and the idle filter together, with vctrl held by a source at the lock point and
the pump at its code and trim code. fb is placed 0, -20, +20, -10 and +10 ps from ref in five 1 ns cycles,
and the charge into the source over each cycle gives a least-squares line. The slope, divided by the
detector's gain and by the mean of the up and down DC currents of the code at that vctrl, is the pump's
delivery, the share of its DC current that each ps of extra pulse width brings in. The model scales the
extra width's charge by it, and the bandwidths take the same share. The deck also reads the capacitance at
vctrl of the filter and the idle pump from a 1 GHz AC point.

The deck runs at the 1 ps step in 40 to 75 CPU-seconds with the machine full. The pump's current is back to its
idle level within 0.3 ns of each pulse, and a first version of the deck with 2 ns cycles gave the same slope
(17.641 against 17.643 uA per ps at tt, runs model/scratch/v2_tt_c3 and v4_wave_tt_c3, schematic). The model bench runs it at the N = 16 pick of the
fitted ring and pump with trim 0, and the loop bench's model runs it at the preset code, the fitted lock
vctrl and the settling run's trim code.

The trim's fingers are switched with the main current, so the model now adds the trim's current to its own
side's switched current as well as to the offset. The deck bears this out: at tt the delivery is 0.819 at
trim 0 and at trim +3, and at ss 0.847 at trim 0 (2 ns cycles) and 0.866 at trim -8, where the down side's charge per ps
rose by 17 %, as the DC deck's trim step predicts.

The injection's share of a phase error is now a model parameter of its own, with e(k+1) = (2 - s - beta) e(k)
- (1 - s) e(k - 1) and the bandwidth taken from the larger root. The settling run's oscillator starts every
cycle at the reference edge, so its share is 1, and the loop bench's model keeps 1. No block deck measures
the transistor mux's share yet, so the model bench keeps 1 too.

Factors at the loop bench's N = 16 points (schematic, runs hand_tt, hand_ss, hand_ff and hand_w2 for the ring
plateaus and the model's decks, the gain decks in runs model/scratch/v5_*):

| Factor | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| band, code, trim, lock vctrl | 0, 3, +3, 0.3535 V | 4, 2, -8, 0.3477 V | 0, 3, -10, 0.3131 V | 0, 3, +6, 0.3694 V |
| Kvco/f, spline through the five shape plateaus (/V) | 3.22 | 4.05 | 3.92 | 2.86 |
| Kvco/f, spline with the two lock plateaus (/V) | 4.35 | 5.27 | 3.65 | 3.49 |
| Kvco/f, secant of the two lock plateaus (/V) | 4.18 | | 3.60 | 3.18 |
| charge per ps of error (uA), early and late side | 18.19 (17.85, 18.31) | 10.27 (9.99, 10.09) | 27.99 (32.24, 23.62) | 18.58 (17.56, 19.38) |
| mean switched DC current times the detector's gain (uA) | 22.23 | 11.85 | 35.13 | 22.65 |
| pump delivery | 0.819 | 0.866 | 0.797 | 0.820 |
| C at vctrl, gain deck against the netlist (pF) | 1.0012, 1.000 | 1.2012, 1.200 | 0.8013, 0.800 | 1.0014, 1.000 |
| injection share, settling run's oscillator | 1 | 1 | 1 | 1 |

At ss one lock plateau fell within 1 mV of the preset tap and was dropped, so there is no secant. C agrees
with the netlist within 0.2 %, so the model keeps the netlist's value. Kvco at the lock point is where the
model bench went wrong: the loop bench's model already fits the lock plateaus, but the model bench read Kvco
from the spline through its shape plateaus, a quarter low at tt and ss and 8 % high at ff. Its bandwidths now
take Kvco from two plateaus of the ring's deck 20 mV either side of each N's lock point in the picked band
(three more ring decks after the cold starts).

The model bench's figures before and after (schematic, runs model/before_tt, after_tt and after_ss). The
before run at ss was stopped for lack of cores, so its column takes the after run's own fit with the old
factors (delivery 1, Kvco from the shape spline), which gives exactly the before run's bandwidths at tt and
CI's 5.102 MHz at ss. The ss run left out the jitter estimate, which the change does not touch. The ff run did
not get through the queue for cores in time, so ff has no figures here yet.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| gain deck code, vctrl | | 2, 0.3547 V | | 2, 0.3358 V |
| charge per ps (uA), delivery | | 12.63, 0.809 | | 9.28, 0.848 |
| N = 12 Kvco/f (/V), beta, MHz | 6.17, 0.389, 19.58 | 5.55, 0.283, 13.23 | 5.25, 0.135, 5.78 | 6.68, 0.146, 6.28 |
| N = 14 Kvco/f (/V), beta, MHz | 5.38, 0.338, 16.39 | 5.06, 0.257, 11.82 | 4.66, 0.120, 5.10 | 6.39, 0.140, 6.00 |
| N = 16 Kvco/f (/V), beta, MHz | 3.22, 0.277, 12.92 | 4.18, 0.291, 13.69 | 4.00, 0.202, 8.98 | 5.57, 0.238, 10.82 |
| bw_min_mhz | 12.92 | 11.82 | 5.10 | 6.00 |
| bw_max_mhz | 19.58 | 13.69 | 8.98 | 10.82 |
| lock_us | 3.552 | 3.568 | | 3.556 |
| cal_us | 1.924 | 1.924 | | 1.668 |
| simulations, CPU-seconds | 10, 562 | 14, 707 | | 14, 708 |

Row bw_low moves from 5.10 to 6.00 MHz at ss (N = 14, band 3, code 1), because Kvco at the lock points there is
27 to 39 % above the spline's, more than the delivery of 0.85 takes off. At tt the bandwidths close up to 11.8
to 13.7 MHz. The gain deck and the three lock decks add about 110 CPU-seconds and, with the machine full, a few
minutes of wall time after the PFD deck and after the cold starts. At ff the loop bench's point gives Kvco/f
3.60 /V at the N = 16 lock against 3.92 from the spline and a delivery of 0.80, so beta at N = 16 there falls
to about 0.73 of what the old factors give (CI's bw_high read 40.8 MHz with them).

The model alone, rebuilt in Python from the loop runs' fitted decks with the deck's delivery and the trim's
side current and no new loop run, against the settling run of the same run folder (schematic, the model as
fitted before this change as the loop bench printed it):

| Figure | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| second cycle after the step, settling run (ps) | +4.43 | +2.78 | +9.49 | +3.73 |
| second cycle, model before, then with the delivery (ps) | +7.49, +6.13 | +3.88, +3.68 | +11.67, +10.48 | +5.93, +4.85 |
| beta from cycles 2 to 4, settling run | 0.238 | -0.033 | 0.219 | -0.102 |
| beta, model before, then with the delivery | 0.373, 0.325 | 0.190, 0.164 | 0.578, 0.460 | 0.298, 0.244 |
| model_agree, before, then with the delivery | 69.1, 38.4 % | 39.5, 32.2 % | 22.9, 11.7 % | 59.0, 30.2 % |

At ff, held at trim -10, the trim's side current alone raises the model's second cycle to +13.35 ps
(model_agree 40.6 %), and the delivery brings it back. The delivery takes out most of the gap at ff and about half of it elsewhere, but row model_agree is still
missed at tt, ss and with doubled wires. The settling run itself is not first order: at tt its second cycle
gives 0.22 of the step, while its decay of 0.70 to 0.73 a cycle points to a beta of 0.27 to 0.30, and at ff
the kick gives 0.47 against 0.32 from the decay. A delayed share of the pump's charge does not explain this,
because the charge is complete within 0.3 ns of each pulse. What sets the settling run's first kick is not
found yet.

With the tapbuf in the loop (section The transistor run at the settling run's code, and the ring node's rise)
the settling run's response changes, and the same model with the same deliveries follows it within 10.8 %
at tt, 10.6 % at ss, 15.9 % at ff and 10.5 % with doubled wires (runs tap_tt, tap_ss, tap_ff and tap_w2, the
model rebuilt in Python from their decks, schematic for the settling run). The settling runs' second cycle
after the step reads +6.17, +3.18, +9.65 and +4.84 ps there against the model's +6.83, +3.51, +10.49 and
+5.35 ps.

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

### Second and third attempts at the quadrature row

Mismatch on one group of devices at a time (quadrature bench at tt, eight seeds) showed the delay inverters as
the largest share of the ring's spacing error (1.6 degrees rms), then the starving fingers (1.3) and the latch
(1.1); the mux gave 0.3. The second attempt split each 8-fin delay inverter into eight one-fin instances, each
latch inverter into instances of 2/ratio fins and the base finger into four one-fin instances, with the total
widths unchanged. The ring's own error fell from 3.1 to 1.1 degrees rms, and row quad read 4.41, 5.33 and 3.93
degrees at tt, ss and ff, still a miss at ss. The third attempt drew the base finger as eight one-fin instances
at 80 nm: row quad read 4.60, 4.99 and 4.52 degrees at tt, ss and ff (4.49 to 4.91 with doubled wires) and
duty 1.43 to 1.50 % (1.37 to 1.45 % doubled), with the bands 1.6 to 5.3 % higher and range_cover still 45.7 %
at tt. The ss figure passes by 0.01 degree, and the output buffer's input stage now sets most of the error (up
to 3.9 degrees in one seed at ss). The stage grows from 28 to 75 devices, the ring from 112 to 300 and the whole
loop by about 16 %, and the ring and quadrature benches take 1.5 to 2 times as long, which CI's time can't hold
next to the loop bench this time. The change was kept on a branch of its own, which the repository no longer holds, and is not on main, so rows
quad and quad_w2 stay open with the first attempt's figures. The start-up bench, the latch sweep and the loop
were not rerun with it.

### The duty row passed on the draws of eight seeds

Row duty read 1.51 % at worst over the eight named seeds, but seeds 9 to 72 of the quadrature bench at ff put
three outputs past 2 % (2.20, 2.55 and 2.29 % on seeds 32, 40 and 53). The duty error of one output spread by
0.75 to 1.01 % rms over those seeds, 0.62 to 0.68 % of it from the ring pairs' own crossings and 0.48 to 0.57 %
from the buffers. Seed 32, the first past 2 %, now runs with the eight, and rows duty and duty_w2 then failed at
ff (2.20 and 2.16 %, sign-off run limited to the quadrature bench, commit f3d946e).

To find the devices behind it we moved one device at a time by 20 mV with every other draw at zero (quadrature
bench at ff, run duty/sensitivity_ff, outside CI). Per 10 mV, each delay inverter's pull-up moves every output's
duty by 0.19 % and each latch pmos by 0.14 %. In the outbuf each one-fin instance of the input nmos and of the
input-latch pmos moves it by 0.15 %, and of the input pmos by 0.085 %. The starved pull-downs (0.05 to 0.09 %)
and the muxes and fingers (0.01 %) matter little, because the pull-down current is set by the rail that both
sides share. Summed as independent draws these give 0.82 % rms per output, as the seeds did.

Each pull-up is now four 2-fin instances and each latch transistor two halves of 4/ratio fins, with the widths
unchanged. Over seeds 1 to 72 at ff the spread fell to 0.60 to 0.64 % rms per output (ring pairs 0.41 %, buffers
0.45 to 0.47 %), with 1.90 % at worst and no seed past 2 % (run duty/seeds_ff). Seeds 1 to 8 and 32 give 1.72,
1.85 and 1.67 % at tt, ss and ff, and 1.76, 1.90 and 1.69 % with doubled wires, each on seed 32 (runs
duty/quad_*, outside CI, cells of commit b46997b). The search finds the same vctrl for 4 GHz at every corner, so
the bands did not move. The stage grows from 28 to 38 devices, and a quadrature deck runs about 20 % longer.

The margin with doubled wires at ss is 0.1 %, and the plan's target of 1.4 % is not reached on seed 32. At that
point seeds 1 to 72 spread by 0.59 to 0.64 % rms per output, and seed 32 is the worst of them (run
duty/seeds_ss_w2, outside CI). The output buffer's input stage now sets the larger share. Its instances are
already one fin each, so averaging more draws there would widen the load on every ring node and slow the ring.
Splitting the pull-ups further (eight one-fin instances) and the pull-downs in two would take the ring's share
from 0.41 to about 0.33 % and the outputs' to about 0.57 % (estimate from the per-device figures), for ten more
devices a stage. The duty-cycle corrector that will follow the outputs is the better place for the rest.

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

## Crossings

Each block's shortest bench ran once outside CI at the four crossings of the specification's ranges
(`make crossings`, bench/crossings.py; corners ss_cold_high: SS, 0.735 V, -40 C, R and C x1.2;
ff_hot_low: FF, 0.665 V, 105 C, x0.8; ss_passives_low: SS, 0.665 V, -40 C, x0.8; ff_passives_high: FF,
0.735 V, 105 C, x1.2). The ring, quadrature, pump and PFD ran on commit e87cb62's circuits, and the divider
and start-up benches on a copy of that commit, before the divider's new fb gate. The mux ran only at
ff_hot_low, and on the replica reference buffer of the section above, which is not on main. Every figure is
from the schematic.

| Block (row) | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ring (range_cover / range_overlap, %) | 52.1 / 99.96 | 34.8 / 98.9 | 52.3 / 99.95 | 27.0 / 99.1 |
| quad (phase, deg / duty, %) | 9.54, missed / 1.88 | 7.91, missed / 1.92 | 9.34, missed / 2.006, missed | 7.70, missed / 1.86 |
| cp (pump_trim_room) | 6.79 | 8.44 | 5.91 | 7.39 |
| pfd (reset overlap, ps; every functional check met) | 41.1 | 35.1 | 41.2 | 35.2 |
| divider (window_margin, ps) | 8.12 | 7.62 | 6.26 | 6.16 |
| ring_start (start, ns, bands 0 and 15) | 0.256 | 0.209 | no operating point | 0.186 |
| refbuf (ref lag behind refp, ps) | 25.6 | 23.8 | 25.1 | 23.9 |
| mux (mux_residual, ps, replica buffer) | not run | 3.49 | not run | not run |

Quadrature and duty miss at the crossings for the reason they miss at the corners. The start-up deck for
band 15, seed 42, started from ring_en at ss_passives_low found no operating point ("trouble with node
xrefbuf.refin_n"): at zero supply every device sits at Vds = 0, SS at -40 C leaves such nodes with almost no
conductance and the kit adds no gmin. The same deck with `uic` (every node at zero, which is the zero-supply
state) ran, and the ring started 0.135 ns after ring_en. The start-up bench does not retry with `uic` yet, so
this case is listed as open. The loop bench now starts every deck with `uic`, because at ss the operating point
dropped its initial vctrl in the same way. The pump bench takes the nearest corner's reset overlap (47.3 or
31.5 ps) where the PFD gives 41 and 35 ps at the crossings; the trim room hardly moves, since the static error
and the trim step both scale with it. The mux ran at one crossing only, because one corner takes 44 minutes.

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
with the 20 ps step in `make lock_step`), and the loop bench runs the specification's two shorter runs in
its place.

| Bench, one corner | Simulations | CPU time |
|---|---|---|
| Pump (eight seeds and the settling deck) | 10 | 4.8 minutes at tt, 5.2 at ss (runs cpsettle_after_tt and _ss) |
| Divider (N = 12, 14, 16, and six restarts) | 10 at tt | 10.6 minutes at tt (run injdiv_after_tt; 11 decks and 12.1 minutes before) |
| Mux and sampler (eight seeds) | 23 | 28.4 minutes at tt (32.3 before the shorter lead-in), 31.1 at ss (runs muxcut/before_tt, after_tt and after_ss) |
| Quadrature (seeds 1 to 8 and 32) | 12 to 14 | 4.7 to 5.7 minutes at a load of about 12 runs on eight cores, against 4.1 to 4.8 with the ring's pull-ups and latch in one piece each (runs duty/quad_* and a sign-off run of commit f3d946e limited to the quadrature bench); 2.4 to 3.2 minutes for eight seeds on an unloaded machine before |
| Start-up (16 bands, three seeds, three ways, ss) | 144 to 165 | about 50 CPU-minutes, 25 minutes wall with two decks at once; with decks that stop once measured, 0.78 of the time points (63 CPU-minutes at a load of 4 to 10, run h_start/after_full); with the limiter every deck at 2.5 ps, 144 decks, and the end bands' 18 decks in 375 CPU-seconds against 604 (runs exp/rs_new and rs_old); without the failing operating-point attempts, 40.9 CPU-minutes at ss against 62.3 (runs startcut/before_ss and after_ss) |
| Loop (ring and divider decks, pre-run, settling run at 2 ps, pump, filter and PFD decks, probes and transistor run) | 9 | 65 to 66 minutes a corner, 47 minutes wall with two runs side by side (runs me2_loop_tt, _ss, _ff, _w2; the transistor chain of probe and run about 45 of them); with the limiter, two probes, the pull-in and 145 ns of transistor run, 11 decks, 69 and 70 CPU-minutes and 45 and 44 minutes wall at tt and ss (runs exp/loop_tt and loop_ss) |
| Model (fit from four ring bands, nine cold starts) | 10, and 119 at ss with the jitter estimate | 11.0 minutes at tt (16.5 with 16 bands), 15.1 at ss with the jitter estimate (runs modelfit_before_tt, modelfit_after_tt and _ss); with the shorter PFD refining runs and divider decks, 13.9 to 11.0 minutes at tt and 13.9 at ss with the jitter estimate (runs h_model/before_tt, after2_tt, after_ss, with a load of about 4) |
| Ring (16 bands at vctrl 0.15 and 0.55 V) | 32 to 34 | 3.0 minutes at tt 25 C (4.9 before), 5.6 at ff -40 C (10.9 before) (runs ringshort_before and _after); 3.8 at ff -40 C with the limiter, every deck at 2.5 ps (run exp/rf_new) |
| Flow (routed logic) | | 3.8 to 4.7 minutes wall |
| Logic (RTL cases) | | 14 seconds |

Each figure is from one run of the bench alone, one deck at a time, with other simulations on the machine.
The model bench's PFD deck (5 minutes) and divider decks (about 4) are now most of its time.

### Start-up decks that stop once measured

Each start-up deck now pauses every 25 ps from 0.2 ns after its trigger and quits once the bench's start rule
would accept the waveform so far (the last five ck0 rises give four full-swing periods within 10 % of their
median, at most one 2 % off, and ck90 a quarter period behind). The pauses are set by a count of time points,
because a stop at a set time adds a solver point there and changed the waveform in the first version. Every
start time of the end bands' 18 decks at ss is the same to the last bit as before, and each new waveform is the
first part of the old one (runs h_start/before_ends, after_ends, after_full). The full bench at ss simulates
0.78 of the time points it did, because every deck must still run to its trigger (up to 2 ns) and four settled
cycles after the start. Its worst start is 0.343 ns (band 0, seed 43, from ring_en). The script checks the
deck's stop against its own rule and reruns the deck to its full length if they disagree, which no deck did.
The check that the divider's window stays shut after the trigger now covers each deck up to its stop, which
holds the cycles that the start figure reads. The doubled-wire point was not run with this change before CI.

### Start-up decks skip the failing operating-point attempts

Every start-up deck begins at zero supply, and ngspice's direct, gmin and source stepping attempts at the
operating point all failed there before the transient operating point found it. Those attempts took about 7
CPU-seconds of a ring_en deck and about 15 of a supply-ramp deck. The deck now sets `noopiter gminsteps=0
srcsteps=0`, so ngspice goes straight to the transient operating point, which is on by default. The
transient is unchanged (152,301 time points against 152,304 for the point). The operating point at zero
supply is set by leakage alone, and the two routes differ by up to 16 mV at a floating divider node, which is
gone well before the trigger. At ss all 144 start times stay within 0.22 ps of the old ones, the settled
periods within 0.02 ps, and the worst start is still 0.3577 ns. The bench took 40.9 CPU-minutes at ss against
62.3 (runs startcut/before_ss and after_ss, schematic, about eight simulations on the machine). KLU was no
faster, because device evaluation is 90 % of the transient.

### The mux bench's refining runs start sooner

Every mux deck runs at its 1 ps step cap, so its cost follows its simulated time, and 3 of a deck's 10.5 to
10.8 ns are the lead-in (1.5 ns) and the three warm-up injections. An injection keeps only about 5 % of the
ring's phase error, so the refining runs now start after a 0.5 ns lead-in. Against 1.5 ns the first decision
of seed 1's first deck moved by 0.002 to 0.008 ps at tt, ss and ff and every other by under 0.001 ps (runs
muxcut/exp, exp_ss_* and exp_ff_*). The first run of each seed keeps 1.5 ns, because a free-running edge just
after a shorter lead-in moved the transition medians by 2 % (run muxcut/after1_tt). The other seeds start
once the first seed's first run has given the cycle, and are independent from there. At tt the bench took
28.4 CPU-minutes in 23 decks against 32.3, the worst residual reads 4.429 against 4.428 ps, the skew 3.804 ps
both times, and no seed's offset moved by more than 0.029 ps, a seventh of the bench's resolution (runs
muxcut/before_tt and after_tt, schematic). At ss it took 31.1 CPU-minutes, residual 8.146 ps (run
muxcut/after_ss).

### Cuts that were tried and not kept

- Ring decks that quit once their rises are known simulated 7 to 9 % fewer time points with every figure the
  same to the last digit, but took the same CPU time (runs ringcut/after_tt and after_ff_m40), since the
  pauses cost about what the shortened tail saves.
- One ring deck per band, with vctrl ramped from 0.15 to 0.55 V once the low end is read, took 20 to 22 %
  less CPU time, but moved the high ends by up to 0.15 % at ff -40 C (runs ringcut/stepped_tt and
  stepped_ff_m40). The 2.5 ps step leaves about 0.3 ps between successive periods, so no other window
  reads the old figure within 0.1 %.
- The settling run at a 2.5 ps step took 14 % less CPU time with the same calibration codes, but moved the
  start error by 1.1 ps and the settling run's beta from 0.130 to 0.156; at 3 ps it toggled one code earlier
  (runs lead/settle_step/s2.5p and s3p against final/loop_w2, tt with doubled wires).
- A 4 ps step in the PFD deck's early refining runs moved the near window's lower edge by 1.25 ps.

### Inside CI

`.ci/run` on a clean clone of commit c25285c with an empty HOME took 86 minutes (5145 s), 80 of them in the
rows and 5.5 in the faults. One other simulation ran beside it, at the lowest priority, for its last 50
minutes. It ended SIGNOFF FAIL on the new filter-capacitor fault alone, whose bench then stopped on the filter
deck's measure instead of giving a bandwidth. The deck now runs 120 ns, with the same figures at tt, ss
and ff, and the faulted model bench at ss gives bw_min_mhz 2.52 (run outside CI). Wall times of each bench inside that
run, from its run folder (minutes):

| Bench | Points | Wall a point | Started after |
|---|---|---|---|
| Loop | tt, ss, ff, tt with doubled wires | 45, 45, 45, 34 | 7, 7, 8, 42 |
| Model | tt, ss, ff, ss with doubled wires | 19, 25, 21, 21 | 8, 8, 8, 42 |
| Start-up (three decks at once) | ss, ss with doubled wires | 39, 34 | 4, 34 |
| Mux (one deck at a time) | tt, ss, ff | 21, 22, 17 | 55, 58, 63 |
| Divider | tt, ss, ff | 15, 14, 15 | 52 |
| Ring | 18 points | 3 to 9 | 0 to 33 |
| Quadrature | six points | 4 to 5 | 4 to 40 |
| Pump | tt, ss, ff | 7 | 45 to 51 |
| Flow, logic | one each | 4.6, 0.2 | 43 |

The tool keeps about eight bench points running, and the loop's two runs and the start-up bench's three
decks come on top, so the load stood at 10 to 14 on eight cores. The loop's doubled-wire point and the mux
bench start late and set the run's length. Every bench's `minutes` in the configuration is at least twice its wall
time above (loop 100, model 50, start-up 90, mux 60, divider 35, ring 45, quadrature 20, pump 20, flow 15).

The landing of 3e638de took 115 minutes in the after-stop CI, near its 120-minute stop.

`.ci/run` on a clean clone of commit f5518e3 with an empty HOME, alone on the machine, took 127 minutes
(19:47 to 21:54): 101.6 minutes in the rows (6095 s) and 25 in the faults (1495 s). It ended SIGNOFF OPEN
with every failure on the pending list and the four faults caught, but past CI's 120-minute stop. Wall times
inside it (minutes, from each point's log):

| Bench | Points | Wall a point | Started after |
|---|---|---|---|
| Loop | tt, ss, ff, tt with doubled wires | 70, 68, 72, 56 | 7, 8, 9, 44 |
| Model | tt, ss, ff, ss with doubled wires | 17, 23, 20, 25 | 10, 10, 10, 46 |
| Start-up (three decks at once) | ss, ss with doubled wires | 37, 40 | 4, 37 |
| Mux (one deck at a time) | tt, ss, ff | 22, 24, 20 | 77, 77, 78 |
| Divider | tt, ss, ff | 18, 16, 15 | 65, 70, 72 |
| Ring | 18 points | 3 to 11 | 0 to 34 |
| Quadrature | six points | 5 to 7 | 4 to 44 |
| Pump | tt, ss, ff | 9 to 10 | 51 to 61 |
| Flow, logic | one each | 6, 0 | 49 |
| Faults: filter capacitor (model) | tt, ss, then ff | 11, 14, 11 | 102, 102, 113 |
| Faults: outbuf latch (quadrature) | tt, ss, then ff with doubled wires | 3 | 102, 102, 105 |

Two things set its length. The rows end with the loop's doubled-wire point and the mux bench, which the tool
starts late (the project's own rows come last), while the machine's other cores have little left to run. The
tool runs a fault's corners two at a time, so the filter-capacitor fault runs the model bench twice in a row
after the rows. The commit after it runs the model bench's block decks three at a time (its figures at tt are
identical, 6.5 minutes wall against 11, run me_model_tt), which shortens both its points in the rows and the
faults, and takes two calibration decisions in the transistor run where it took four. No whole CI of that
commit was run in this session. Every bench's `minutes` is at least twice its wall time above but the
loop's 150, which stands above CI's own stop (loop 150, model 50, start-up 90, mux 60, divider 40, ring 45,
quadrature 20, pump 20, flow 15).

`.ci/run` on a clean clone of commit af87a23 with an empty HOME took 143 minutes (04:22 to 06:46, 8605 s):
129 minutes in the rows (7736 s) and 14 in the faults (840 s). It ended SIGNOFF OPEN with every failure on the
pending list and the four faults caught, past CI's 120-minute stop, so that commit does not land on it. Loop
bench runs outside CI shared the machine with it for its last 50 minutes of rows: two from 05:52 and one or two
more from 06:22 (runs exp/sc_tt, sc_ff, p3_tt and d8_tt), about 120 CPU-minutes in all. Wall times inside it,
from each point's run folder (minutes):

| Bench | Points | Wall a point | Started after |
|---|---|---|---|
| Loop | tt, ss, ff, tt with doubled wires | 90, 87, 105, 78 | 6, 6, 8, 43 |
| Model | tt, ss, ff, ss with doubled wires | 13, 14, 14, 16 | 11, 13, 13, 47 |
| Start-up (three decks at once) | ss, ss with doubled wires | 36, 41 | 5, 36 |
| Mux (one deck at a time) | tt, ss, ff | 40, 37, 34 | 77, 93, 94 |
| Divider | tt, ss, ff | 24, 23, 24 | 69, 75, 76 |
| Ring | 18 points | 4 to 10 | 0 to 35 |
| Quadrature | six points | 8 to 10 | 5 to 43 |
| Pump | tt, ss, ff | 14 to 16 | 53 to 63 |
| Flow, logic | one each | 10, 1 | 52, 51 |

Up to 22 simulations ran at once on the eight cores in its first hour (the loop's settling runs, probes and
divider decks, the model's and the start-up bench's three decks each, and the tool's eight points), so every
point ran two to three times its time alone: the loop bench's points took 44 to 45 minutes alone at tt and ss
(runs exp/loop_tt and loop_ss) and 78 to 105 here. Inside each loop point the transistor run waited 15 to 26
minutes for the settling run's code before it started, and then ran 55 to 65 minutes. The rows ended with the
mux bench's ss and ff points, which the tool started at 93 minutes and which ran their eight seeds one at a
time. The commit after it starts the transistor run from a short calibration deck beside its probes (section
Loop, The transistor run's code from a short calibration deck), runs the divider's deck beside the pre-run,
and runs the mux bench's seeds two at a time under the tool; no whole CI of it was run. From the loop bench's
70 CPU-minutes a point alone (about 45 of them the transistor run's 145 ns of the whole deck at 15 to 19
CPU-seconds a simulated nanosecond), the four loop points alone hold about 280 of the run's 650 to 700
CPU-minutes, so the rows can't end much before 85 minutes on eight cores however they are ordered, and CI
within 75 minutes needs the loop bench's cost cut by about half. Every bench's `minutes` is now at least
twice its wall time above (loop 210, mux 80, divider 50, pump 35, quadrature 25, flow 20; model 50,
start-up 90 and ring 45 as before), which puts the loop's above CI's own stop.

One way to halve the loop bench's cost was tried and failed at tt (run exp/st25, a script outside the tree
that ran the settling run alone): the settling run at a 2.5 ps step with the OSDI limiter and a charge
tolerance of 1e-16 took 16.8 minutes wall against about 18 at 2 ps, toggled at -5 against -4, and held
2.53 ps peak to peak against 0.0006 ps, so the step breaks the lock row's figure and saves little. The same
script with the limiter on the pump's model deck (bench/model_cp_tb.sp) stopped at its operating point, so
the limiter is not harmless on every deck; the benches use it only on the decks named above.

`.ci/run` on a clean clone of commit 1793ed5 with an empty HOME, alone on the machine, started at 16:52.
The loop's tt, ss and ff points started after 6 to 8 minutes, the start-up bench's doubled-wire point after
47 and the loop's doubled-wire point only after 54 (43 in the run of f32476e), with the load at 13 to 24 on
eight cores. The loop's tt point finished its transistor run after 63 minutes and its settling run after 71.
The run had not ended when this session stopped, about 105 minutes after its start, so its figures and wall time are
not recorded here. From the doubled-wire loop point's start and its 59 minutes alone, its rows end near 113
minutes and the faults after them, so this configuration is at or past CI's 120-minute stop.

`.ci/run` on a clean clone of commit 7ad36fc with an empty HOME took 99.5 minutes (5968 s, 05:29 to 07:09):
90.6 minutes in the rows (5438 s) and 8.3 in the faults (497 s). It ended SIGNOFF OPEN, 30 of 37 rows met,
every failure on the pending list and the four faults caught. It was the first CI with the queue for cores
(section The queue for cores): a sampler every 30 s read 8 simulations at once at 162 of its 181 looks from
the end of the unit tests to the faults and 7 at the rest, never more, with a load of 5.8 to 8.9. Two loop
decks of a development run (the stage 1 copy with doubled wires, outside CI) took two of the eight slots for
its first 25 minutes, about 25 CPU-minutes. Every point started at once, so a point's wall time is its end
time (from its run folder, counted from the start of `.ci/run`). ngspice CPU time inside it, by bench (from
`python -m bench.cpu_table` on the run folder):

| Bench | Points | CPU minutes | CPU a point | Points end after (minutes) |
|---|---|---|---|---|
| Loop | tt, ss, ff, tt with doubled wires | 310.9 | 75.1, 74.8, 86.8, 74.2 | 45 to 53 |
| Mux | tt, ss, ff | 77.5 | 26.4, 27.7, 23.5 | 69 to 71 |
| Ring | 18 | 70.9 | 3.3 to 5.2 | 90 to 91 |
| Start-up | ss, ss with doubled wires | 70.2 | 34.7, 35.4 | 77 to 78 |
| Model | tt, ss, ff, ss with doubled wires | 56.6 | 11.0 to 16.7 | 57 to 74 |
| Divider | tt, ss, ff | 44.7 | 14.3 to 15.4 | 68 to 70 |
| Quadrature | six | 24.5 | 3.7 to 4.3 | 85 to 87 |
| Pump | tt, ss, ff | 17.3 | 5.6 to 6.0 | 86 to 87 |
| Faults: filter capacitor (model), outbuf latch (quadrature) | three corners each | 48.6 | 38.7, 9.8 | 7.9 and 8.2 after the rows |
| All | | 721.0 | | |

The loop's points took the machine for their first 45 minutes, since their decks are served first. The
start-up, model, mux and divider benches came next, and the ring, quadrature, pump and flow points last, so
most of these ended late although none ran long (the flow ended at 76 minutes). The rows thus end close to their CPU time over eight cores
(672.5 CPU-minutes, 84 minutes), and the faults, each with 16 of the tool's 64 cores, run all their corners at
once. The CPU time a point is close to the last CI's under a load of 13 to 18 (for example 74 to 87 minutes for
the loop against 76 at doubled wires alone), and the start-up bench fell from about 63 to 35 CPU-minutes a point
with the operating-point change. To reach 75 minutes, CI needs about 600 CPU-minutes, about 150 fewer, and
the loop bench is 43 % of it.

`.ci/run` on a clean clone of commit bebefd7 stopped being useful after 12 minutes: the sign-off tool builds
each bench's netlist from the cells that the bench lists, and the tapbuf, then a second subcircuit in
ip/outbuf.sp, was in none of them, so every deck that held it failed (quadrature, divider, mux, loop, model
and start-up). The tapbuf is now a cell of its own, ip/tapbuf.sp, listed in the library and in those benches.

`.ci/run` on a clean clone of that commit, 209d159, ran its rows in 87.8 minutes (5268 s, from 14:37) and
was stopped in the faults. It had 26 of 37 rows met and would have ended SIGNOFF FAIL on the model bench
alone. At ss, with and without doubled wires, the jitter estimate's ring deck, which then held a tapbuf on
s4, found no operating point, and at ff the model bench's new lock decks held two rising edges of the N = 12
lock point in their 0.8 ns plateau. Every other row was met or failed on the pending list: the loop bench
gave the figures of runs tap_* to the last digit (inj 2.06, 9.16 and 7.99 ps, inj_w2 5.39 ps, lock within
0.064 ps, no slip, power 0.305 mW at tt), with model_agree 12.95, 13.21 and 15.84 % at tt, ss and ff (14.13 %
with doubled wires), and mux_residual read 4.37 ps at tt and 9.45 ps at ss. ngspice CPU time in its rows,
from `python -m bench.cpu_table` (the model bench's ss points stopped early):

| Bench | CPU minutes | CPU a point | Points end after (minutes) |
|---|---|---|---|
| Loop | 286.7 | 69.6, 69.0, 80.3, 67.7 | 37 to 56 |
| Mux | 72.4 | 24.4, 26.1, 21.8 | 59 to 61 |
| Ring | 70.1 | 3.3 to 5.2 | 24 to 88 |
| Start-up | 61.8 | 30.7, 31.0 | 68 |
| Model | 53.5 | 11.8 to 16.0 | 20 to 51 |
| Divider | 41.4 | 13.7 to 13.9 | 58 to 59 |
| Quadrature | 23.6 | 3.5 to 4.3 | 12 to 14 |
| Pump | 16.9 | 5.5 to 5.9 | 11 to 14 |
| All | 626.4 | | |

The loop bench's points took 68 to 80 CPU-minutes against 74 to 87, since the short calibration deck is gone,
and ended after 37 to 56 minutes. Three repairs came after it. The jitter estimate's ring deck keeps an
outbuf on s4, as the ring bench and the model's ring deck do (review case S4), and the lock decks' plateaus
now last 1.6 ns. The tapbuf's dummy inverter on a now drives outp, which had floated: the jitter estimate's
reference deck, which holds the reference buffer and its tapbuf, had no operating point at ss for that
reason (the singular node was tap_p), and now runs (run refk/plain2). No device was added or moved, so every
mismatch draw stays where it was, and the transient sees the same loads. The model bench's rows were then
run under the tool alone on a clean clone of commit edeb378 (its tt, ss and ff points, and ss with doubled
wires for row jitter_w2), and every one of them ran:

| Model bench, commit edeb378 | tt | ss | ff | ss, doubled wires |
|---|---|---|---|---|
| pump delivery from the gain deck | 0.809 | 0.848 | 0.789 | |
| lock time, worst over N (us) | 3.568 | 3.556 | 3.552 | 3.548 |
| calibration time (us) | 1.924 | 1.668 | 2.692 | 1.156 |
| least and greatest bandwidth over N (MHz) | 11.82, 13.66 | 6.00, 10.82 | 23.95, 28.00 | 8.03, 9.05 |
| jitter, 10 kHz to 125 MHz (ps) | | 1.499 | | 1.12 |

Row bw_high is now met at tt and still missed at ff, and bw_low holds at 6.00 MHz at ss. No whole CI of
commit edeb378 was run in this stop. A clean-clone CI of the final commit, 9286ec9, started at 16:23 and had
not ended when this was written. In it the loop's doubled-wire point, at the same code (-8) and with bb ring
late on every held cycle, read an injected cycle of 4.84 ps against 5.39 ps, a held mean of +3.68 ps and
0.330 mW, so driving the tapbuf's outp moved that figure by 0.55 ps and row inj_w2 is met there. It left the
open items.

### Where CI's time goes

The sign-off tool hands out eight slots, one a bench point, in the order of the specification's rows: the
ring's 18 points, the start-up bench, quadrature, the loop's three corners and the model come first, the
doubled-wire points next, and the project's own rows (pump, divider, mux) last. The loop's doubled-wire point
therefore starts only when the slots ahead of it have cleared, after about 40 minutes in the last runs, and
the rows end with it. A simple model of that queue (eight slots, each bench's wall time alone, the machine
shared evenly) gives 106 minutes of rows for the f5518e3 CI against 102 measured. In it the rows end at about
the loop's doubled-wire start plus its own length, so the loop bench's wall time counts about twice, once in
the points ahead and once in its own. Giving the tail benches more decks at once made the model's rows longer,
because they then compete with that last loop point. Halving the model bench and the loop bench's transistor
chain brings the modelled rows to about 75 minutes, and the faults after them run the model bench twice.

### Core slots

Development runs of every bench now hold one of a machine-wide set of core slots for each ngspice run, a
locked file a core in the temporary folder (bench/spice.py, core_slot), so that several benches run side by
side never load the machine past its cores. Under the sign-off tool the slots are not taken.

They were taken under the tool too, for a CI run of commit a5a775f on a clean clone, with the benches running
up to three decks at once (the mux bench four) so that late in the run they would take the cores left idle.
The load then stood at exactly 8 on eight cores, against 13 to 18 before. But the tool counts each bench point
as one core, and the three loop points' settling and transistor decks held six of the eight slots for about
40 minutes. The tool's other five points shared the last two: after 27 minutes the ring bench's first
doubled-wire point had run 14 of its 34 decks (3 to 11 minutes alone) and no deck of the model bench at ss
was running at two looks ten minutes apart, so both would have passed their `minutes` (45 and 50) before
the loop's decks ended. The run
was stopped at 41 minutes (log lead/ci_a5a775f_stopped.log). With the tool's own scheduling the same points
share the cores unevenly but every one of them moves, as in the runs of the tables above. A slot scheme under
the tool needs the tool's points and their extra decks counted together, or the loop bench's decks shortened
so that no point holds two cores for most of the run.

### Lanes

Every ngspice run of a bench under the tool takes a lane before it starts (bench/spice.py, lane): its
point's own lane if that is free, or else one of MIST_QUAD_EXTRA_LANES extra lanes, a machine-wide set of
locked files. A point's decks take lanes in the order they ask for them, so a bench orders its decks by the
order it starts them, and a point never waits behind another point's whole chain, because its own lane is
always its own (the failure of the core slots above). Each run also leaves NAME.cpu beside its deck (its own
CPU and wall seconds, from the child's rusage), and `python -m bench.cpu_table FOLDER` sums them by bench
and point. The flow runs on one core under the tool.

The lanes were meant to keep the simulations at once within the cores, with the tool running fewer points
(`-j`) and the benches' extra decks taking the cores it left free. Two CI runs of that were stopped because
they could not end inside CI's stop:

- Commit 79414f7, `-j 4` and four free cores, stopped after 36 minutes. The load stood at 6 to 8
  simulations. The tool starts points in the order of the specification's rows, so the loop's three corners
  and the start-up bench at ss held every slot from minute 10, the start-up bench ran one deck at a time, the
  model bench had not started, and the doubled-wire points, the loop's among them, could not start before
  the loop's corners ended at about minute 55 (run ci_79414f7).
- Commit 834bd48, `-j 6` and two free cores, stopped after 31 minutes. Six points shared the two free cores,
  so the loop's decks waited for them. At ff the transistor run, the longest deck, waited from minute 24
  while the settling run held the point's own lane, and at tt the short calibration deck, which the
  transistor run needs, waited until minute 31 (run ci_834bd48).

A third, commit 0ef6dba, ran the tool at eight points with eight extra lanes (up to 16 simulations at once)
and was stopped after 31 minutes too: the loop's transistor runs then ran at half speed beside 15 other
decks, and its tt point's run would have ended near minute 90 (run ci_0ef6dba). All three used about 200
CPU-minutes in their first 31 minutes, so the machine was as busy with 8 simulations as with 16.

The whole of CI needs about 760 CPU-minutes, 95 minutes on eight cores at best, and the loop's doubled-wire
point, which the tool starts among the last, needs about 45 minutes on its own chain (the probes, then the
transistor run of about 27 CPU-minutes in one deck). What sets CI's length is that chain's speed and how
soon the tool reaches it.

A fourth run, commit 9b6dedf, ran the tool at 12 points with four extra lanes, the loop and start-up benches
taking the extra lanes first and the model, pump, divider and mux benches at nice 4. It held 16 to 19
simulations at once, a loop point at tt with doubled wires ran beside it outside CI for its first 50
minutes, and after 59 minutes none of the four loop points had ended: their transistor runs started at
minutes 32, 40 and 44 and the doubled-wire point's at 58, and the start-up bench's ss point was still
running after 59 minutes. It would not have ended inside CI's stop, and it had not ended when this record was
written. A run of commit 7d1080f before it, with every bench but the loop and start-up benches at nice 4,
was stopped after 26 minutes: the loop's ss and ff points started only after 10 minutes, behind nine ring
points at nice 4, and then waited for extra lanes that the ring's doubled-wire points held.

So no lane setting held the simulations to the cores and ended inside CI's stop. CI now runs as the CI of
commit f32476e did, the last that ended inside its stop (115 minutes): the tool at the machine's cores, the
benches' own decks at once as then (up to four for the loop bench, three for the start-up and model
benches, two for the mux bench, one for the others), bounded by twice as many extra lanes as cores, with the model, pump, divider and mux benches at
nice 4. The loop bench's transistor chain is now about 10 CPU-minutes shorter than in that run (no walk, 96 ns
of the whole deck against 132). Its CI, the landing of commit d866529, took 115 minutes (6901 s).

### The queue for cores

Every ngspice run now holds one of the machine's core slots while it runs, under the tool as outside it, so
no more simulations run at once than there are cores (bench/spice.py, core_slot). The runs that wait for a
slot form one queue for the whole machine, a folder of ticket files whose names sort in the order they are
served. The loop bench's decks come first, then the start-up, model, mux and divider benches, whose points
are long chains of decks, then the rest. Within a class the loop's transistor chain (ring decks, pre-run,
probes, short calibration deck and transistor run) is urgent, and otherwise the decks go in the order they
asked. A ticket whose process has ended is dropped, so a point that the tool stops can't hold the queue.
The flow holds a slot too.

The slots failed before because the tool started points in the order of the rows and timed each point from
its start, so points that waited behind the loop's decks passed their `minutes` (section Core slots), and the
loop's doubled-wire point started only after about 40 minutes. `make signoff` now runs the tool with 64
points at once, more than CI has, so every point starts at once and the queue alone decides what runs.
Every bench's `minutes` but the loop's is 110, since a point's time-out now covers its wait. With the loop's
decks first, the machine stays full as long as any point has a deck waiting, and the rows end near CI's CPU
time over eight cores. The loop bench starts its settling run and the model's block decks beside the probes,
where it used to start them after the transistor run, so its own chain is that of the transistor run alone.
The tool splits its cores among the faults, so each fault's run now has 16 and runs all its corners at once.

### A 2.5 ps step is not enough in the whole loop

With a 2.5 ps maximum step the loop stopped with "Timestep too small" at the restart edge r0 (13 ns) or at the
inj_en edge. A relaxed tolerance, a smaller charge tolerance and a resistor on the ring enable did not help, and
a 1 ps step got through. The loop bench therefore ran at 1 ps, which doubles its cost.

### The kit's BSIM-CMG has no Newton limiting

The stops above a 1 or 2 ps step are Newton divergences inside the BSIM-CMG devices. The kit's compiled model
has no limiting, so nothing bounds a terminal voltage between iterations. A full-size step after a quiet
stretch lands on a switching edge (the divider's half-rate stage at 2.8 ns in the transistor run at 2.5 ps, the
detector's fbb at 27 ps in the settling run at 10 ps), an iterate goes to -1.5 or +11 V, the gate tunnelling
currents there reach 1e10 A and more, and Newton overflows to NaN. ngspice then cuts the step and retries from
that NaN, because the OSDI interface hands a device the last iterate as it is, and every retry fails down to the
smallest step. The node ngspice names (refin) is only the first free node in its list. No deck option helps:
itl4, reltol, abstol, gmin, bypass, klu, rshunt, cshunt, xmu, trtol, gear and maxord only move the stop.

bench/osdi_limit.c, preloaded into ngspice, gives each device's eval and right-hand-side loader a copy of the
last iterate clamped to -0.7 to 1.4 V and reports limiting while a clamp acts, so ngspice iterates on and
never accepts a clamped point. The default charge tolerance (10 fC) is far above these devices' charges, so
the truncation test never acts and the step sits on its cap. With chgtol at 1e-16 the truncation test places
the steps at the edges. The transistor run of the f5518e3 CI at tt, rerun at 2.5 ps with both,
took 1161 CPU-seconds against about 1910 at 1 ps, with the same calibration decisions. The injected cycle read
18.77 against 18.53 ps, the power 0.3162 against 0.3151 mW, the held errors' peak to peak 5.15 against
5.25 ps, and its 22 detector errors and 781 ck0 edges lie within 0.41 and 0.43 ps of the 1 ps run (runs
step/t25full and the CI's loop/tt, schematic). A 5 or 10 ps cap costs more, because Newton then fails at most
edges, and moves the edges by up to 19 ps. The loop bench's probe and transistor run now run at 2.5 ps with the
limiter, and again at 1 ps if a run still stops. The loop bench at ss with the new reference buffer gave the
same figures both ways to within 0.6 ps: probe +73.0 against +72.5 ps, first error -31.5 against -32.1 ps,
injected cycle 17.4 against 17.3 ps, held peak to peak 20.0 against 20.2 ps, power 0.2301 against 0.2295 mW,
and the same calibration codes. The whole bench took 2483 CPU-seconds and 24.7 minutes wall against 3323 and
36.4 (runs lim_loop/ss and rb_loop2/ss, with six to nine other simulations on the machine).

The ring bench, the start-up bench and the ring decks of the model and loop benches now run with the limiter
too, at their 2.5 ps step and again at 1 ps if a deck still stops; their charge tolerance is left as it was.
Where a deck ran at 2.5 ps before, the limiter changes nothing (the unit test's converged deck moves by under
1 uV). Each was run with and without it at the corner where decks had fallen back to 1 ps (schematic, runs
exp/rf_old and rf_new, rs_old and rs_new, md_old and md_new, four to ten other simulations on the machine):

| Bench, point | Without the limiter | With it |
|---|---|---|
| Ring, ff at -40 C, 32 decks | 34 runs, 32 of them at 1 ps; 428 CPU-s | 32 runs at 2.5 ps; 228 CPU-s |
| Start-up, ss, end bands (18 decks) | 19 runs, 18 at 1 ps; 604 CPU-s | 18 runs at 2.5 ps; 375 CPU-s |
| Model, ss, with the jitter estimate | 119 runs, no ring band at 1 ps; 991 CPU-s | the same; 983 CPU-s |

The ring's figures at ff -40 C: cover margin 31.47 % both ways, least overlap 99.93 against 99.92 %, band
frequencies within 0.3 % (band 15 at 0.55 V, 8.174 against 8.150 GHz: the 2.5 ps step's own error on a 122 ps
period), start 0.3962 against 0.3966 ns. The start-up bench's 18 starts lie within 1 ps of each other both
ways, with the worst 0.3573 against 0.3577 ns (band 0, seed 43, from ring_en), and the model's figures at ss
are identical. The divider, mux, quadrature and PFD decks keep their 1 ps step, because their figures are
edges read to a fraction of a ps, and were not run with the limiter.

### The ring ground had no capacitance

The ring bench stopped with "Timestep too small" or failed its operating point with the trouble node vssr at ss
and ff. vssr joins vss through the 1 ohm ground estimate and had no capacitor, which trap handles badly. Every
local net carries a wire load, and vssr had been missed. With its wire load (`Cw_vssr` in the top, and in the
ring bench) the failing decks ran. The ring bench also starts from a 0.2 ns supply ramp, because the operating
point at ss failed with en low, and drives vctrl through 100 ohm.

The finger nodes inside each stage (vt, the base and band finger nodes) had no wire load either, and the kit's
models carry no junction capacitance, so those nodes had almost none. With their wire loads added, decks at
tt and ff at -40 C and at ff 25 C still stopped at a 2.5 ps step, and ran at 1 ps. The ring bench runs a
deck at 2.5 ps and again at 1 ps where ngspice stops with "timestep too small". At ff and -40 C every one of
the 32 decks needed 1 ps (run ringshort_before_ff_m40), and at tt 2 of 32. Once two decks of a run have needed
it, and they are three quarters of the 2.5 ps attempts, the rest start at 1 ps. Band 0, the slowest band,
runs 5 ns at vctrl 0.15 V and 2.5 ns at 0.55 V, and the other bands stop half a period after band 0's sixth
rising edge; a band that comes up short runs again at the full length (full_stop_reruns).
