MIST-QUAD loop bench, the whole MDLL on transistors at N = 16

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.option seed=21
.temp 25
.param vdd=0.7
.param rspread=1 cspread=1 wire_ff=0.15
.include ../ip/refbuf.sp
.include ../ip/ring_stage.sp
.include ../ip/divider.sp
.include ../ip/pfd.sp
.include ../ip/cp.sp
.include ../ip/lf.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
* bench/loop.py writes the kit's BUFx2 into the run folder
.include kit_buffer.sp
* the whole loop; the settling run's top is bench/behavioural/mist_quad.sp
.include ../ip/ring.sp
.include ../ip/mist_quad.sp
* end of corner

.include nextstage.sp

.param sigma_vt=0.01

* preset codes, set by the script from the band search on the model
.param band3=0
.param band2=0
.param band1=0
.param band0=0
.param icp1=1
.param icp0=0
.param nsel1=1
.param nsel0=0
.param trim_start=0
.param trim5=0
.param trim4=0
.param trim3=0
.param trim2=0
.param trim1=0
.param trim0=0
.param preset_on=1

* reference cycles
.param tref=4n
.param first_edge=1n
.param t_ring_en=0.5n
.param t_inj=9.5n
.param t_release=13.5n

* calibration and step, run by the control section below
.param cal_first=12
.param cal_blank=1
.param cal_span=1
.param cal_decisions=8
.param cal_settle=4
.param settle_min=31
.param hold=16
.param after=16
.param step=20p
.param tstep=1p
.param tstop=600n
.param vdd_start=0
.param cal_until_toggle=0
.csparam cs_vdd={vdd}
.csparam cs_tref={tref}
.csparam cs_first_edge={first_edge}
.csparam cs_cal_first={cal_first}
.csparam cs_cal_blank={cal_blank}
.csparam cs_cal_span={cal_span}
.csparam cs_cal_decisions={cal_decisions}
.csparam cs_cal_settle={cal_settle}
.csparam cs_settle_min={settle_min}
.csparam cs_hold={hold}
.csparam cs_after={after}
.csparam cs_trim_start={trim_start}
.csparam cs_cal_until_toggle={cal_until_toggle}

* supplies, ramped from zero so that the run starts from power-up; uic starts every node at zero, as at
* power-up, and keeps an initial vctrl that the operating point at -40 C may drop. A run that starts from
* the pre-run's settled pump and filter (.ic lines) starts with the supply already up (vdd_start = vdd).
vdd vdd 0 pwl(0 {vdd_start} 0.2n {vdd})
vss vss 0 0

* reference through 50 ohm into a 100 fF pad
* tanh of a sine gives 50 ps edges (10 to 90 %) with no PWL corners, whose breakpoints collapse the
* time step while the ring switches. The step control moves the phase in the middle of a low phase.
.param sharpness=27.98
vstep step_on 0 0
bref refsrc 0 v={vdd/2*(1 + tanh(sharpness*sin(2*pi/tref*(time - first_edge - step*(v(step_on) > 0.5)))))}
rref refsrc refin 50
cref_pad refin 0 {100e-15*cspread}

* static codes at the rails
vband3 band3 0 {band3*vdd}
vband2 band2 0 {band2*vdd}
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vicp1 icp1 0 {icp1*vdd}
vicp0 icp0 0 {icp0*vdd}
vnsel1 nsel1 0 {nsel1*vdd}
vnsel0 nsel0 0 {nsel0*vdd}
vpsel psel 0 0

* sequenced codes, smooth 30 ps edges through kit buffers
bring_en ring_en_src 0 v={vdd/2*(1 + tanh((time - t_ring_en)/8p))}
xring_en ring_en_src vdd vss ring_en BUFx2_ASAP7_75t_R
binj_en inj_en_src 0 v={vdd/2*(1 + tanh((time - t_inj)/8p))}
xinj_en inj_en_src vdd vss inj_en BUFx2_ASAP7_75t_R
bcp_en cp_en_src 0 v={vdd/2*(1 + tanh((time - t_release)/8p))}
xcp_en cp_en_src vdd vss cp_en BUFx2_ASAP7_75t_R
bpreset preset_src 0 v={preset_on*vdd/2*(1 - tanh((time - t_release)/8p))}
xpreset preset_src vdd vss preset BUFx2_ASAP7_75t_R

