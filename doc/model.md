# Loop model

The loop model (`model/`, Python and numpy only) is the MDLL as the logic sees it. It takes the logic's codes
for one reference cycle and returns what the logic samples at the next clk_ref edge. Inside a cycle it works in
continuous time: the ring's phase is integrated from its tuning curve, the divider counts ring cycles, the
mux injects the reference edge, and a tri-state PFD drives the pump into the filter capacitor. The model bench
fits it at the run's corner from short block decks and closes the logic around it in cocotb.

## Time and views

Times are taken where the live mux sees its inputs: the ring's own edge and refp. The PFD sees the same error
plus `path_skew_ps`, which stays 0 until the skew between the PFD's paths and the mux's is measured. A step
runs from one falling edge of the reference to the next, so the comparison and the injection at the rising
edge in its middle belong to it. Codes take effect at the step's falling edge, which is where the PFD takes its
enable and the divider takes its restart request.

## Ring

The ring runs at f(band, vctrl). For each band we keep ln f at a grid of vctrl points and join them with a
monotone cubic (Fritsch and Carlson), extended in straight lines past the grid. Kvco is the slope of the same
curve. `fit_ring` builds this from measured (band, vctrl, frequency) points. Bands measured at every grid
voltage set the curve's shape, and a band measured at fewer voltages takes the shape of its neighbours and is
scaled to its own points. A band with no points takes ln f at each grid voltage from a cubic in band index
through the fully measured bands, because the finger width, and with it ln f, moves smoothly from band to
band. A band outside the measured ones is refused. The model bench measures bands 0, 5, 10 and 15 at five
voltages: 0.15 and 0.25 V, the two preset taps (vdd/2 and 0.65 vdd, where the band search and the gain count
read the ring) and 0.55 V.

At tt (model bench run `modelfit_before_tt`, schematic) the other twelve bands' own decks at the two taps
lie within 0.7 % of the four-band fit (the worst is band 4 at 0.35 V, where the fit reads 0.66 % low).

The curve is an S. The floor finger holds the low end and the pull-up limits the top, so nearly all the tuning
sits between 0.2 and 0.45 V.

## Divider and injection

The divider counts ring cycles. With injection on, the window for the replaced edge (due at t_fb, N cycles
after the last injected edge) opens at t_fb - T/4 + d_open at the ring node. The injected edge then comes at
the first moment inside the window when refp is high:

| Case | Injected edge | inj_err_ps |
|---|---|---|
| Reference before the opening, refp still high | at the opening (clamped) | T/4 - d_open early |
| Reference after the opening | at the reference edge (the ring waits) | the full error |
| refp already low at the opening | at the next reference edge | the wait, and the cycle counts as a slip |

The window's close is timed from the injected edge itself, so a late reference is never clamped and holds the
ring until it arrives. inj_err_ps is the injected cycle's length minus the ring's own period (t_inj - t_fb), so
it is negative when the injected cycle is short. A reference cycle slips when it holds other than one injected
edge, for example a ring so slow that refp has fallen when the window opens, or one over twice too fast that
gets two injected edges.

When inj_en rises, the ring is stopped from the next falling edge and restarts on the following rising edge r0
with the divider's count cleared, so the first window is centred N cycles after a reference edge. fb_slow is the
divider's count of ring cycles divided by 8N, read at the reference edge. With injection off it carries the
free-running frequency to the band search.

## PFD, pump and filter

The PFD is tri-state. It takes cp_en at a falling edge, so its first comparison is the next rising edge, and it
is held reset while disabled. A comparison of fb against ref with e = t_fb - t_ref gives pulses of

    up - down = gain e + w_offset,    each at least the reset overlap t_rst wide,

and the pump moves vctrl by

    dV = [Iup(code, v) up - Idn(code, v) down + Icp (static_error_ps + trim_ps)] / C

Iup and Idn are tables over vctrl for each of the four codes, read from the pump's DC currents and
interpolated in straight lines between 0.15 and 0.55 V. Icp of a code is the mean of the two at 0.35 V.
trim_ps is the signed trim (bit 5 clear adds up charge) times the trim step. The trim fingers share the pump's
bias, so a step is a fixed fraction of every code's current, and it acts for about the reset overlap in lock.
An up pulse that finds no fb keeps charging until one arrives. In lock the charge is zero, so

    e = -(static_error_ps + trim_ps + m(v) t_rst + w_offset) / gain,    m = (Iup - Idn) / Icp

near is set when the comparison's e lies inside the near window. bb is decided at the mux on the ring's own edge
against refp and is true (ring early) when e - path_skew_ps is below the sampler offset. bb therefore asks for a
smaller signed trim when true. While preset is high, vctrl moves exponentially to the tap (vdd/2, or 0.65 vdd with
psel), with the amplifier's time constant from below and the divider's alone from above.

## Fit

The model bench (`bench/model.py`) runs these decks at the run's corner, every device at its nominal threshold,
one deck at a time:

