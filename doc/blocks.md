# Blocks

How each block works, with the figures of its own block bench. Every figure is from a schematic run of the
named bench with the kit's models, nominal devices (no mismatch draw) unless a line says otherwise, at tt
(0.7 V, 25 °C), ss (0.665 V, -40 °C) and ff (0.735 V, 105 °C). The block benches are plain ngspice decks run
by hand, outside CI.

## Ring stage and ring

Each stage has two delay inverters (8 fins at 40 nm) whose pull-downs share a starved rail, and two cross-coupled
latch inverters on the same rail, weaker by the subcircuit parameter `ratio` (2 by default, so 4 fins). The rail
reaches the ring's own ground through one wide enable switch and a finger array: a base finger of 4 fins at
40 nm, band fingers of 1, 2, 4 and 8 fins at 80 nm, each with its band switch, and a floor finger (nmos_rvt,
1 fin at 160 nm, gate at vdd). vctrl drives the base and band fingers directly. Stage 1's mux is live, and
stages 2 to 4 carry the same mux with its select tied off, so every stage has the same delay. Figures are in
the README (ring bench) and the design notes.

## Divider

The divider (`ip/divider.sp`, 190 transistors at 20 nm) makes the select window, the fb edge and fb_slow from
three buffered ring phases. A TSPC flip-flop on ck_close divides by 2, and four TSPC flip-flops on that output
form a Johnson counter for 6, 7 or 8 as set by nsel. Its feedback corrects any illegal state within a few
cycles in every mode, so the counter needs no power-on reset. The register `gate` is loaded on ck_close in the
last ring cycle of N. The window is ck_open AND gate AND armed, so it opens on ck_open and closes on ck_close,
with both ends delayed alike by the window gate. sel has one inverter stage and seln two, and the small sel
inverter keeps them within 3 ps of each other. fb is ck AND the normal window, so it never pulses while the
window is forced.

When inj_en rises, the next ref falling edge sets a request and the following rising edge r0 sets `armed`.
Between the two, `force` holds sel high so that the ring stops on the low reference and restarts on r0, and the
counters are held in their reset state. force falls 38 to 62 ps after r0, ahead of the first ck_close, so the
count starts on the injected edge's own window close and the first normal window is centred on r1. fb_slow is
gate divided by 8 in static C2MOS toggles, because the later stages hold their state for tens of ns with a slow
ring, which TSPC stages did not survive at ff and 105 °C.

| Figure (bench/divider_tb.sp, N = 16, 4 GHz) | tt | ss | ff |
|---|---|---|---|
| Window opening against the replaced ck edge (ps) | -47.4 | -44.4 | -49.6 |
| Window closing against the replaced ck edge (ps) | 73.1 | 76.3 | 70.5 |
| Delay ck_open to sel, ck_close to sel (ps) | 15.0 / 14.0 | 18.1 / 17.3 | 12.9 / 11.6 |
| Margin from force release to the first ck_close (ps) | 43 | 34 | 50 |
| First window after r0 (ring cycles) | 16.05 | 16.05 | 16.04 |
| Supply current in lock (µA) | 5.9 | 5.4 | 6.9 |

The edges are measured at the divider's pins with a delay-line ring model in the bench. Windows are exactly N
ring cycles apart at every corner for N = 12, 14 and 16, and fb_slow is ring/(8N). At the ring node the tap
buffer's lag of 10 to 20 ps adds to the window delay in the table, which leaves the replaced edge only about
25 to 40 ps of window before it (review case C3). The divider must be simulated with a time step of 1 ps or
less.

## PFD

The PFD (`ip/pfd.sp`, 93 transistors) is a tri-state detector made of two edge-triggered set flip-flops with a
shared self-timed reset. It also holds the enable synchroniser, the bang-bang sampler `bb` and the near flag.
Both inputs enter through an inverter with a strong pull-down (6 n-fins, 1 p-fin), so the moment a flip-flop
fires depends little on the input edge rate. An AOI gate with long-channel series NMOS clears both flip-flops
about 38 ps after the later edge, so there is no dead zone and both pump switches turn fully on. While `en` is
low the reset is held. A flip-flop takes `en` on the falling edge of `ref`, so the first comparison is the next
rising edge of `ref` with its own `fb`. `bb` comes from a NOR arbiter on the two buffered inputs. `near` is a
master-slave flag set if the second edge arrives before a sample strobe that a starved stage delays by about
30 ps. In a cycle without `fb`, up stays set until the next `fb`, and `bb` and `near` read 0.

