divider block bench, N = 16 at 4 GHz with a restart on ref

* corner
.param vdd=0.7 rspread=1 cspread=1 wire_ff=0.15
.param sigma_vt=0
.temp 25
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

* ring period, 250p for N = 16 (333.333p for nsel 00, 285.714p for nsel 01)
.param period=250p ref_period=4n ref_delay=1.04n edge=20p
.include ../ip/divider.sp
.option method=trap
.option seed=1

* supplies, with an ammeter on the divider
Vsupply vdd 0 {vdd}
Vmeter vdd vdd_divider 0

* reference, 250 MHz through 50 ohm with 50 ps edges
Vref ref_source 0 pulse(0 {vdd} {ref_delay} 62.5p 62.5p {ref_period/2-62.5p} {ref_period})
Rref ref_source ref 50

* codes
Vnsel1 nsel1 0 {vdd}
Vnsel0 nsel0 0 0
Vinj inj_source 0 pwl(0 0 10n 0 10.05n {vdd})
Rinj inj_source inj_en 200

* ring model
* A delay-line ring at 4 GHz with the live mux in front, so that the forced
* window stops it and r0 restarts it as in the chip. The start term fills the
* line with a high level for the first half period. The 5 ps filter keeps the
* edges from sharpening on every turn, and the first line is shortened by its
* delay.
Bmux ring_in 0 V = time < {period/2} ? {vdd} : max(0, min(1, v(sel)/{vdd}))*v(ref) + (1 - max(0, min(1, v(sel)/{vdd})))*({vdd} - v(ring_s4p))
Bstage1 ring_a 0 V = {vdd/2}*(1 + tanh(40*(v(ring_in) - {vdd/2})))
Rfilter ring_a ring_f 5k
Cfilter ring_f 0 1f
Ebuffer1 ring_g 0 ring_f 0 1
Tquarter1 ring_g 0 ring_s2p 0 Z0=50 TD={period/4 - 5p*ln(2)}
Rterm1 ring_s2p 0 50
Ebuffer2 ring_b 0 ring_s2p 0 1
Tquarter2 ring_b 0 ring_s4p 0 Z0=50 TD={period/4}
Rterm2 ring_s4p 0 50

* phase buffers, 20 ps edges through 200 ohm
* Each buffer slews a 1 fF node at a fixed current, which gives linear edges
* and a lag near half the edge, like the ring's output buffers. The 100k
* resistors only give the operating point a path.
Bring_s2n ring_s2n 0 V = {vdd} - v(ring_s2p)
Bring_s4n ring_s4n 0 V = {vdd} - v(ring_s4p)
Bslew_ck 0 ck_slew I = {vdd/edge*0.6*1f}*tanh((v(ring_s4n) - v(ck_slew))/0.02)
Rhold_ck ring_s4n ck_slew 100k
Cslew_ck ck_slew 0 1f
Ebuffer_ck ck_drive 0 ck_slew 0 1
Rck ck_drive ck 200
Bslew_open 0 open_slew I = {vdd/edge*0.6*1f}*tanh((v(ring_s2n) - v(open_slew))/0.02)
Rhold_open ring_s2n open_slew 100k
Cslew_open open_slew 0 1f
Ebuffer_open open_drive 0 open_slew 0 1
Rck_open open_drive ck_open 200
Bslew_close 0 close_slew I = {vdd/edge*0.6*1f}*tanh((v(ring_s2p) - v(close_slew))/0.02)
Rhold_close ring_s2p close_slew 100k
Cslew_close close_slew 0 1f
Ebuffer_close close_drive 0 close_slew 0 1
Rck_close close_drive ck_close 200

* device under test
Xdivider ck ck_open ck_close ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd_divider 0 divider

* loads: the live mux gates, the PFD and sampler, the logic
Nmux_ref_n mux_out sel ref_source 0 nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nmux_ref_p mux_out seln ref_source vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nmux_ring_n mux_out seln ring_s4n 0 nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nmux_ring_p mux_out sel ring_s4n vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Cmux mux_out 0 0.5f
Nfb_load_p fb_load fb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfb_load_n fb_load fb 0 0 nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nslow_load_p slow_load fb_slow vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nslow_load_n slow_load fb_slow 0 0 nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* uic, because the delay-line ring has no operating point
.tran 1p 50n 0 1p uic