| Deck | What it gives | Read as |
|---|---|---|
| `bench/model_ring_tb.sp`, once for each of bands 0, 5, 10 and 15 | the ring with its buffers and loads, vctrl stepped through five plateaus in one run | ring points, from the mean period of ck0 on each plateau |
| `bench/model_cp_tb.sp` | the pump's DC currents with each switch held on, codes 0 to 3 at 0.15 to 0.55 V, and full trim either way | Iup and Idn tables, trim step |
| `bench/model_lf_tb.sp` | the filter's preset from 0 V and from vdd, psel low and high | taps, preset time constants |
| PFD block deck (`bench/pfd_tb.sp`) | up minus down width over the error, reset width, near edges and bb threshold | PFD parameters |
| divider block bench's own point (`bench.divider.run_point`) | sel against the replaced edge at the ring node, at N = 12, 14 and 16 with band and vctrl from the ring fit | window delays, the mean over N |
| the netlist | every capacitor of `lf` from vctrl to vssr, at the corner's cspread and wire_ff | C |

The PFD and divider decks are the blocks' own benches, so the fit follows any change to those blocks and their
benches. The trim step is the mean per-LSB current of the two sides over Icp, times the reset overlap. The
sampler is taken at the mux's inputs, so `path_skew_ps` is 0. The fitted parameters go to
`model_params.json` in the run folder (`Params.to_json`), and `corner_params` keeps the first-cut figures that
the logic bench runs on.

## Loop gain

A timing error e moves vctrl by Icp e / C, which shortens the next N ring cycles, so
e(k+1) = (1 - beta) e(k) with beta = Kvco Icp Tref² / (N C) and a bandwidth of -ln(1 - beta) fref / 2π. For
example Kvco/f = 3 /V at 4 GHz (12 GHz/V), 15 µA and 1 pF give beta = 0.18 and 7.9 MHz. A reference phase step
is taken up by the next injection at once, so the error after a step of s reads s, then -beta s, then decays by
(1 - beta) a cycle. Here Icp is the mean of Iup and Idn at the lock point times the PFD gain and the pump's
delivery, the share of its DC current that each ps of extra pulse width brings in. The gain deck
(`bench/model_gain_tb.sp`: detector, pump and idle filter with vctrl held, fb placed -20 to +20 ps from ref)
gives the delivery, 0.80 to 0.87 at the sign-off corners. The trim's current is switched with its own side,
so a trimmed side also delivers more per ps.

An injection that removes only a share s of the ring's phase error leaves the rest for the next cycle, and
then e(k+1) = (2 - s - beta) e(k) - (1 - s) e(k - 1), whose larger root sets the decay and the bandwidth.
`injection_share` is 1 (a full reset) until a block deck measures the mux's share.

The model bench takes beta at the lock point of the band and pump code that the logic itself picked in each
cold start. Kvco there is the secant of two plateaus of the ring's deck 20 mV either side of the lock point,
because the spline through the shape plateaus can miss the local slope by a quarter.

## Model bench

The bench fits the model, writes it, and runs the logic bench's cold start (`cold_start` in the logic's cocotb
cases) on the fitted model in Icarus, at N = 12, 14 and 16. Each N starts three times: with no pump offset, and
with 13 ps either way, the largest static error that the loop design expects before trim. The fitted model at
nominal thresholds has almost no offset, so without these the calibration would have nothing to settle. It
prints:

| Figure | Meaning |
|---|---|
| `lock_us` | worst time from reset release to locked over the nine cold starts |
| `cal_us` | worst time from lock until trim stays within one code of its final value |
| `bw_min_mhz`, `bw_max_mhz` | lowest and highest bandwidth over N at the logic's band and pump code |
| `band_n16`, `icp_n16` | the band and pump code that the logic picked at N = 16 with no offset, the loop bench's presets |
| `nNN_band`, `nNN_icp`, `nNN_vctrl_v`, `nNN_kvco_per_f`, `nNN_beta`, `nNN_bw_mhz` | the lock point at each N |
| `nNN_lock_us`, `nNN_cal_us` | the worst of the three cold starts at each N |
| `nNN_open_before_ps`, `nNN_close_after_ps` | the divider's window at the ring node, from its own bench |
| `icp_code2_ua`, `trim_step_ps`, `reset_overlap_ps`, `window_open_delay_ps`, `window_close_delay_ps`, `capacitance_pf` | fitted parameters |
| `gain_icp`, `gain_vctrl_v`, `charge_gain_ua`, `pump_delivery` | the gain deck's code and vctrl, its charge per ps of error and the fitted delivery |
| `cold_start_failures` | checks of the nine cold starts that failed |

It also writes `presets.json` in its run folder, with the band and pump code for each N:

    {"corner": "tt", "wire_ff": 0.15, "presets": {"12": {"band": 0, "icp": 2}, ...}}

## Results

These come from the model bench at each corner, one schematic run each with every device at its nominal
threshold (`.venv/bin/python -m bench.model --corner tt`, and `ss`, `ff`). The ss cold starts with the 13 ps
offsets were run again through the cold starts alone on the same fitted parameters, because that run's bench
still held only the three cold starts without offset.

