MIST-QUAD ring start-up bench, no initial condition

* corner
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40
.param vdd=0.665
.param rspread=1.2 cspread=1.2 wire_ff=0.15
.include ../ip/ring_stage.sp
.include ../ip/outbuf.sp
.include ../ip/tapbuf.sp
.include ../ip/refbuf.sp
.include ../ip/divider.sp
* end of corner

.include ../ip/ring.sp
.include nextstage.sp

* Start ways: 1 ring_en with the supply up, 2 supply ramp with ring_en high,
* 3 the divider's forced window, released by the reference's rising edge.
.param way=1
.param sigma_vt=0.01
.param ratio=2
.param band3_bit=0
.param band2_bit=0
.param band1_bit=0
.param band0_bit=0
.param ramp=200p
.param enable_at=0.6n
.param release_at=1.6n
.param ref_rise=0.3n
.param step=2.5p
.param stop=4n

* early stop, run by the control section below
.param stop_settled=1
.param swing=0.665
.param check_from=0.2n
.param check_every=25p
.csparam cs_way={way}
.csparam cs_ramp={ramp}
.csparam cs_enable_at={enable_at}
.csparam cs_release_at={release_at}
.csparam cs_stop={stop}
.csparam cs_step={step}
.csparam cs_stop_settled={stop_settled}
.csparam cs_swing={swing}
.csparam cs_check_from={check_from}
.csparam cs_check_every={check_every}

* supply
* A raised-cosine ramp has no corner for the solver to land on while the ring is already turning.
bvdd vdd 0 v = {vdd}*0.5*(1 - cos(pi*min(time, {ramp})/{ramp}))
vss vss 0 0

* vctrl held at the filter's preset tap, half the supply above the ring ground
bvctrl vctrl_source vssr v = (v(vdd) - v(vssr))/2
rctrl vctrl_source vctrl 100

* codes, N = 16
vband3 band3 0 {band3_bit*vdd}
vband2 band2 0 {band2_bit*vdd}
vband1 band1 0 {band1_bit*vdd}
vband0 band0 0 {band0_bit*vdd}
vnsel1 nsel1 0 {vdd}
vnsel0 nsel0 0 0

* ring_en through a kit buffer
.if (way == 2)
ren ring_en_source vdd 1
.else
bring_en ring_en_source 0 v = v(vdd)/2*(1 + tanh((time - {enable_at})/8e-12))
.endif
xring_en ring_en_source vdd vss ring_en BUFx2_ASAP7_75t_R

* Reference through 50 ohm, tanh of a sine at 250 MHz rising at ref_rise, with inj_en low. The divider's
* restart flops power up forcing the window, so ring_en rises after the first reference edge has cleared
* them. For the forced window the reference instead falls with inj_en low to clear the restart flops,
* rises, falls again with inj_en high to force the window, and rises at release_at. One ns later, while
* it is high and flat, it hands over to the 250 MHz train.
.param edge=22.8p
.param clear_fall=0.3n
.param clear_rise=0.6n
.param inj_at=0.75n
.param force_fall={release_at - 0.7n}
.param handover={release_at + 1n}
.if (way == 3)
bref refin_source 0 v = v(vdd)*0.25*(1 - tanh((time - {handover})/{edge}))
+ *(2 - tanh((time - {clear_fall})/{edge}) + tanh((time - {clear_rise})/{edge})
+ - tanh((time - {force_fall})/{edge}) + tanh((time - {release_at})/{edge}))
+ + v(vdd)*0.25*(1 + tanh((time - {handover})/{edge}))*(1 + tanh(28*sin(2*pi/4n*(time - {release_at}))))
binj inj_source 0 v = v(vdd)/2*(1 + tanh((time - {inj_at})/8e-12))
.else
bref refin_source 0 v = v(vdd)*0.5*(1 + tanh(28*sin(2*pi/4n*(time - {ref_rise}))))
vinj inj_source 0 0
.endif
rref refin_source refin 50
xinj inj_source vdd vss inj_en BUFx2_ASAP7_75t_R

* The script adds the top level's reference buffer, ring, buffers and divider with the corner header,
* without the detector, pump and filter, so vctrl is held by the source above.

* output loads
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage

* detector, sampler and logic loads
Nref_load_p ref_load ref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nref_load_n ref_load ref vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfb_load_p fb_load fb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nfb_load_n fb_load fb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nslow_load_p slow_load fb_slow vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nslow_load_n slow_load fb_slow vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Cw_ref_load ref_load vss {wire_ff*cspread*1e-15}
Cw_fb_load fb_load vss {wire_ff*cspread*1e-15}
Cw_slow_load slow_load vss {wire_ff*cspread*1e-15}
cclk_ref clk_ref vss {2e-15*cspread}

.save v(ck0) v(ck90) v(ring_en) v(refp) v(sel)
.option method=trap

* The operating point goes straight to ngspice's transient operating point, which is on by default. With
* the supply at zero at time 0, the direct, gmin and source stepping attempts all fail before it, and they
* took about a third of the bench's CPU time.
.option noopiter gminsteps=0 srcsteps=0
.tran {step} {stop}
.control
set wr_singlescale
set wr_vecnames

