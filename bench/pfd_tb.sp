* PFD bench: up/dn charge versus phase error, reset width, near window, bb threshold, enable

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/pfd.sp
* end of corner

.param sigma_vt=0
.csparam vdd={vdd}

* refining runs
* With refine_shared=1 the near_hi points move beside the bb points, and each refining run stops at
* refine_stop. The model bench uses this, as it reads only the edges here. The cycle before near_hi then
* takes the error of cycle 10, which comes before near_hi in the full runs, because near_hi moved by
* 0.3 ps when its points followed the near_lo points directly.
* The shared runs also leave out cycle 1 and start with the error of cycle 2, so each point keeps the
* history it has in the full runs. Their cycles and the enable come one period earlier.
* Both latches have settled 1 ns after the ref edge and hold until the next one, so the model bench
* reads them there (read_after) and ends the sweep at sweep_stop, just after cycle 15 is read.
.param refine_shared=0
.param refine_stop=60.6n
.param sweep_stop=60.6n
.param read_after=3.5n
.csparam refine_shared={refine_shared}
.csparam refine_stop={refine_stop}
.csparam sweep_stop={sweep_stop}
.csparam read_after={read_after}

* phase error of fb against ref in each reference cycle (ps)
* Cycles 1 and 2 come before the enable, cycles 3 to 15 are the sweep.
.param e1=20 e2=-20
.csparam lead_error={e2}
.param e3=-60 e4=-40 e5=-30 e6=-20 e7=-10 e8=-3 e9=0
.param e10=3 e11=10 e12=20 e13=30 e14=40 e15=60

* supply and enable
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 6.2n 0 6.25n {vdd})
Ren en_src en 50

* reference, rising through half swing at 1 ns + 4 ns * (cycle - 1)
* Edges are 0 to 100 % ramps here and in fb.
Vref ref_src 0 pulse(0 {vdd} 0.975n 50p 50p 1.95n 4n)
Rref ref_src ref 50

* fb, one 100 ps pulse per cycle from a chain of single-shot sources
Vfb1 fb_src fb_1 pulse(0 {vdd} {1n+e1*1p-10p} 20p 20p 80p 1)
Vfb2 fb_1 fb_2 pulse(0 {vdd} {5n+e2*1p-10p} 20p 20p 80p 1)
Vfb3 fb_2 fb_3 pulse(0 {vdd} {9n+e3*1p-10p} 20p 20p 80p 1)
Vfb4 fb_3 fb_4 pulse(0 {vdd} {13n+e4*1p-10p} 20p 20p 80p 1)
Vfb5 fb_4 fb_5 pulse(0 {vdd} {17n+e5*1p-10p} 20p 20p 80p 1)
Vfb6 fb_5 fb_6 pulse(0 {vdd} {21n+e6*1p-10p} 20p 20p 80p 1)
Vfb7 fb_6 fb_7 pulse(0 {vdd} {25n+e7*1p-10p} 20p 20p 80p 1)
Vfb8 fb_7 fb_8 pulse(0 {vdd} {29n+e8*1p-10p} 20p 20p 80p 1)
Vfb9 fb_8 fb_9 pulse(0 {vdd} {33n+e9*1p-10p} 20p 20p 80p 1)
Vfb10 fb_9 fb_10 pulse(0 {vdd} {37n+e10*1p-10p} 20p 20p 80p 1)
Vfb11 fb_10 fb_11 pulse(0 {vdd} {41n+e11*1p-10p} 20p 20p 80p 1)
Vfb12 fb_11 fb_12 pulse(0 {vdd} {45n+e12*1p-10p} 20p 20p 80p 1)
Vfb13 fb_12 fb_13 pulse(0 {vdd} {49n+e13*1p-10p} 20p 20p 80p 1)
Vfb14 fb_13 fb_14 pulse(0 {vdd} {53n+e14*1p-10p} 20p 20p 80p 1)
Vfb15 fb_14 0 pulse(0 {vdd} {57n+e15*1p-10p} 20p 20p 80p 1)
Rfb fb_src fb 200

