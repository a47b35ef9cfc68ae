"""Closed-loop bench on transistors at N = 16: release from preset codes, settle, hold, then a 20 ps phase step."""

import math
import sys

import numpy as np

from . import common, measure, spice

T_REF = 4e-9
FIRST_EDGE = 1e-9
N = 16
NSEL = (1, 0)
SEED = 21

# reference cycles: injection on at INJ, pump and release one cycle later
INJ_CYCLE = 2
SETTLE_CYCLES = 20
HOLD_CYCLES = 16
STEP_CYCLES = 16
STEP_PS = 20.0

# Presets at tt, read off the typical ring bench and tuning curves: band 0 holds 4 GHz near vctrl 0.32 V,
# so the vdd/2 preset starts the ring about 10 % fast, and code 2 is the nominal pump current. The other
# corners and the doubled wire loads get theirs with the band search.
PRESETS = {
    "tt": {"band": 0, "icp": 2},
}

MAX_STEP = "1p"
SAVED = ["v(xdut.ref)", "v(xdut.fb)", "v(ck0)", "v(xdut.vctrl)", "i(vdd)", "v(bb)", "v(near)"]
SUPPLY_RAMP = 0.2e-9


def cycle_time(cycle):
    return FIRST_EDGE + cycle * T_REF


def reference_source(step_time, step):
    """refin: 250 MHz rail to rail, 50 ps edges (10 to 90 %), delayed by `step` after `step_time`.

    The edges are shaped by tanh of a sine, because the corners of a PWL source put breakpoints on
    the reference edges and ngspice's time step collapses there while the ring switches. The step
    is taken in the middle of a low phase, where the shape is flat.
    """
    sharpness = 2 * math.atanh(0.8) / (2 * math.pi / T_REF * 50e-12)
    delay = f"({FIRST_EDGE:.6e} + {step:.6e}*(time > {step_time:.6e}))"
    return f"v={{vdd/2*(1 + tanh({sharpness:.4f}*sin({2 * math.pi / T_REF:.6e}*(time - {delay}))))}}"


def code_source(time_50, rising=True):
    """A sequenced code: a smooth 30 ps edge with its 50 % point at time_50, for the same reason."""
    sign = "" if rising else "-"
    return f"v={{vdd/2*(1 + tanh({sign}(time - {time_50:.6e})/8e-12))}}"


def deck(setup, folder, preset, stop, step_cycle):
    band = preset["band"]
    icp = preset["icp"]
    inj = cycle_time(INJ_CYCLE) + 0.5e-9
    release = cycle_time(INJ_CYCLE + 1) + 0.5e-9
    codes = ""
    for bit in range(4):
        codes += common.static_code(f"band{bit}", (band >> bit) & 1)
    codes += common.static_code("icp1", icp >> 1) + common.static_code("icp0", icp & 1)
    codes += common.static_code("nsel1", NSEL[0]) + common.static_code("nsel0", NSEL[1])
    codes += common.static_code("psel", 0)
    for bit in range(6):
        codes += common.static_code(f"trim{bit}", 0)

    text = f"* MIST-QUAD loop bench, band {band}, icp {icp}\n"
    text += setup.header
    text += common.include("ip/ring.sp", "ip/mist_quad.sp", "bench/nextstage.sp")
    text += common.kit_buffer(folder)
    text += ".param sigma_vt=0.01\n"
    text += f"""
* supplies, ramped from zero so that the run starts from power-up
vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.6e} {{vdd}})
vss vss 0 0

* reference through 50 ohm
bref refsrc 0 {reference_source(cycle_time(step_cycle) - T_REF / 4, STEP_PS * 1e-12)}
rref refsrc refin 50

* static codes at the rails
{codes}
* sequenced codes through kit buffers
bring_en ring_en_src 0 {code_source(0.5e-9)}
xring_en ring_en_src vdd vss ring_en BUFx2_ASAP7_75t_R
binj_en inj_en_src 0 {code_source(inj)}
xinj_en inj_en_src vdd vss inj_en BUFx2_ASAP7_75t_R
bcp_en cp_en_src 0 {code_source(release)}
xcp_en cp_en_src vdd vss cp_en BUFx2_ASAP7_75t_R
bpreset preset_src 0 {code_source(release, rising=False)}
xpreset preset_src vdd vss preset BUFx2_ASAP7_75t_R

* device under test and its loads
xdut vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near mist_quad
xl0 ck0 vdd vss nextstage
xl90 ck90 vdd vss nextstage
xl180 ck180 vdd vss nextstage
xl270 ck270 vdd vss nextstage
cclk clk_ref vss {{2e-15*cspread}}
cfbs fb_slow vss {{1e-15*cspread}}
cbb bb vss {{1e-15*cspread}}
cnear near vss {{1e-15*cspread}}

* Only the vectors the script reads are kept, because ngspice holds every node of a long run in memory.
.save {" ".join(SAVED)}
.option method={setup.method}
.tran {MAX_STEP} {stop:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt {" ".join(SAVED)}
.endc
.end
"""
    return text