| Parameter | tt | ss | ff |
|---|---|---|---|
| Icp of codes 0 to 3 (µA) | 7.6, 10.6, 14.9, 20.6 | 5.4, 7.5, 10.6, 14.7 | 11.1, 15.4, 21.7, 29.8 |
| Trim step (ps) | 0.80 | 0.99 | 0.66 |
| Reset overlap (ps) | 37.9 | 47.2 | 31.5 |
| PFD gain, width offset (ps) | 1.046, -0.23 | 1.030, -1.95 | 1.062, 1.38 |
| Near window (ps) | -29.6 / 29.6 | -32.0 / 35.3 | -28.4 / 25.6 |
| bb offset (ps) | 0.13 | 0.28 | 0.11 |
| d_open, d_close (ps) | 2.4, -2.6 | 2.5, 5.7 | 7.5, -7.0 |
| C (pF) | 1.00 | 1.20 | 0.80 |
| Taps (of vdd) | 0.501, 0.651 | 0.501, 0.650 | 0.505, 0.652 |
| Preset time constant from below, psel (ns) | 2.5, 5.0 | 3.5, 6.4 | 2.5, 4.1 |
| Preset time constant from above, psel (ns) | 44, 32 | 62, 46 | 28, 21 |

| N | tt band, icp, vctrl, Kvco/f, beta, MHz | ss | ff |
|---|---|---|---|
| 12 | 0, 2, 0.285 V, 6.19 /V, 0.390, 19.7 | 0, 1, 0.325 V, 6.21 /V, 0.161, 7.0 | 0, 3, 0.212 V, 3.19 /V, 0.515, 28.8 |
| 14 | 0, 2, 0.309 V, 6.04 /V, 0.380, 19.0 | 2, 1, 0.330 V, 5.23 /V, 0.135, 5.8 | 0, 3, 0.259 V, 3.62 /V, 0.581, 34.6 |
| 16 | 0, 3, 0.334 V, 4.70 /V, 0.407, 20.8 | 4, 2, 0.336 V, 4.17 /V, 0.152, 6.6 | 0, 3, 0.293 V, 4.08 /V, 0.651, 41.9 |

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `lock_us` | 3.56 | 3.57 | 3.54 | at most 5 |
| `cal_us` | 1.92 | 1.67 | 2.69 | at most 10 |
| `bw_min_mhz` | 19 | 5.77 | 28.8 | at least 4 |
| `bw_max_mhz` | 20.8 | 6.96 | 41.9 | at most 16 |
| `band_n16`, `icp_n16` | 0, 3 | 4, 2 | 0, 3 | |

The bandwidth leaves the 4 to 16 MHz of the specification's loop rows at tt and at ff. At those corners every
band runs above 4 GHz at the vdd/2 preset, so the search ends in band 0 and the lock points sit low on the steep
part of the S. The gain count reads Kvco between the two taps, on the flatter part above, finds it low and
picks a large pump code (3 at ff, for every N). At ss the lock points sit near vdd/2 and beta stays near 0.15.
This is the design review's case C1 measured on the fitted model.

## Jitter

At ss the model bench also estimates the integrated random jitter at 4 GHz from 10 kHz to 125 MHz
(`model/jitter.py` for the arithmetic and the transfer, `bench/jitter.py` for the decks). It is an estimate, not
a noise transient. The ring's impulse sensitivity comes from 40
small charge kicks (20 aC) and 8 doubled ones in one transient of the free-running ring at 4 GHz, fitted
jointly with the period. Device noise, white and flicker, comes from `.noise` at 64 frozen points of the cycle
with the sparse solver, and the two combine into the ring's phase noise (Hajimiri's model). The MDLL's
transfer resets the ring's phase each reference cycle and adds the loop's ramp, u(k+1) = u(k) - beta e(k)
+ g q(k), with the aliases summed. The reference buffer's noise passes at unity, and the pump's current noise
is windowed by the reset overlap and reaches the ring through Kvco.

| Source (schematic, nominal devices, `python -m bench.jitter`) | ss | ss, doubled wires | tt |
|---|---|---|---|
| Ring (ps) | 1.49 | 1.10 | 1.68 |
| Reference buffer (ps) | 0.15 | 0.18 | 0.16 |
| Pump (ps) | 0.20 | 0.15 | 0.17 |
| Total (ps) | 1.51 | 1.13 | 1.70 |

`doc/img/phase_noise_ss.png` shows the parts by source at ss. The output buffers, divider, detector and supply
are not in the estimate, and no mismatch seed is drawn.

## Tests

`tests/test_model.py` and `tests/test_model_fit.py` hold the known answers: beta and the bandwidth from the
numbers above, the decay after a small phase step, the steady error from a static offset and a trim, bb changing
sign between two adjacent trim codes, a late reference held and an early one clamped at the window's opening
(cases R3 and C5), 200 ring phases at release at N = 12, 14 and 16 with vctrl inside 0.15 to 0.55 V and no
slip after the first N cycles (case DR1), and fb_slow at ring/(8N). The fit tests put known pump currents, PFD
figures, windows, taps and a filter netlist in and check the parameters that come out, and the ring plateau
reader against a square wave of known frequency. Garbled parameters, codes, ring points and deck values must
raise.