.control
run
let t_end = time[length(time) - 1]
if t_end < 49.9e-9
  echo "error: transient stopped at $&t_end"
  quit 1
end
let mid = v(vdd)[0]/2
let low = 0.4*mid
let high = 1.6*mid

* ring and reference periods, and N from them
meas tran t_ck_a when v(ck)=$&mid rise=1 td=2n
meas tran t_ck_b when v(ck)=$&mid rise=21 td=2n
meas tran t_ref_a when v(ref)=$&mid rise=1
meas tran t_ref_b when v(ref)=$&mid rise=2
let t_ring = (t_ck_b - t_ck_a)/20
let t_ref = t_ref_b - t_ref_a
let ratio = floor(t_ref/t_ring + 0.5)

* idle: no window and no fb before inj_en
* The restart flops start from uic in any state, and the first ref rising
* edge clears armed, so the idle check starts at 2 ns.
meas tran sel_idle_max max v(sel) from=2n to=10n
meas tran fb_idle_max max v(fb) from=2n to=10n

* restart: forced window from the ref falling edge before r0
meas tran t_force when v(sel)=$&mid rise=1 td=2n
meas tran t_force_end when v(sel)=$&mid fall=1 td=2n
let before_force = t_force - 2e-9
meas tran t_ref_fall when v(ref)=$&mid fall=1 td=$&before_force
meas tran t_r0 when v(ref)=$&mid rise=1 td=$&t_force
let after_r0 = t_r0 + 1e-9
meas tran t_r1 when v(ref)=$&mid rise=1 td=$&after_r0
meas tran fb_force_max max v(fb) from=$&t_force to=$&t_force_end
meas tran t_release when v(xdivider.force)=$&mid fall=1 td=$&t_r0
meas tran t_first_close when v(ck_close)=$&mid rise=1 td=$&t_r0

* normal windows, the first and the sixth
meas tran t_open1 when v(sel)=$&mid rise=2 td=2n
meas tran t_close1 when v(sel)=$&mid fall=2 td=2n
meas tran t_open2 when v(sel)=$&mid rise=3 td=2n
meas tran t_open3 when v(sel)=$&mid rise=4 td=2n
meas tran t_open4 when v(sel)=$&mid rise=5 td=2n
meas tran t_open5 when v(sel)=$&mid rise=6 td=2n
meas tran t_open6 when v(sel)=$&mid rise=7 td=2n
meas tran t_close6 when v(sel)=$&mid fall=7 td=2n
meas tran t_open7 when v(sel)=$&mid rise=8 td=2n
let before_open1 = t_open1 - 100e-12
let before_open6 = t_open6 - 100e-12
meas tran t_ck1 when v(ck)=$&mid rise=1 td=$&before_open1
meas tran t_ck6 when v(ck)=$&mid rise=1 td=$&before_open6
meas tran t_ck_open6 when v(ck_open)=$&mid rise=1 td=$&before_open6
meas tran t_ck_close6 when v(ck_close)=$&mid rise=1 td=$&t_ck6
meas tran t_seln_fall6 when v(seln)=$&mid fall=1 td=$&before_open6
meas tran t_seln_rise6 when v(seln)=$&mid rise=1 td=$&t_ck6
meas tran t_fb6 when v(fb)=$&mid rise=1 td=$&before_open6
meas tran sel_rise trig v(sel) val=$&low rise=7 td=2n targ v(sel) val=$&high rise=7 td=2n
meas tran sel_fall trig v(sel) val=$&high fall=7 td=2n targ v(sel) val=$&low fall=7 td=2n
meas tran seln_fall trig v(seln) val=$&high fall=7 td=2n targ v(seln) val=$&low fall=7 td=2n
meas tran seln_rise trig v(seln) val=$&low rise=7 td=2n targ v(seln) val=$&high rise=7 td=2n