* The run pauses every check_every from check_from after the trigger and ends once the bench's start rule
* would accept its end: the last five ck0 rises after the trigger give four full-swing periods within 10 %
* of their median, at most one of them 2 % off, and ck90 lags those rises by a quarter period. The script
* then finds the start in the saved waveform. A ring that never gets there runs to stop.
let level = cs_swing/2
let trigger = cs_ramp
let watching = cs_stop_settled
let t_first = cs_check_from
if cs_way eq 1
  let t_first = t_first + cs_enable_at
end
if cs_way eq 2
  let t_first = t_first + cs_ramp
end
if cs_way eq 3
  let t_first = t_first + cs_release_at
end
if t_first ge cs_stop
  let watching = 0
end

* Pauses count time points rather than compare time, because a stop on time places a breakpoint there
* and changes the waveform. The step never exceeds the deck's step, so a pause never lands past t_next.
let t_next = t_first
let points = ceil(t_next/cs_step)
if watching
  stop after $&points
end
run

while watching
  let n = length(time)
  let reached = time[n - 1]
  if reached ge cs_stop - cs_step/2
    let watching = 0
  end
  * a run that stopped short ends the deck, so the script can rerun it at a finer step
  if watching and (n lt points)
    echo run_stalled at $&reached
    quit 1
  end
  let good = watching and (reached ge t_first)

  * rising crossings of level, interpolated as the script does, zero elsewhere
  if good
    let t0 = time[0, n - 2]
    let span = time[1, n - 1] - t0
    let v0 = v(ck0)[0, n - 2]
    let v1 = v(ck0)[1, n - 1]
    let up = (v0 lt level)*(v1 ge level)
    let ck0_rises = up*(t0 + (level - v0)/(v1 - v0 + 1 - up)*span)
    let v0 = v(ck90)[0, n - 2]
    let v1 = v(ck90)[1, n - 1]
    let up = (v0 lt level)*(v1 ge level)
    let ck90_rises = up*(t0 + (level - v0)/(v1 - v0 + 1 - up)*span)
  end

  * trigger: ring_en's first rise, the ramp's end or refp's first rise at the release
  if good and (cs_way eq 1)
    let v0 = v(ring_en)[0, n - 2]
    let v1 = v(ring_en)[1, n - 1]
    let up = (v0 lt level)*(v1 ge level)
    let edges = up*(t0 + (level - v0)/(v1 - v0 + 1 - up)*span)
    let trigger = vecmin(edges + (edges le 0))
  end
  if good and (cs_way eq 3)
    let v0 = v(refp)[0, n - 2]
    let v1 = v(refp)[1, n - 1]
    let up = (v0 lt level)*(v1 ge level)
    let edges = up*(t0 + (level - v0)/(v1 - v0 + 1 - up)*span)
    let trigger = vecmin(edges + (edges le cs_release_at - 0.3e-9))
  end

  * last five ck0 rises after the trigger, oldest first
  if good
    let rises = ck0_rises*(ck0_rises ge trigger)*(trigger lt 1)
    let last = vector(5)
    let limit = 1
    let index = 4
    while index ge 0
      let limit = vecmax(rises*(rises lt limit))
      let last[index] = limit
      let index = index - 1
    end
    let good = last[0] gt 0
  end

  * settled periods
  if good
    let periods = last[1, 4] - last[0, 3]
    let median = (periods[0] + periods[1] + periods[2] + periods[3] - vecmax(periods) - vecmin(periods))/2
    let drift = abs(periods - median)
    let off = drift gt 0.02*median
    let good = (off[0] + off[1] + off[2] + off[3] le 1) and (vecmax(drift) le 0.1*median)
  end

  * full swing in each of the four cycles
  let index = 0
  while good and (index lt 4)
    let inside = (time ge last[index])*(time le last[index + 1])
    let high = vecmax(v(ck0)*inside)
    let low = vecmin(v(ck0)*inside + (1 - inside))
    let good = (high ge cs_swing - 0.1*cs_swing) and (low le 0.1*cs_swing)
    let index = index + 1
  end

  * fundamental mode, ck90 a quarter period behind the last four rises
  if good
    let lags = 0
    let count = 0
    let index = 1
    while index le 4
      let next = vecmin(ck90_rises*(ck90_rises gt last[index]) + (ck90_rises le last[index]))
      if next lt 1
        let lags = lags + (next - last[index])/median
        let count = count + 1
      end
      let index = index + 1
    end
    let good = count gt 0
  end
  if good
    let good = (lags/count gt 0.125) and (lags/count lt 0.375)
  end

  if good
    let watching = 0
    echo settled_at $&reached
  end
  if watching
    let t_next = t_next + cs_check_every
    delete all
    if t_next lt cs_stop
      let gap = ceil((t_next - reached)/cs_step)
      if gap lt 1
        let gap = 1
      end
      let points = n + gap
      stop after $&points
    else
      let watching = 0
    end
    resume
  end
end

wrdata start.txt v(ck0) v(ck90) v(ring_en) v(refp) v(sel)
quit
.endc
.end
