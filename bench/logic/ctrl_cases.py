"""Cases of mist_quad_ctrl closed around the loop model, one reference cycle a step."""

import json
import math
import os
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import Codes, Mdll, corner_params

T_REF_NS = 4
CYCLES_PER_US = 250
NSEL_OF_N = {12: 0, 14: 1, 16: 2}

ADDR_NSEL = 0
ADDR_BAND = 1
ADDR_ICP = 2
ADDR_TRIM = 3
ADDR_STATUS = 4
OVERRIDE = 0x80

SEARCH_LIMIT_US = 3.5
LOCK_LIMIT_US = 5.0
CAL_LIMIT_US = 10.0
CAL_RUN_US = 12.0
RESET_CYCLES = 4
RESET_SYNC_CYCLES = 2
SEED = 1
PHASE_JUMP_PS = -400.0


def us(cycles):
    return cycles / CYCLES_PER_US


def signed_trim(code):
    magnitude = code & 0x1F
    return -magnitude if code & 0x20 else magnitude


@dataclass
class Sample:
    cycle: int
    locked: bool
    lost: bool
    cal_done: bool
    cal_fail: bool
    nsel_err: bool
    codes: Codes
    trim: int
    error_ps: float
    inj_err_ps: float
    vctrl: float
    slipped: bool


@dataclass
class Loop:
    """The RTL and the model in step, with the case's own tally of checks."""

    dut: object
    name: str
    corner: str = "tt"
    static_error_ps: float = 0.0
    bb_stuck: object = None
    cycle: int = 0
    release: int = 0
    checks: int = 0
    failures: int = 0
    notes: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    samples: list = field(default_factory=list)
    writes: list = field(default_factory=list)

    def __post_init__(self):
        self.params = corner_params(self.corner)
        self.mdll = Mdll(self.params, static_error_ps=self.static_error_ps, bb_stuck=self.bb_stuck, seed=SEED)

    # checks
    def check(self, passed, text):
        self.checks += 1
        if not passed:
            self.failures += 1
            self.notes.append(text)
            self.dut._log.error("%s: %s", self.name, text)
        return passed

    # stepping
    def codes(self):
        dut = self.dut
        return Codes(ring_en=bool(dut.ring_en.value), preset=bool(dut.preset.value), psel=bool(dut.psel.value),
                     cp_en=bool(dut.cp_en.value), inj_en=bool(dut.inj_en.value), band=int(dut.band.value),
                     icp=int(dut.icp.value), trim=int(dut.trim.value), nsel=int(dut.nsel.value))

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb_slow.value = 0
        dut.near.value = 0
        dut.bb.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        Clock(dut.clk_ref, T_REF_NS, unit="ns").start()
        await self.reset()

    async def step(self):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        codes = self.codes()
        out = self.mdll.step(codes)
        dut.fb_slow.value = int(out.fb_slow)
        dut.near.value = int(out.near)
        dut.bb.value = int(out.bb)
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_we.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
        else:
            dut.reg_we.value = 0
        self.samples.append(Sample(cycle=self.cycle, locked=bool(dut.locked.value), lost=bool(dut.lost.value),
                                   cal_done=bool(dut.cal_done.value), cal_fail=bool(dut.cal_fail.value),
                                   nsel_err=bool(dut.nsel_err.value), codes=codes, trim=signed_trim(codes.trim),
                                   error_ps=out.error_ps, inj_err_ps=out.inj_err_ps, vctrl=out.vctrl,
                                   slipped=out.slipped))
        self.cycle += 1

    async def run(self, cycles, until=None):
        """Step up to `cycles` reference cycles, or until `until(sample)` holds; the cycle it held, or None."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self.samples[-1]):
                return self.samples[-1].cycle
        return None

    async def reset(self, cycles=RESET_CYCLES):
        """Assert rst_n for `cycles` steps of the model and release it between edges.

        The logic's own reset synchroniser holds it for two more edges, and writes are ignored until then.
        """
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.release = self.cycle
        await self.run(RESET_SYNC_CYCLES)

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes:
            await self.step()

    async def read(self, address):
        """Register read between edges, after this cycle's step."""
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        return int(self.dut.reg_rdata.value)

    # views of the record
    def since(self, cycle):
        return [s for s in self.samples if s.cycle >= cycle]

    def lock_cycle(self, after):
        return next((s.cycle for s in self.since(after) if s.locked), None)

    async def wait_lock(self, after, limit_us=LOCK_LIMIT_US, label="lock"):
        """Run until locked, allowing twice the limit so that a late lock is seen and measured."""
        cycle = await self.run(int(2 * limit_us * CYCLES_PER_US), until=lambda s: s.locked)
        locked_at = None if cycle is None else us(cycle - after)
        self.check(locked_at is not None and locked_at <= limit_us,
                   f"{label}: locked after {locked_at} us, limit {limit_us} us")
        return cycle

    def settle_us(self, lock):
        """Time from lock until trim stays within one code of its final value."""
        held = self.since(lock)
        final = held[-1].trim
        last_out = max((s.cycle for s in held if abs(s.trim - final) > 1), default=lock - 1)
        return us(last_out + 1 - lock), final

    def held_lock(self, first, label):
        record = self.since(first)
        drops = [s.cycle for s in record if not s.locked]
        self.check(not drops, f"{label}: locked fell {len(drops)} times, first at {us(drops[0]) if drops else 0} us")

    def no_slips(self, first, label):
        slips = sum(s.slipped for s in self.since(first))
        self.check(slips == 0, f"{label}: {slips} output slips")

    def dump(self, path):
        with open(path, "w") as trace:
            trace.write("cycle locked lost cal_done cal_fail preset psel cp_en inj_en band icp trim nsel "
                        "error_ps inj_err_ps vctrl slipped\n")
            for s in self.samples:
                c = s.codes
                trace.write(f"{s.cycle} {s.locked:d} {s.lost:d} {s.cal_done:d} {s.cal_fail:d} {c.preset:d} {c.psel:d} "
                            f"{c.cp_en:d} {c.inj_en:d} {c.band} {c.icp} {s.trim} {c.nsel} {s.error_ps:.2f} "
                            f"{s.inj_err_ps:.2f} {s.vctrl:.4f} {s.slipped:d}\n")

    def mean_inj_err(self, cycles=64):
        values = [s.inj_err_ps for s in self.samples[-cycles:] if not math.isnan(s.inj_err_ps)]
        return sum(values) / len(values) if values else math.nan