* trim bits, tanh edges through kit buffers
* The control section moves a bit by setting its old and new levels (0 or 1) and the edge's time in ns,
* trim_delay after its stop. An altered DC level through an RC would step the RC's current at the stop,
* wherever the ring is in its transition, and the truncation test would cut the step there. Here the
* sources' outputs stay smooth, so the edge adds no breakpoint.
.param trim_edge=8p
.param trim_delay=100p
.csparam cs_trim_delay={trim_delay}
vtrim_at trim_at 0 0
vtrim_was5 trim_was5 0 {trim5}
vtrim_set5 trim_set5 0 {trim5}
btrim5 trim5_src 0 v={vdd*(v(trim_was5) + (v(trim_set5) - v(trim_was5))*(1 + tanh((time - 1e-9*v(trim_at))/trim_edge))/2)}
xtrim5 trim5_src vdd vss trim5 BUFx2_ASAP7_75t_R
vtrim_was4 trim_was4 0 {trim4}
vtrim_set4 trim_set4 0 {trim4}
btrim4 trim4_src 0 v={vdd*(v(trim_was4) + (v(trim_set4) - v(trim_was4))*(1 + tanh((time - 1e-9*v(trim_at))/trim_edge))/2)}
xtrim4 trim4_src vdd vss trim4 BUFx2_ASAP7_75t_R
vtrim_was3 trim_was3 0 {trim3}
vtrim_set3 trim_set3 0 {trim3}
btrim3 trim3_src 0 v={vdd*(v(trim_was3) + (v(trim_set3) - v(trim_was3))*(1 + tanh((time - 1e-9*v(trim_at))/trim_edge))/2)}
xtrim3 trim3_src vdd vss trim3 BUFx2_ASAP7_75t_R
vtrim_was2 trim_was2 0 {trim2}
vtrim_set2 trim_set2 0 {trim2}
btrim2 trim2_src 0 v={vdd*(v(trim_was2) + (v(trim_set2) - v(trim_was2))*(1 + tanh((time - 1e-9*v(trim_at))/trim_edge))/2)}
xtrim2 trim2_src vdd vss trim2 BUFx2_ASAP7_75t_R
vtrim_was1 trim_was1 0 {trim1}
vtrim_set1 trim_set1 0 {trim1}
btrim1 trim1_src 0 v={vdd*(v(trim_was1) + (v(trim_set1) - v(trim_was1))*(1 + tanh((time - 1e-9*v(trim_at))/trim_edge))/2)}
xtrim1 trim1_src vdd vss trim1 BUFx2_ASAP7_75t_R
vtrim_was0 trim_was0 0 {trim0}
vtrim_set0 trim_set0 0 {trim0}
btrim0 trim0_src 0 v={vdd*(v(trim_was0) + (v(trim_set0) - v(trim_was0))*(1 + tanh((time - 1e-9*v(trim_at))/trim_edge))/2)}
xtrim0 trim0_src vdd vss trim0 BUFx2_ASAP7_75t_R