* window spacing, exactly N ring cycles from r0 on
let restart_cycles = (t_ck1 - t_r0)/t_ring
let spacing = vector(6)
let spacing[0] = (t_open2 - t_open1)/t_ring
let spacing[1] = (t_open3 - t_open2)/t_ring
let spacing[2] = (t_open4 - t_open3)/t_ring
let spacing[3] = (t_open5 - t_open4)/t_ring
let spacing[4] = (t_open6 - t_open5)/t_ring
let spacing[5] = (t_open7 - t_open6)/t_ring
let spacing_err = maximum(abs(spacing - ratio))
let count_ok = (spacing_err lt 0.1) and (abs(restart_cycles - ratio) lt 0.5)

* fb_slow, ring / (8 N), from one half period
meas tran t_slow1 when v(fb_slow)=$&mid cross=1 td=$&t_r1
meas tran t_slow2 when v(fb_slow)=$&mid cross=2 td=$&t_r1
let slow_cycles = 2*(t_slow2 - t_slow1)/t_ring
let slow_ok = abs(slow_cycles - 8*ratio) lt 0.5

* supply over four reference cycles in lock, and free-running before inj_en
let t_idd_end = t_r1 + 4*t_ref
meas tran idd_avg avg i(Vmeter) from=$&t_r1 to=$&t_idd_end
meas tran idd_free_avg avg i(Vmeter) from=2n to=10n

let ring_period_ps = t_ring*1e12
let open_ps = (t_open6 - t_ck6)*1e12
let close_ps = (t_close6 - t_ck6)*1e12
let open_delay_ps = (t_open6 - t_ck_open6)*1e12
let close_delay_ps = (t_close6 - t_ck_close6)*1e12
let skew_open_ps = (t_seln_fall6 - t_open6)*1e12
let skew_close_ps = (t_seln_rise6 - t_close6)*1e12
let fb_delay_ps = (t_fb6 - t_ck6)*1e12
let first_open_ps = (t_open1 - t_ck1)*1e12
let first_close_ps = (t_close1 - t_ck1)*1e12
let centre_r1_ps = ((t_open1 + t_close1)/2 - t_r1)*1e12
let force_ps = (t_force - t_ref_fall)*1e12
let force_end_ps = (t_force_end - t_r0)*1e12
let release_ps = (t_first_close - t_release)*1e12
let fb_force_mv = fb_force_max*1e3
let sel_rise_ps = sel_rise*1e12
let sel_fall_ps = sel_fall*1e12
let seln_rise_ps = seln_rise*1e12
let seln_fall_ps = seln_fall*1e12
let sel_idle_mv = sel_idle_max*1e3
let fb_idle_mv = fb_idle_max*1e3
let idd_ua = idd_avg*1e6
let idd_free_ua = idd_free_avg*1e6
let power_uw = idd_ua*2*mid
echo "ring_period_ps = $&ring_period_ps"
echo "n_ratio = $&ratio"
echo "open_ps = $&open_ps"
echo "close_ps = $&close_ps"
echo "open_delay_ps = $&open_delay_ps"
echo "close_delay_ps = $&close_delay_ps"
echo "first_open_ps = $&first_open_ps"
echo "first_close_ps = $&first_close_ps"
echo "centre_r1_ps = $&centre_r1_ps"
echo "force_ps = $&force_ps"
echo "force_end_ps = $&force_end_ps"
echo "release_ps = $&release_ps"
echo "restart_cycles = $&restart_cycles"
echo "spacing_err_cycles = $&spacing_err"
echo "count_ok = $&count_ok"
echo "skew_open_ps = $&skew_open_ps"
echo "skew_close_ps = $&skew_close_ps"
echo "sel_rise_ps = $&sel_rise_ps"
echo "sel_fall_ps = $&sel_fall_ps"
echo "seln_rise_ps = $&seln_rise_ps"
echo "seln_fall_ps = $&seln_fall_ps"
echo "fb_delay_ps = $&fb_delay_ps"
echo "fb_force_mv = $&fb_force_mv"
echo "sel_idle_mv = $&sel_idle_mv"
echo "fb_idle_mv = $&fb_idle_mv"
echo "slow_cycles = $&slow_cycles"
echo "slow_ok = $&slow_ok"
echo "idd_ua = $&idd_ua"
echo "idd_free_ua = $&idd_free_ua"
echo "power_uw = $&power_uw"
.endc
.end
