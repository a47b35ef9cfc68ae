# Blocks

How each block works, with the figures of its own block bench. Every figure is from a schematic run of the
named bench with the kit's models, nominal devices (no mismatch draw) unless a line says otherwise, at tt
(0.7 V, 25 °C), ss (0.665 V, -40 °C) and ff (0.735 V, 105 °C). The block benches are plain ngspice decks run
by hand, outside CI.

## Ring stage and ring

Each stage has two delay inverters (8 fins at 40 nm) whose pull-downs share a starved rail, and two cross-coupled
latch inverters on the same rail, weaker by the subcircuit parameter `ratio` (2 by default, so 4 fins). The
unstarved pull-ups set the pairs' crossings and so the duty cycle, so each pull-up is drawn as four 2-fin
instances and each latch transistor as two halves of 4/ratio fins, which averages their threshold draws. The rail
reaches the ring's own ground through one wide enable switch and a finger array: a base finger of 4 fins at
40 nm, band fingers of 1, 2, 4 and 8 fins at 80 nm, each with its band switch, and a floor finger (nmos_rvt,
1 fin at 160 nm, gate at vdd). vctrl drives the base and band fingers directly. Stage 1's mux is live, and
stages 2 to 4 carry the same mux with its select tied off, so every stage has the same delay. A copy of stage 1
with its mux inputs swapped sits last in the ring, so refp and s4n each see one stage input on and one off in
either mux state (190 transistors in all). Figures are in the README (ring bench) and the design notes.

## Divider

The divider (`ip/divider.sp`, 226 transistors) makes the select window, the fb edge and fb_slow. It reads
the stage 1 pair (s1p, s1n) directly through its own crossing latch, and counts on the buffered s4n (`ck`) and
s2p (`ck_count`). A TSPC flip-flop on ck_count divides by 2, and four TSPC flip-flops on that output form a
Johnson counter for 6, 7 or 8 as set by nsel. Its feedback corrects any illegal state within a few cycles in
every mode, so the counter needs no power-on reset. The register `gate` is loaded in the last ring cycle of N.
The window is the high phase of the stage 1 pair in that cycle, 3T/8 before to T/8 after the replaced edge,
and the closing pull-up (two 20 nm fins) sets its end, placed for the stage 1 copy's load on s4p. sel has one inverter stage
and seln two. fb is ck AND a request set by the window enable while ck is low and cleared after one ck high
phase, so it pulses about T/2, ends on ck's fall and never pulses while the window is forced. If an early
reference swallows the ring's own edge in a window, the request waits and fb comes on the next s4n edge.

An early reference clamped at the window's opening holds the mux output high until the close, and the mux
then hands back to a ring node that has already fallen. The reset therefore lands half a period before the
close, so the early side can reach no further than T/2 minus the closing side. The bench's margin takes the
least of the opening side, the closing side and that reach.

When inj_en rises, the next ref falling edge sets a request and the following rising edge r0 sets `armed`.
Between the two, `force` holds sel high so that the ring stops on the low reference and restarts on r0, and the
counters are held in their reset state. force falls 43 to 66 ps after r0, and the first window comes 11.95 to
16.04 ring cycles after r0 for N = 12 to 16. fb_slow is gate divided by 8 in static C2MOS toggles, because the
later stages hold their state for tens of ns with a slow ring, which TSPC stages did not survive at ff and
105 °C.

| Figure (divider bench, nominal devices, transistor ring at 3.0, 3.5 and 4.0 GHz) | tt | ss | ff |
|---|---|---|---|
| Window opening before the replaced edge at s4n, N = 12 / 14 / 16 (ps) | 80.7 / 68.7 / 59.8 | 83.2 / 68.7 / 58.1 | 73.4 / 64.7 / 57.4 |
| Window closing after the replaced edge, N = 12 / 14 / 16 (ps) | 74.3 / 69.3 / 66.0 | 81.9 / 76.9 / 73.9 | 71.4 / 65.1 / 60.9 |
| Early reach (least of opening and T/2 minus closing), N = 16 (ps) | 59.0 | 51.1 | 57.4 |
| Least margin beyond T/5 over N (ps) | 7.7 | 1.1 | 4.7 |
| Divider supply power (µW) | 9.1 to 9.4 | 6.0 to 7.1 | 16 to 18 |

T/5 is 66.7, 57.1 and 50 ps for N = 12, 14 and 16. The run at tt was made with the bench's vctrl staircase
before its one-time retune, so its N = 12 ring ran 1.2 % fast. The margin at ss with N = 16 is thin (1.1 ps)
and the figures have no mismatch draw yet. The divider must be simulated with a time step of 1 ps or less.
The table is from the ring without the stage 1 copy and the old close (one 80 nm fin). With the copy and the
two-fin close the least margin beyond T/5 is 10.13, 9.30 and 10.35 ps at tt, ss and ff, and first_fb reads
102.8 to 103 % (runs stagecopy/divider_h_tt, divider_h_ss and divider_h_ff, nominal devices).

## PFD