def record(loop, completed):
    path = os.environ.get("LOGIC_RESULTS")
    entry = {"case": loop.name, "completed": completed, "checks": loop.checks, "failures": loop.failures,
             "cycles": loop.cycle, "notes": loop.notes, **loop.figures}
    if path:
        with open(path, "a") as results:
            results.write(json.dumps(entry) + "\n")


def case(function):
    """A cocotb test that writes its tally whatever happens, and never fails cocotb's own count."""
    async def wrapper(dut):
        loop = Loop(dut, function.__name__, **getattr(function, "model_args", {}))
        completed = False
        try:
            await loop.start()
            await function(loop)
            completed = True
        finally:
            record(loop, completed)
            if os.environ.get("LOGIC_TRACES"):
                loop.dump(os.path.join(os.environ["LOGIC_TRACES"], f"{loop.name}.txt"))
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


def model_args(**kwargs):
    def mark(function):
        function.model_args = kwargs
        return function
    return mark


async def lock_at(loop, n):
    """Cold start at N, measured from reset release; the cycle of lock."""
    await loop.write(ADDR_NSEL, NSEL_OF_N[n])
    return await loop.wait_lock(loop.release, label=f"cold start N = {n}")


async def cold_start(loop, n):
    lock = await lock_at(loop, n)
    if lock is None:
        return
    loop.figures["lock_us"] = us(lock - loop.release)
    injection = next(s.cycle for s in loop.since(loop.release) if s.codes.inj_en)
    loop.figures["search_us"] = us(injection - loop.release)
    loop.check(loop.figures["search_us"] <= SEARCH_LIMIT_US,
               f"band search and gain count took {loop.figures['search_us']} us, limit {SEARCH_LIMIT_US} us")
    await loop.run(int(CAL_RUN_US * CYCLES_PER_US))

    settle, final = loop.settle_us(lock)
    loop.figures["cal_us"] = settle
    loop.figures["trim"] = final
    last = loop.samples[-1]
    loop.check(settle <= CAL_LIMIT_US, f"calibration settled {settle} us after lock, limit {CAL_LIMIT_US} us")
    loop.held_lock(lock, "after lock")
    loop.no_slips(lock, "after lock")
    loop.check(last.cal_done and not last.cal_fail, f"cal_done {last.cal_done}, cal_fail {last.cal_fail}")
    loop.check(not any(s.lost for s in loop.since(loop.release)), "sticky loss-of-lock flag set")
    loop.check(last.codes.nsel == NSEL_OF_N[n], f"nsel pin {last.codes.nsel}")
    loop.check(0.15 <= last.vctrl <= 0.55, f"vctrl {last.vctrl:.3f} V outside 0.15 to 0.55 V")
    return lock