def analyse(setup, wave, step_cycle):
    vdd = setup.vdd
    time = wave["time"]
    ref = measure.crossings(time, wave["v(xdut.ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], vdd / 2, "rise")
    ck0 = measure.crossings(time, wave["v(ck0)"], vdd / 2, "rise")

    first = cycle_time(INJ_CYCLE + 2) - 0.5e-9
    step_at = cycle_time(step_cycle) - 0.5e-9
    ref_run = ref[(ref > first)]
    used, errors = measure.pd_errors_strict(ref_run, fb, T_REF / 4)
    before = errors[used < step_at][-HOLD_CYCLES:]
    after = errors[used >= step_at][:STEP_CYCLES]
    if len(before) < HOLD_CYCLES or len(after) < STEP_CYCLES:
        raise measure.MeasureError(f"the run holds {len(before)} cycles before the step and {len(after)} after it")

    hold_refs = used[used < step_at][-(HOLD_CYCLES + 1):]
    slips = measure.count_slips(ref_run, ck0[ck0 > ref_run[0]], N)
    hold_slips = measure.count_slips(hold_refs, ck0[ck0 > hold_refs[0]], N)
    result = {
        "errors": errors, "used": used, "before": before, "after": after,
        "start_err_ps": abs(errors[0]) * 1e12,
        "lock_pp_ps": measure.peak_to_peak(before) * 1e12,
        "slips": slips,
        "hold_slips": hold_slips,
    }

    # The injected cycle and the power at 4 GHz need exactly N output cycles in every held reference cycle.
    if hold_slips == 0:
        hold_ck0 = ck0[(ck0 > hold_refs[0] - T_REF) & (ck0 < hold_refs[-1] + T_REF)]
        result["inj_err_ps"] = measure.injected_cycle_error(hold_ck0, hold_refs, N)[1] * 1e12
        result["power_mw"] = measure.power(time, wave["i(vdd)"], vdd, hold_refs[0], hold_refs[-1]) * 1e3
    return result


def run_loop(setup, preset):
    step_cycle = INJ_CYCLE + 2 + SETTLE_CYCLES + HOLD_CYCLES
    stop = cycle_time(step_cycle + STEP_CYCLES + 1)
    folder = setup.folder / "loop"
    spice.spiceinit(folder)
    spice.run_ngspice(deck(setup, folder, preset, stop, step_cycle), folder, "loop")
    wave = spice.read_wrdata(folder / "loop.txt", SAVED)
    return wave, analyse(setup, wave, step_cycle)


def main(argv=None):
    setup = common.setup("loop", argv, seed=SEED)
    if setup.corner not in PRESETS or setup.wire_ff != spice.WIRE_FF:
        print(f"loop bench: no preset codes for corner {setup.corner} with {setup.wire_ff} fF of wire load; "
              "they come with the band search", file=sys.stderr)
        return 1
    preset = PRESETS[setup.corner]
    wave, result = run_loop(setup, preset)
    np.savetxt(setup.folder / "pd_errors.txt", np.column_stack([result["used"], result["errors"]]),
               header="reference edge (s), phase-detector error (s)")
    spice.emit("band", preset["band"])
    spice.emit("icp_code", preset["icp"])
    spice.emit("sims", 1)
    for name in ("start_err_ps", "lock_pp_ps", "slips", "hold_slips", "inj_err_ps", "power_mw"):
        if name in result:
            spice.emit(name, result[name])
        else:
            print(f"loop bench: {name} is not measured, because the output slipped "
                  f"{result['hold_slips']} times in the held cycles", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