The PFD (`ip/pfd.sp`, 93 transistors) is a tri-state detector made of two edge-triggered set flip-flops with a
shared self-timed reset. It also holds the enable synchroniser, the bang-bang sampler `bb` and the near flag.
Both inputs enter through an inverter with a strong pull-down (6 n-fins, 1 p-fin), so the moment a flip-flop
fires depends little on the input edge rate. An AOI gate with long-channel series NMOS clears both flip-flops
about 38 ps after the later edge, so there is no dead zone and both pump switches turn fully on. While `en` is
low the reset is held. A flip-flop takes `en` on the falling edge of `ref`, so the first comparison is the next
rising edge of `ref` with its own `fb`. `bb` comes from a NOR arbiter on s4n and refp at the live mux's
inputs, each through a 1-fin inverter, written for about 50 ps after refp rises and held until the next refp
edge; every other ring node and refn carries a copy of that inverter in the top level. `near` is a
master-slave flag set if the second edge arrives before a sample strobe that a starved stage delays by about
30 ps. In a cycle without `fb`, up stays set until the next `fb`, and `bb` and `near` read 0.

| Figure (bench/pfd_tb.sp) | tt | ss | ff |
|---|---|---|---|
| Reset overlap at zero error (ps) | 38.0 | 47.3 | 31.5 |
| Near window, low and high edge (ps) | -30.0 / 31.1 | -32.4 / 36.8 | -29.6 / 27.2 |
| bb decision offset (ps) | -0.01 | 1.81 | -1.72 |
| Up minus down width at zero error (ps) | -0.55 | -2.23 | 1.06 |
| Worst deviation of up minus down from the error, -60 to 60 ps (ps) | 0.95 | 3.13 | 1.85 |

The PFD figures above were measured before bb moved to the live mux, with bb on the detector's own inputs.
With the sampler at the mux the PFD bench gives, at tt without mismatch, a near window of -29.6 / +29.6 ps, a
reset overlap of 37.9 ps and a bb offset of 0.13 ps. The sampler's offset and the mux's skew under mismatch
come from the mux and sampler bench (row mux_residual).

Up minus down is monotonic at every corner with a slope of 1.02 to 1.06 around zero. The bench drives `ref` with
50 ps ramps and `fb` with 20 ps ramps, and that difference causes the bb offsets at ss and ff. With 20 ps ramps
on both inputs the offset is 0.01 ps at ss and -0.04 ps at ff. Two 10 mV mismatch draws at tt gave bb offsets of
-0.6 and 1.8 ps.

## Charge pump

Both pump currents run all the time. Next to each source, a switch and a replica steering device send the
current into vctrl or into a dump node, and a follower with n and p input pairs holds the dump at vctrl, so
the switches share almost no charge with vctrl. Every current-defining device is a row of one-fin instances
at about 0.32 µA each (pmos 200 nm, nmos 500 nm), in moderate inversion, so that their 10 mV draws average:
10 in the reference diode, 24 in the p diode, 47 in each source and one per trim LSB a side. icp1 and icp0
select 5, 7, 10 or 14 instances of the reference's copy. A replica of both sources with its drains held at
vctrl sets bias_n through a two-pair amplifier (1 pF compensation), so the down current follows the up
current over the whole vctrl range. `en` low opens both switches and steers both currents into the dump.
trim5 routes each trim finger to its source node, where it is switched with the pump current during the
reset overlap, or to the dump. One step is Icp/47 of the overlap.

| Figure (pump bench, eight seeds 1 to 8, 10 mV on every device, code 2) | tt | ss | ff |
|---|---|---|---|
| Icp (µA, nominal seed) | 14.9 | 10.6 | 21.7 |
| Worst up/down mismatch at 0.35 V; over 0.15 to 0.55 V | 9.4 %; 10.7 % | 11.1 %; 13.6 % | 7.9 %; 10.8 % |
| Worst static error at the PFD's reset overlap, 0.35 V; over the range (ps) | 3.5; 5.3 | 5.8; 6.8 | 2.3; 4.9 |
| Trim step; trim range (ps, nominal seed) | 0.80; ±24.7 | 0.99; ±30.8 | 0.65; ±20.2 |
| Supply current (µA, tt) | 58 | | |

The reset overlap is the PFD table's (38.0 ps at tt, 47.3 at ss, 31.5 at ff). The worst seed's static error
is within a fifth of the trim range at every corner, so the calibration has room. Codes 0, 1 and 3 give 7.6,
10.6 and 20.6 µA at tt. The figures come from `.venv/bin/python -m bench.cp --corner C` on the schematic.

The pump needs time to settle after power-up. The replica amplifier slews bias_n across Ccomp, so for
the first 100 ns or so the down source is weak and each cycle delivers about 70 to 110 ps of net up charge.
`bench/cp_settle_tb.sp` ramps the supply in 0.2 ns with every node at zero (uic). The pump runs at code 2 with
en high, and the filter holds vctrl at the vdd/2 tap, as in the band search. Equal up and down pulses of one
reset overlap arrive every 4 ns. settle_ns is the start of the cycle after which every cycle's net charge
stays within a quarter of a trim step of the charge that the same deck gives when started from its operating
point. The nominal run (no mismatch draws) reads 116 ns at tt and 192 ns at ss. The logic holds cp_en low for
at least 3.37 µs after reset.