@case
async def cold_start_n12(loop):
    await cold_start(loop, 12)


@case
async def cold_start_n14(loop):
    await cold_start(loop, 14)


@case
async def cold_start_n16(loop):
    await cold_start(loop, 16)


@case
@model_args(static_error_ps=13.0)
async def static_error_13ps(loop):
    lock = await cold_start(loop, 16)
    if lock is None:
        return
    lock_error = loop.samples[lock - 1].error_ps
    loop.figures["lock_error_ps"] = lock_error
    step = loop.params.trim_step_ps
    final = loop.figures["trim"]
    inj_err = loop.mean_inj_err()
    loop.figures["inj_err_ps"] = inj_err
    loop.check(final < 0, f"trim {final} should be negative against a positive pump offset")
    loop.check(abs(final * step + 13.0) <= 4 * step, f"trim {final} x {step} ps against 13 ps of offset")
    loop.check(abs(inj_err) <= 2 * step, f"injected-cycle error {inj_err:.2f} ps after calibration")


async def calibration_cannot_succeed(loop, before_rail=False):
    lock = await lock_at(loop, 16)
    if lock is None:
        return
    lock_trim = loop.samples[-1].trim
    await loop.run(int(CAL_RUN_US * CYCLES_PER_US))

    held = loop.since(lock)
    fail = next((s.cycle for s in held if s.cal_fail), None)
    loop.figures["cal_fail_us"] = None if fail is None else us(fail - lock)
    loop.check(fail is not None, "cal_fail never rose")
    loop.held_lock(lock, "after lock")
    loop.check(not any(s.lost for s in held), "sticky loss-of-lock flag set")
    walked = max(abs(s.trim - lock_trim) for s in held)
    loop.figures["trim_walk"] = walked
    loop.check(walked > 0, "trim never moved before cal_fail")
    if before_rail:
        loop.check(walked < 31, "trim reached its rail, so the near rule was not what raised cal_fail")
    if fail is not None:
        after = [s.trim for s in loop.since(fail + 2)]
        loop.check(all(t == lock_trim for t in after), f"trim after cal_fail {sorted(set(after))}, lock code {lock_trim}")
        loop.check(all(s.cal_fail for s in loop.since(fail)), "cal_fail fell again")


@case
@model_args(corner="ff", bb_stuck=True)
async def cal_fail_bb_stuck_1(loop):
    await calibration_cannot_succeed(loop)


@case
@model_args(corner="ff", bb_stuck=False)
async def cal_fail_bb_stuck_0(loop):
    await calibration_cannot_succeed(loop)


# A pump offset of -10 ps against a sampler stuck at 1 drives the error out of the fast corner's near
# window (27.2 ps) about eight codes before the trim rail.
@case
@model_args(corner="ff", bb_stuck=True, static_error_ps=-10.0)
async def cal_fail_near_drop(loop):
    await calibration_cannot_succeed(loop, before_rail=True)


@case
async def n_changed_in_lock(loop):
    lock = await lock_at(loop, 16)
    if lock is None:
        return
    await loop.run(4 * CYCLES_PER_US)

    change = loop.cycle
    await loop.write(ADDR_NSEL, NSEL_OF_N[12])
    await loop.run(4, until=lambda s: not s.locked)
    relock = await loop.wait_lock(change, label="relock at N = 12")
    if relock is None:
        return
    loop.figures["relock_us"] = us(relock - change)
    await loop.run(2 * CYCLES_PER_US)

    loop.check(any(not s.locked for s in loop.since(change)), "the write to N did not restart the sequence")
    loop.check(not any(s.lost for s in loop.since(loop.release)), "sticky loss-of-lock flag set by a legal write")
    loop.check(loop.samples[-1].codes.nsel == NSEL_OF_N[12], f"nsel pin {loop.samples[-1].codes.nsel}")
    loop.held_lock(relock, "after relock")
    loop.no_slips(relock, "after relock")


