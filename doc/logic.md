# Logic

`rtl/mist_quad_ctrl.sv` brings the MDLL from reset to lock, sets the band and the pump current, trims the
pump's offset in lock, and watches for loss of lock. It is synthesisable SystemVerilog on one clock, clk_ref
(250 MHz from the reference buffer). rst_n is an active-low asynchronous reset, asserted at once and released
through a two-flop synchroniser. fb_slow, near and bb each pass their own two-flop synchroniser.

## Sequence

Out of reset the ring runs (ring_en high), vctrl is preset to vdd/2, the band is 8 (the middle), and inj_en and
cp_en are low. We then pick the band by counting fb_slow edges, both rising and falling, in windows of
reference cycles with injection off. fb_slow is the ring divided by 8N, so at the target frequency it runs at
fref/8 and gives one edge every four reference cycles. Every change of band is followed by 8 cycles of
settling before a window starts, the first window after reset by 32 and the gain window after the tap
change by 16.

1. Coarse search. Bits 3, 2 and 1 of the band are found by successive approximation with 64-cycle windows
   (16 edges at the target). A trial bit is kept unless the count exceeds 16, because a higher band is faster.
2. Fine count. The band with bit 0 set is counted over 256 cycles (1.02 µs, 64 edges at the target, so one
   edge is 1.6 % of frequency). If this count exceeds 64, bit 0 is cleared at the end of the next step.
3. Gain count. psel moves the preset to 0.65 vdd and the same band is counted again over 256 cycles. The
   difference between the two counts measures Kvco over 0.15 vdd relative to the target frequency, which is
   what sets the loop gain whatever N is, and it picks the pump code in the table below.
4. psel falls, and after 64 cycles, while vctrl returns to vdd/2, inj_en rises, which restarts the divider on a reference edge. One cycle
   later cp_en rises and preset falls. Lock is declared after 32 consecutive cycles of near.
5. In lock the calibration steps the signed trim once every 32 cycles. It ignores bb for 16 cycles after a
   step, while the loop settles, and counts bb over the next 16. A majority of ring-early decisions lowers
   the trim, a majority of ring-late decisions raises it. The search keeps stepping in its first direction
   until the majority reverses, and then it tracks, stepping only on 12 or more decisions of 16 one way.
   cal_done is asserted when tracking starts.

| Edges between the fine and the gain count | icp | Pump fins |
|---|---|---|
| 17 or fewer | 3 | 14 |
| 18 to 24 | 2 (nominal) | 10 |
| 25 to 34 | 1 | 7 |
| 35 or more | 0 | 5 |

The bounds assume Kvco/f = 3 /V at code 2, which gives 20 edges, and sit at the geometric means of the
codes' currents, so Kvco Icp stays within about 1.2 of nominal apart from the count's own quantisation.

## Special cases

A calibration that can't succeed must not cost the lock (design review, cases DR2 and R4). If the search asks
for a step past a trim rail (±31), or near falls for a single cycle while the search is still running, the
trim code held when lock was declared is restored and frozen, and cal_fail is asserted. This happens before
loss of lock is judged in that cycle, and the loss-of-lock count starts afresh, so the loop returns to its
lock point with locked still high. In tracking, near falling is left to the loss-of-lock detector.

Loss of lock is declared when near was low in 8 of the last 16 cycles. locked falls, the sticky flag lost
is set, and the sequence repeats from the coarse search with the trim code it had. A lock not reached within
2048 cycles of inj_en also sets lost and repeats the search.

A write to the N, band or icp register repeats the sequence from the coarse search without setting lost
(case DR9). pin cp_en falls on the same clock edge as nsel changes, so the pump never integrates the
divider's new count. A write of 3 to N is refused: the register keeps its value and nsel_err is set.

## Registers

The register port is a plain synchronous write (reg_we, reg_addr, reg_wdata, sampled on clk_ref) with a
combinational read (reg_rdata).

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | N | [1:0] nsel: 0, 1, 2 for N = 12, 14, 16; a write of 3 is refused | 2 | read, write (restarts) |
| 1 | BAND | [7] override enable, [3:0] override band | 0x08 | read, write (restarts) |
| 2 | ICP | [7] override enable, [1:0] override code | 0x02 | read, write (restarts) |
| 3 | TRIM | [7] override enable, [5:0] override code; stepping stops while enabled | 0x00 | read, write |
| 4 | STATUS | [0] locked, [1] lost, [2] cal_done, [3] cal_fail, [4] nsel_err | 0x00 | read; write 1 clears lost and nsel_err |
| 5 | CODES | [5:4] icp and [3:0] band at the pins | 0x28 | read |
| 6 | TRIM_LIVE | [5:0] trim at the pins | 0x00 | read |
| 7 | STATE | [4:3] calibration state, [2:0] sequencer state | 0x00 | read |

The trim code is sign and magnitude: bit 5 set gives a negative trim (less up charge), bits 4 to 0 the
magnitude in pump trim steps. For example, 0x05 is +5 steps and 0x25 is -5 steps.

## Pins

| Pin | Direction | Block | Function |
|---|---|---|---|
| clk_ref | in | refbuf | Clock of the logic |
| fb_slow | in | divider | Ring divided by 8N |
| near | in | pfd | \|e\| below the near window in the last comparison |
| bb | in | pfd | Ring edge ahead of refp at the live mux |
| ring_en | out | ring | High from reset on |
| preset | out | lf | vctrl tied to the preset tap |
| psel | out | lf | Preset tap at 0.65 vdd instead of vdd/2 |
| cp_en | out | pfd, cp | Releases the detector and the pump |
| inj_en | out | divider | Injection on, with the divider's restart |
| band[3:0] | out | ring | band3..band0 |
| icp[1:0] | out | cp | icp1, icp0 |
| nsel[1:0] | out | divider | nsel1, nsel0 |
| trim[5:0] | out | cp | trim5..trim0 |
| locked, lost, cal_done, cal_fail, nsel_err | out | | Status, also in register 4 |

All code pins come from flip-flops.

## Verification

`bench/logic.py` (`.venv/bin/python -m bench.logic`) runs both checks in Icarus and prints failures, cases,
reset_x, and the worst cold-start lock and calibration times.

The reset test (`bench/logic/reset_tb.sv`) holds rst_n low for 8 cycles with fb_slow, near and bb unknown,
then runs 3000 cycles with a plausible fb_slow, near and bb. reset_x counts the output ports that were ever
x or z at a sample on either clock edge.

The cocotb cases (`bench/logic/ctrl_cases.py`) close the logic around the loop model, one reference cycle a
step. Each case counts its own failed checks.