* A run that starts with the supply up starts the trim buffers at their levels, so the pump sees its
* starting code from time zero. The rest of the deck (and the buffers' internal drain nodes) still starts
* at zero, which moves each pin by up to 0.33 V for about 10 ps, never across vdd/2, long before cp_en.
* From power-up (vdd_start = 0) these lines are zero, as uic is.
.ic v(trim5)={trim5*vdd_start} v(xtrim5.an)={(1 - trim5)*vdd_start}
.ic v(trim4)={trim4*vdd_start} v(xtrim4.an)={(1 - trim4)*vdd_start}
.ic v(trim3)={trim3*vdd_start} v(xtrim3.an)={(1 - trim3)*vdd_start}
.ic v(trim2)={trim2*vdd_start} v(xtrim2.an)={(1 - trim2)*vdd_start}
.ic v(trim1)={trim1*vdd_start} v(xtrim1.an)={(1 - trim1)*vdd_start}
.ic v(trim0)={trim0*vdd_start} v(xtrim0.an)={(1 - trim0)*vdd_start}

* device under test and its loads
xdut vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near mist_quad
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
cclk clk_ref vss {2e-15*cspread}
cfbs fb_slow vss {1e-15*cspread}
cbb bb vss {1e-15*cspread}
cnear near vss {1e-15*cspread}

* ngspice holds every node of a long run in memory, so only what the script reads is kept
.save v(xdut.ref) v(xdut.fb) v(ck0) v(xdut.vctrl) i(vdd) v(bb) v(near) v(xdut.refp) v(xdut.s4n)
.option method=trap
.tran {tstep} {tstop} uic

.control
set wr_singlescale
set wr_vecnames

* The control stops once a reference cycle, in the middle of the low phase, where bb holds the
* decision of the last edge. From cycle cal_first it runs the logic's calibration rule on bb with
* shorter spans: after each step it ignores cal_blank samples and counts the next cal_span; a majority
* of ring-early decisions (bb high) lowers trim, ring-late raises it. The first reversal hands the search
* over to tracking without a step, and tracking steps on every decision; with cal_until_toggle set, the
* first reversal (bb has toggled) ends it instead. A rail restores the starting code (trim_start, whose
* sign and magnitude bits are trim5 to trim0) and ends it, and so does the last of cal_decisions decisions. With no decisions the trim stays at its starting code. The loop then settles
* cal_settle cycles, and at least until cycle settle_min, and holds hold cycles. With after above zero it
* then takes the reference step and runs after cycles more.
let cycle = cs_cal_first
let trim = cs_trim_start
let held = trim
let direction = 0
let since = 0
let ones = 0
let counted = 0
let decisions = 0
let calibrating = cs_cal_decisions gt 0
let tracking = 0
let railed = 0
let t_next = cs_first_edge + cycle*cs_tref - cs_tref/4
set t_stop = "$&t_next"
stop when time > $t_stop
run

while calibrating
  let last = length(time) - 1
  let bb_bit = v(bb)[last] gt cs_vdd/2
  let since = since + 1
  if since gt cs_cal_blank
    let ones = ones + bb_bit
    let counted = counted + 1
  end
  if counted ge cs_cal_span
    let ask = 0
    if ones*2 gt cs_cal_span
      let ask = -1
    end
    if ones*2 lt cs_cal_span
      let ask = 1
    end
    let decisions = decisions + 1
    echo cal_decision cycle $&cycle ones $&ones trim $&trim ask $&ask
    let stepping = 1
    if ask eq 0
      let stepping = 0
    end
    if tracking eq 0
      if ask*direction lt 0
        let tracking = 1
        let stepping = 0
        if cs_cal_until_toggle
          let calibrating = 0
          echo cal_end toggled
        end
      end
    end
    if stepping
      if abs(trim + ask) gt 31
        let calibrating = 0
        let trim = cs_trim_start
        let railed = 1
        echo cal_end rail
      else
        let trim = trim + ask
        let direction = ask
        echo cal_step cycle $&cycle trim $&trim
      end

      * each bit moves from the held code's level to the new one on an edge trim_delay after this stop
      let edge_at = (time[last] + cs_trim_delay)*1e9
      alter vtrim_at dc = $&edge_at
      let level = held lt 0
      alter vtrim_was5 dc = $&level
      let level = trim lt 0
      alter vtrim_set5 dc = $&level
      foreach bit 4 3 2 1 0
        let weight = 2^$bit
        let level = floor(abs(held)/weight) - 2*floor(abs(held)/(2*weight))
        alter vtrim_was$bit dc = $&level
        let level = floor(abs(trim)/weight) - 2*floor(abs(trim)/(2*weight))
        alter vtrim_set$bit dc = $&level
      end
      let held = trim
    end
    if calibrating
      if decisions ge cs_cal_decisions
        let calibrating = 0
        echo cal_end decisions
      end
    end
    let since = 0
    let ones = 0
    let counted = 0
  end
  let cycle = cycle + 1
  let t_next = cs_first_edge + cycle*cs_tref - cs_tref/4
  set t_stop = "$&t_next"
  delete all
  stop when time > $t_stop
  resume

  * a run that stopped short ends the deck, so the script can rerun it at a finer step
  let reached = time[length(time) - 1]
  if reached lt t_next - cs_tref/2
    echo run_stalled at $&reached
    quit 1
  end
end
if cs_cal_decisions eq 0
  echo cal_end none
end
echo cal_trim $&trim

* the code reached and how, for runs that wait on it while this one goes on
echo $&trim $&direction $&tracking $&railed > cal_trim.txt

* settle, hold, step
let hold_start = cycle + cs_cal_settle
if hold_start lt cs_settle_min
  let hold_start = cs_settle_min
end
let step_cycle = hold_start + cs_hold
let t_next = cs_first_edge + step_cycle*cs_tref - cs_tref/4
echo step_at $&t_next
set t_stop = "$&t_next"
delete all
stop when time > $t_stop
resume
if cs_after gt 0
  alter vstep dc = 1
  let t_next = cs_first_edge + (step_cycle + cs_after + 1)*cs_tref
  set t_stop = "$&t_next"
  delete all
  stop when time > $t_stop
  resume
end
wrdata loop.txt v(xdut.ref) v(xdut.fb) v(ck0) v(xdut.vctrl) i(vdd) v(bb) v(near) v(xdut.refp) v(xdut.s4n)
.endc
.end