@case
async def invalid_n_code(loop):
    lock = await lock_at(loop, 16)
    if lock is None:
        return
    await loop.run(CYCLES_PER_US)

    write = loop.cycle
    await loop.write(ADDR_NSEL, 3)
    await loop.run(CYCLES_PER_US)
    nsel_read = await loop.read(ADDR_NSEL)
    status = await loop.read(ADDR_STATUS)
    loop.check(nsel_read == NSEL_OF_N[16], f"N register reads {nsel_read} after a write of 3")
    loop.check(all(s.codes.nsel == NSEL_OF_N[16] for s in loop.since(write)), "nsel pin moved")
    loop.check(loop.samples[-1].nsel_err and status & 0x10, "invalid-N flag not raised")
    loop.held_lock(lock, "after the refused write")
    loop.check(not any(s.lost for s in loop.since(loop.release)), "sticky loss-of-lock flag set")

    await loop.write(ADDR_STATUS, 0x10)
    await loop.step()
    loop.check(not loop.samples[-1].nsel_err, "invalid-N flag not cleared by a write of one")


@case
async def phase_jump_relock(loop):
    lock = await lock_at(loop, 16)
    if lock is None:
        return
    await loop.run(4 * CYCLES_PER_US)
    loop.check(loop.samples[-1].cal_done, "calibration not settled before the jump")

    jump = loop.cycle
    loop.mdll.phase_jump(PHASE_JUMP_PS)
    dropped = await loop.run(2 * 16, until=lambda s: not s.locked)
    loop.check(dropped is not None, f"locked held through a {PHASE_JUMP_PS} ps reference jump")
    if dropped is None:
        return
    loop.figures["loss_cycles"] = dropped - jump
    relock = await loop.wait_lock(jump, label="relock after the jump")
    if relock is None:
        return
    loop.figures["relock_us"] = us(relock - jump)
    await loop.run(2 * CYCLES_PER_US)

    loop.check(all(s.lost for s in loop.since(dropped + 1)), "sticky loss-of-lock flag not held")
    loop.held_lock(relock, "after relock")
    loop.no_slips(relock, "after relock")


@case
async def reset_in_lock(loop):
    lock = await lock_at(loop, 16)
    if lock is None:
        return
    await loop.run(4 * CYCLES_PER_US)

    start = loop.cycle
    await loop.reset(8)
    during = [s for s in loop.since(start) if s.cycle < loop.release]
    reset_codes = all(s.codes.preset and not s.codes.cp_en and not s.codes.inj_en and not s.codes.psel
                      and s.codes.ring_en and s.codes.band == 8 and s.codes.trim == 0 and not s.locked
                      for s in during)
    loop.check(reset_codes, "codes during reset differ from the reset state")
    loop.check(loop.codes().nsel == NSEL_OF_N[16], "N register not at its reset value")

    relock = await loop.wait_lock(loop.release, label="relock after reset")
    if relock is None:
        return
    loop.figures["relock_us"] = us(relock - loop.release)
    await loop.run(2 * CYCLES_PER_US)
    loop.check(not any(s.lost or s.cal_fail for s in loop.since(loop.release)), "flags set after reset")
    loop.held_lock(relock, "after relock")


@case
async def overrides(loop):
    lock = await lock_at(loop, 16)
    if lock is None:
        return
    await loop.run(4 * CYCLES_PER_US)
    searched = loop.samples[-1].codes
    calibrated = loop.samples[-1].trim

    band = searched.band ^ 1
    change = loop.cycle
    await loop.write(ADDR_BAND, OVERRIDE | band)
    await loop.write(ADDR_ICP, OVERRIDE | 1)
    relock = await loop.wait_lock(change, label="relock on override codes")
    if relock is None:
        return
    last = loop.samples[-1].codes
    loop.check(last.band == band and last.icp == 1, f"band {last.band}, icp {last.icp} against overrides {band}, 1")
    loop.check(not any(s.lost for s in loop.since(loop.release)), "sticky loss-of-lock flag set by a legal write")

    held = loop.cycle
    await loop.write(ADDR_TRIM, OVERRIDE | 0x05)
    await loop.run(CYCLES_PER_US)
    loop.check(all(s.codes.trim == 0x05 for s in loop.since(held + 2)), "trim pin left its override")
    loop.held_lock(relock, "with trim held")

    await loop.write(ADDR_TRIM, 0)
    await loop.run(4 * CYCLES_PER_US)
    final = loop.samples[-1].trim
    loop.check(abs(final - calibrated) <= 2, f"trim {final} after the override, calibrated {calibrated}")
    loop.held_lock(relock, "after the trim override")