* refp minus ring-node delay at the bb inputs in each cycle (ps)
.param b1=20 b2=-20
.param b3=-60 b4=-40 b5=-30 b6=-20 b7=-10 b8=-3 b9=0
.param b10=3 b11=10 b12=20 b13=30 b14=40 b15=60

* bb inputs through 50 ohm, 0 to 100 % ramps of 33 ps (20 ps from 20 to 80 %)
.param ring_edge=33p
.param refp_edge=33p
Vring ring_src 0 pulse(0 {vdd} {1n-ring_edge/2} {ring_edge} {ring_edge} {125p-ring_edge} 250p)
Rring ring_src ring_node 50

* refp, one 2 ns pulse per cycle, rising through half swing at 1 ns + 4 ns * (cycle - 1) + b
Vrefp1 refp_src refp_1 pulse(0 {vdd} {1n+b1*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp2 refp_1 refp_2 pulse(0 {vdd} {5n+b2*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp3 refp_2 refp_3 pulse(0 {vdd} {9n+b3*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp4 refp_3 refp_4 pulse(0 {vdd} {13n+b4*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp5 refp_4 refp_5 pulse(0 {vdd} {17n+b5*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp6 refp_5 refp_6 pulse(0 {vdd} {21n+b6*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp7 refp_6 refp_7 pulse(0 {vdd} {25n+b7*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp8 refp_7 refp_8 pulse(0 {vdd} {29n+b8*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp9 refp_8 refp_9 pulse(0 {vdd} {33n+b9*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp10 refp_9 refp_10 pulse(0 {vdd} {37n+b10*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp11 refp_10 refp_11 pulse(0 {vdd} {41n+b11*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp12 refp_11 refp_12 pulse(0 {vdd} {45n+b12*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp13 refp_12 refp_13 pulse(0 {vdd} {49n+b13*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp14 refp_13 refp_14 pulse(0 {vdd} {53n+b14*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Vrefp15 refp_14 0 pulse(0 {vdd} {57n+b15*1p-refp_edge/2} {refp_edge} {refp_edge} {2n-refp_edge} 1)
Rrefp refp_src refp 50

Xpfd ref fb ring_node refp en up upb dn dnb bb near vdd 0 pfd

* dummy load for the other ring nodes, driven like ring_node so that the loads compare
Vtap tap_src 0 pulse(0 {vdd} {1n-ring_edge/2} {ring_edge} {ring_edge} {125p-ring_edge} 250p)
Rtap tap_src tap 50
Ntap_p tap_out tap vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ntap_n tap_out tap 0 0 nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_tap_out tap_out 0 {wire_ff*cspread*1e-15}

* loads: a 3-fin inverter for each pump switch gate, 2-fin for the logic
.subckt gate_load in vdd vss fins=3
Nload_p out in vdd vdd pmos_lvt l=20n nfin={fins} delvtrand={agauss(0,sigma_vt,1)}
Nload_n out in vss vss nmos_lvt l=20n nfin={fins} delvtrand={agauss(0,sigma_vt,1)}
Cw_out out vss {wire_ff*cspread*1e-15}
.ends gate_load
Xload_up up vdd 0 gate_load fins=3
Xload_upb upb vdd 0 gate_load fins=3
Xload_dn dn vdd 0 gate_load fins=3
Xload_dnb dnb vdd 0 gate_load fins=3
Xload_bb bb vdd 0 gate_load fins=2
Xload_near near vdd 0 gate_load fins=2

.option method=trap
* The operating point does not converge at ss and -40 C, so the run starts from
* zero. Everything has settled before the first ref edge at 1 ns.
.tran 1p 60.6n 0 1p uic

.control
let supply = vdd
let half = supply / 2
let period = 4n

* sweep, one error value per cycle from cycle 3 on
if refine_shared eq 1
  tran 1p $&sweep_stop 0 1p uic
else
  run
end
let errs = vector(13) * 0
let k = 0
foreach value -60 -40 -30 -20 -10 -3 0 3 10 20 30 40 60
  let errs[k] = $value
  let k = k + 1
end
let updn = vector(13) * 0
let near_at = vector(13) * 0
let bb_at = vector(13) * 0
let failed = 0
let k = 0
foreach tag m60 m40 m30 m20 m10 m3 0 p3 p10 p20 p30 p40 p60
  let t_ref = 1n + (k + 2) * period
  let t_from = t_ref - 0.2n
  let t_read = t_ref + read_after
  let width_up = -1
  let width_dn = -1
  meas tran width_up trig v(up) val=$&half td=$&t_from rise=1 targ v(up) val=$&half td=$&t_from fall=1
  meas tran width_dn trig v(dn) val=$&half td=$&t_from rise=1 targ v(dn) val=$&half td=$&t_from fall=1
  meas tran near_level find v(near) at=$&t_read
  meas tran bb_level find v(bb) at=$&t_read
  if width_up lt 0 | width_dn lt 0 | width_up gt 1n | width_dn gt 1n
    let failed = failed + 1
  end
  let updn[k] = (width_up - width_dn) * 1e12
  let near_at[k] = near_level gt half
  let bb_at[k] = bb_level gt half
  let value = updn[k]
  echo "updn_ps_$tag = $&value"
  if k eq 6
    let reset_ps = (width_up + width_dn) / 2 * 1e12
  end
  let k = k + 1
end
let first_err_ps = updn[0] - errs[0]

* monotonic, gain and worst error
let monotonic = 1
let worst_ps = 0
let k = 0
while k lt 13
  if k gt 0
    if updn[k] le updn[k - 1]
      let monotonic = 0
    end
  end
  let miss = abs(updn[k] - errs[k])
  if miss gt worst_ps
    let worst_ps = miss
  end
  let k = k + 1
end
let gain_zero = (updn[7] - updn[5]) / 6
let offset_ps = updn[6]
echo "updn_monotonic = $&monotonic"
echo "updn_gain_at_zero = $&gain_zero"
echo "updn_offset_ps = $&offset_ps"
echo "updn_worst_err_ps = $&worst_ps"
echo "reset_ps = $&reset_ps"
echo "first_err_ps = $&first_err_ps"

* pump drive at zero error: full swing, skew of each complementary pair
let t_zero = 1n + 8 * period - 0.2n
let t_end = t_zero + 1n
meas tran up_peak max v(up) from=$&t_zero to=$&t_end
meas tran dn_peak max v(dn) from=$&t_zero to=$&t_end
meas tran upb_low min v(upb) from=$&t_zero to=$&t_end
meas tran dnb_low min v(dnb) from=$&t_zero to=$&t_end
let swings = vector(4) * 0
let swings[0] = up_peak
let swings[1] = dn_peak
let swings[2] = supply - upb_low
let swings[3] = supply - dnb_low
let swing_pct = 100 * vecmin(swings) / supply
meas tran up_on when v(up)=$&half rise=1 td=$&t_zero
meas tran upb_on when v(upb)=$&half fall=1 td=$&t_zero
meas tran up_off when v(up)=$&half fall=1 td=$&t_zero
meas tran upb_off when v(upb)=$&half rise=1 td=$&t_zero
meas tran dn_on when v(dn)=$&half rise=1 td=$&t_zero
meas tran dnb_on when v(dnb)=$&half fall=1 td=$&t_zero
meas tran dn_off when v(dn)=$&half fall=1 td=$&t_zero
meas tran dnb_off when v(dnb)=$&half rise=1 td=$&t_zero
let skews = vector(4) * 0
let skews[0] = abs(up_on - upb_on)
let skews[1] = abs(up_off - upb_off)
let skews[2] = abs(dn_on - dnb_on)
let skews[3] = abs(dn_off - dnb_off)
let skew_ps = 1e12 * vecmax(skews)
echo "pulse_swing_pct = $&swing_pct"
echo "pair_skew_ps = $&skew_ps"

* enable: up and dn stay low until the first comparison
let t_enable = 8.8n
meas tran idle_up max v(up) from=0.5n to=$&t_enable
meas tran idle_dn max v(dn) from=0.5n to=$&t_enable
let idle_mv = 1000 * max(idle_up, idle_dn)
echo "idle_updn_max_mv = $&idle_mv"

* bb must read 0 for every negative and 1 for every positive sweep value
let bb_wrong = 0
let k = 0
while k lt 13
  if errs[k] lt 0 & bb_at[k] eq 1
    let bb_wrong = bb_wrong + 1
  end
  if errs[k] gt 0 & bb_at[k] eq 0
    let bb_wrong = bb_wrong + 1
  end
  let k = k + 1
end
echo "bb_wrong_decisions = $&bb_wrong"

* bb delay from refp, cycle 2, where refp leads the ring node by 20 ps
let t_refp = 5n - 20p
let t_from = t_refp - 0.2n
let bb_fall = -1
meas tran bb_fall when v(bb)=$&half fall=1 td=$&t_from
if bb_fall lt t_refp | bb_fall gt t_refp + 0.5n
  let failed = failed + 1
end
let bb_delay_ps = (bb_fall - t_refp) * 1e12
echo "bb_delay_ps = $&bb_delay_ps"

* input charge of a rising edge as a capacitance, ring edge at 35.25 ns with refp low, refp edge at 33 ns
let q_ring = 1
let q_refp = 1
let q_tap = 1
meas tran q_ring integ i(vring) from=35.2n to=35.34n
meas tran q_refp integ i(vrefp1) from=32.95n to=33.09n
meas tran q_tap integ i(vtap) from=35.2n to=35.34n
if q_ring ge 0 | q_refp ge 0 | q_tap ge 0
  let failed = failed + 1
end
let ring_load_ff = -q_ring / supply * 1e15
let refp_load_ff = -q_refp / supply * 1e15
let tap_load_ff = -q_tap / supply * 1e15
let tap_match_pct = 100 * (tap_load_ff - ring_load_ff) / ring_load_ff
echo "ring_node_load_ff = $&ring_load_ff"
echo "refp_load_ff = $&refp_load_ff"
echo "dummy_load_ff = $&tap_load_ff"
echo "dummy_minus_ring_node_pct = $&tap_match_pct"
echo "meas_failures = $&failed"

* brackets for the near edges and the bb threshold from the sweep
* Targets: 0 near_lo, 1 bb, 2 near_hi. A new plot starts with every run, so the
* brackets are carried between runs in shell variables.
let found = vector(3) * 0
let bracket_lo = vector(3) * 0
let bracket_hi = vector(3) * 0
let k = 0
while k lt 12
  if found[0] eq 0 & near_at[k] eq 0 & near_at[k + 1] eq 1
    let bracket_lo[0] = errs[k]
    let bracket_hi[0] = errs[k + 1]
    let found[0] = 1
  end
  if found[1] eq 0 & bb_at[k] eq 0 & bb_at[k + 1] eq 1
    let bracket_lo[1] = errs[k]
    let bracket_hi[1] = errs[k + 1]
    let found[1] = 1
  end
  if found[2] eq 0 & found[0] eq 1 & near_at[k] eq 1 & near_at[k + 1] eq 0
    let bracket_lo[2] = errs[k]
    let bracket_hi[2] = errs[k + 1]
    let found[2] = 1
  end
  let k = k + 1
end
let found_all = found[0] * found[1] * found[2]
echo "edges_found = $&found_all"
let value = bracket_lo[0]
set lo_0 = "$&value"
let value = bracket_lo[1]
set lo_1 = "$&value"
let value = bracket_lo[2]
set lo_2 = "$&value"
let value = bracket_hi[0]
set hi_0 = "$&value"
let value = bracket_hi[1]
set hi_1 = "$&value"
let value = bracket_hi[2]
set hi_2 = "$&value"

* refine: each run puts four points inside each bracket (cycles 3 to 14, or 2 to 10 when shared)
if found_all eq 1

* shared runs: sweep values one cycle earlier
* The bb sweep holds the same values as the fb sweep, so errs serves for both.
if refine_shared eq 1
  alterparam e1 = $&lead_error
  alterparam b1 = $&lead_error
  let k = 0
  while k lt 13
    let cycle = k + 2
    let value = errs[k]
    alterparam e$&cycle = $&value
    alterparam b$&cycle = $&value
    let k = k + 1
  end
end
repeat 3
  let bracket_lo = vector(3) * 0
  let bracket_hi = vector(3) * 0
  let bracket_lo[0] = $lo_0
  let bracket_lo[1] = $lo_1
  let bracket_lo[2] = $lo_2
  let bracket_hi[0] = $hi_0
  let bracket_hi[1] = $hi_1
  let bracket_hi[2] = $hi_2
  let points = vector(12) * 0
  let j = 0
  while j lt 12
    let target = floor(j / 4)
    let step = (bracket_hi[target] - bracket_lo[target]) / 5
    let points[j] = bracket_lo[target] + step * (j - 4 * target + 1)
    let cycle = j + 3 - 3 * refine_shared * (target eq 2) - refine_shared
    let point = points[j]
    if target eq 1
      alterparam b$&cycle = $&point
    else
      alterparam e$&cycle = $&point
    end
    let j = j + 1
  end
  if refine_shared eq 1
    alterparam e6 = 3
  end
  reset
  if refine_shared eq 1
* The enable moves by alter, which every reset undoes, so each shared run sets it again.
    let en_on = 6.2n - period
    let en_high = en_on + 50p
    alter @ven[pwl] = [ 0 0 $&en_on 0 $&en_high $&supply ]
    tran 1p $&refine_stop 0 1p uic
  else
    run
  end

* levels after each cycle, then the new brackets
  let bracket_lo = vector(3) * 0
  let bracket_hi = vector(3) * 0
  let bracket_lo[0] = $lo_0
  let bracket_lo[1] = $lo_1
  let bracket_lo[2] = $lo_2
  let bracket_hi[0] = $hi_0
  let bracket_hi[1] = $hi_1
  let bracket_hi[2] = $hi_2
  let side = vector(3) * 0
  let side[2] = 1
  let points = vector(12) * 0
  let levels = vector(12) * 0
  let j = 0
  while j lt 12
    let target = floor(j / 4)
    let step = (bracket_hi[target] - bracket_lo[target]) / 5
    let points[j] = bracket_lo[target] + step * (j - 4 * target + 1)
    let t_read = 1n + (j + 2 - 3 * refine_shared * (target eq 2) - refine_shared) * period + read_after
    meas tran near_level find v(near) at=$&t_read
    meas tran bb_level find v(bb) at=$&t_read
    if target eq 1
      let levels[j] = bb_level gt half
    else
      let levels[j] = near_level gt half
    end
    let j = j + 1
  end
  let target = 0
  while target lt 3
    let new_lo = bracket_lo[target]
    let new_hi = bracket_hi[target]
    let moved = 0
    let j = 4 * target
    while j lt 4 * target + 4
      if moved eq 0
        if levels[j] eq side[target]
          let new_lo = points[j]
        else
          let new_hi = points[j]
          let moved = 1
        end
      end
      let j = j + 1
    end
    let bracket_lo[target] = new_lo
    let bracket_hi[target] = new_hi
    let target = target + 1
  end
  let value = bracket_lo[0]
  set lo_0 = "$&value"
  let value = bracket_lo[1]
  set lo_1 = "$&value"
  let value = bracket_lo[2]
  set lo_2 = "$&value"
  let value = bracket_hi[0]
  set hi_0 = "$&value"
  let value = bracket_hi[1]
  set hi_1 = "$&value"
  let value = bracket_hi[2]
  set hi_2 = "$&value"
end

let near_lo_ps = ($lo_0 + $hi_0) / 2
let bb_offset_ps = ($lo_1 + $hi_1) / 2
let near_hi_ps = ($lo_2 + $hi_2) / 2
let near_width_ps = near_hi_ps - near_lo_ps
let resolution_ps = $hi_0 - $lo_0
echo "near_lo_ps = $&near_lo_ps"
echo "near_hi_ps = $&near_hi_ps"
echo "near_width_ps = $&near_width_ps"
echo "bb_offset_ps = $&bb_offset_ps"
echo "edge_resolution_ps = $&resolution_ps"
end
.endc
.end