| Figure (bench/pfd_tb.sp) | tt | ss | ff |
|---|---|---|---|
| Reset overlap at zero error (ps) | 38.0 | 47.3 | 31.5 |
| Near window, low and high edge (ps) | -30.0 / 31.1 | -32.4 / 36.8 | -29.6 / 27.2 |
| bb decision offset (ps) | -0.01 | 1.81 | -1.72 |
| Up minus down width at zero error (ps) | -0.55 | -2.23 | 1.06 |
| Worst deviation of up minus down from the error, -60 to 60 ps (ps) | 0.95 | 3.13 | 1.85 |

Up minus down is monotonic at every corner with a slope of 1.02 to 1.06 around zero. The bench drives `ref` with
50 ps ramps and `fb` with 20 ps ramps, and that difference causes the bb offsets at ss and ff. With 20 ps ramps
on both inputs the offset is 0.01 ps at ss and -0.04 ps at ff. Two 10 mV mismatch draws at tt gave bb offsets of
-0.6 and 1.8 ps.

## Charge pump

Both pump currents run all the time. Next to each source, a switch and a replica steering device send the
current into vctrl or into a dump node, and a follower with n and p input pairs holds the dump at vctrl, so
the switches share almost no charge with vctrl. The reference is 118 kΩ from vdd into a diode. icp1 and icp0
select 5, 7, 10 or 14 fins of its copy, which biases the sources, the follower and the trim fingers, so all of
them follow the code and the resistor spread. The sources are 44 fins at 60 nm and the switches 12 fins. `en`
low opens both switches and steers both currents into the dump. Each trim bit has a p and an n finger (1 to
16 fins). trim5 routes one to its source node, where it is switched with the pump current during the reset
overlap, and the other to the dump. One step is Icp/44 of the overlap.

| Figure (bench/cp_tb.sp, code 10, trim 0) | tt | ss | ff |
|---|---|---|---|
| Up / down current at 0.35 V (µA) | 14.99 / 15.03 | 10.47 / 10.37 | 22.31 / 22.72 |
| Worst change over vctrl 0.15 to 0.55 V | 8.1 % | 8.1 % | 9.4 % |
| Charge error, equal 35 ps pulses, at 0.15 / 0.35 / 0.55 V (ps of Icp) | 3.8 / 0.4 / -3.0 | 4.7 / 1.2 / -2.7 | 3.3 / -0.5 / -3.5 |
| Trim step for a 35 ps overlap; range (ps) | 0.80; ±24.9 | 0.78; ±24.1 | 0.81; ±25.0 |

With a 10 mV draw on every device, six seeds at tt spread the up current from 12.9 to 23.8 µA and the down
current from 7.4 to 31 µA, because the bias and source devices sit in weak inversion and each instance gets
one draw whatever its fin count. That exceeds the trim range and is open.

## Loop filter

C1 is 1 pF to vssr. While preset is high, a pass gate ties vctrl to a 72 kΩ / 72 kΩ divider, and psel adds
84 kΩ from vdd for 0.65 vdd. An amplifier enabled by preset pulls vctrl up to the tap of an unloaded tenfold
copy of the divider, which settles vctrl from 0 V to within 2 mV in 13 ns at tt (26 ns with psel high). It only
sources, so a preset from above the tap settles on the divider alone, in about 180 ns at tt. The leakage with
preset low is under 0.25 nA at every corner.

## Reference buffer

A 3-fin input inverter drives four paths. refn goes through two inverters and refp through an always-on pass
gate and one inverter, so both leave after two stages and cross together (within 1.6 ps at every corner). ref
goes through three inverters and lags refp by 16.3 ps at tt (19.1 at ss, 14.7 at ff, bench/refbuf_tb.sp),
about one tap buffer, which matches fb's path. refp and refn have ring-node slews of 18 to 23 ps (20 to 80 %).