## Loop filter

C1 is 1 pF to vssr. While preset is high, a pass gate ties vctrl to a 72 kΩ / 72 kΩ divider, and psel adds
84 kΩ from vdd for 0.65 vdd. An amplifier enabled by preset pulls vctrl up to the tap of an unloaded tenfold
copy of the divider, which settles vctrl from 0 V to within 2 mV in 13 ns at tt (26 ns with psel high). It only
sources, so a preset from above the tap settles on the divider alone, in about 180 ns at tt. The leakage with
preset low is under 0.25 nA at every corner. These figures come from the pump and filter deck as it stood at
commit 7ecdaa1, before the pump rework. The reworked pump bench measures the pump alone, and the filter has
no bench of its own now.

## Reference buffer

A 4-fin input inverter drives the paths. refn goes through two inverters, the last one weak so that refn falls
slowly, as the starved ring node does. refp goes through an always-on pass gate and a 3-fin inverter, so it
rises in about 22 ps (10 to 90 %) into the live mux, close to s4n. refn crosses about 13 ps after refp, as s4p
crosses after s4n in the ring.

ref, for the detector and the divider, leaves refp and refn through a copy of fb's own path: a tapbuf with refn
and refp in place of s4p and s4n (the divider's tap buffer xb4), a dummy for the divider's other clock gates, and
a copy of the divider's fb gate with its hold input tied high. The divider's fb driver carries copies of the
other gates on ref, so both drivers see the same load. ref therefore lags refp as fb lags s4n, and the
detector balances where refp and the ring's own edge coincide, which is the injected cycle's null. In the whole
deck at tt the two lags are 35.5 and 34.8 ps (run pb_new, the loop's probe deck with refp and s4n saved,
schematic). With three inverters in that place ref lagged refp by 26 ps against fb's 36 ps (run pb_old), and
the loop balanced beyond the trim's reach (design notes, Loop).

| Figure (reference buffer bench, run by hand, schematic) | tt | ss | ff |
|---|---|---|---|
| refp rise minus refn fall (ps) | -13.5 | -14.2 | -13.8 |
| ref lag behind refp, rising (ps) | 46.9 | 55.1 | 41.9 |
| refin to refp delay (ps) | 21.7 | 25.8 | 19.3 |
| refp 20 to 80 % rise (ps) | 15.1 | 13.9 | 17.1 |
| supply current (uA) | 3.8 | 3.1 | 5.2 |

The bench's loads are not the top level's, and its lag reads longer than the whole deck's (46.9 against 35.5 ps
at tt). These figures predate the tapbuf. With it the ref lag reads 27.3, 33.2 and 23.4 ps and the
supply current 2.3, 1.9 and 3.2 uA at tt, ss and ff, and refin to refp is unchanged. The bench runs from uic, because the copy's latches have no operating point at -40 C.

## Output buffer

Each `outbuf` takes a p/n pair of ring nodes. Its input pair is split into single-fin instances, and a latch
as strong as the pair follows it, so the fast rise of either node flips both sides and the slow starved fall
of the other never sets an edge. Both flips come half a period apart, from the pair's crossings. A latched
second stage (4 fins, latch 3) and drivers of 8 n-fins and 9 p-fins follow; the ninth fin centres the duty.
The delay from the pair's crossing to the output is 33 to 37 ps on both edges. The four outputs come from
two buffers on (s1p, s1n) and (s3p, s3n), and ck_count from one more on (s2p, s2n).

The divider's ck comes from a `tapbuf` on (s4p, s4n), a cell of its own (ip/tapbuf.sp). It has outbuf's input pair but no
input latch, and its outn follows s4n through four inverters, so its rise does not wait for s4p's starved fall.
The reference buffer's copy of the fb path uses the same cell on refp, which makes the two lags equal at every
corner although refn's fall is fixed and s4p's is not (design notes, Why ref and fb lagged differently).

| Figure (quadrature bench, seeds 1 to 8 and 32, top-level loads) | tt | ss | ff |
|---|---|---|---|
| Worst duty error (%) | 1.72 | 1.85 | 1.67 |
| Worst duty error of the ring pairs' own crossings (%) | 0.96 | 1.00 | 0.98 |
| Worst quadrature error (degrees) | 5.84 | 5.77 | 6.66 |
| Worst duty error with doubled wire loads (%) | 1.76 | 1.90 | 1.69 |
| Worst quadrature error with doubled wire loads (degrees) | 6.06 | 5.43 | 6.73 |

The table is from runs duty/quad_* (schematic, cells of commit b46997b, outside CI). Every worst duty error
is on seed 32. The buffer's input stage and the ring pairs give the duty error about equal shares (design
notes, The duty row passed on the draws of eight seeds).
