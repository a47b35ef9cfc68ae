"""Path lag bench: the divider cells cut from the netlist, and the residual with its segment check."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import path_lag  # noqa: E402

DIVIDER = """* divider
.subckt divider ck ring_p ring_n ck_count ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss
Nrequest_clock_n request_stage1 ref request_stack1 vss nmos_rvt l=20n nfin=1
Narmed_foot armed_stack2 ref vss vss nmos_rvt l=20n nfin=1
Narmed_bar_p armed_bar armed vdd vdd pmos_rvt l=20n nfin=1
Ngate_clock gate ck_count gate_stack3 vss nmos_lvt l=20n nfin=1
Nck_bar_n ck_bar ck vss vss nmos_lvt l=20n nfin=1
Nfb_bar_n1 fb_bar ck fb_node1 vss nmos_lvt l=20n nfin=2
Nfb_n fb fb_bar vss vss nmos_lvt l=20n nfin=2
Cw_request_stage1 request_stage1 vss 1f
Cw_gate gate vss 1f
Cw_fb_bar fb_bar vss 1f
Cw_fb fb vss 1f
.ends divider
"""

LOADS = """* loads
.subckt ring_loads s1p s1n s2p s2n s3p s3n s4p s4n vdd vss
Nsampler_s4p_n sampler_s4p s4p vss vss nmos_lvt l=20n nfin=1
Nsampler_s4n_n sampler_s4n s4n vss vss nmos_lvt l=20n nfin=1
Cw_sampler_s4n sampler_s4n vss 1f
.ends ring_loads
"""


def cell(text, name):
    start = text.index(f".subckt {name} ")
    return text[start:text.index(f".ends {name}", start)]


def test_ref_flops_take_the_ref_gates_and_their_wires_only():
    ref = cell(path_lag.divider_cells(DIVIDER, LOADS), "divider_ref_flops")
    assert "Nrequest_clock_n" in ref and "Narmed_foot" in ref and "Cw_request_stage1" in ref
    assert "Narmed_bar" not in ref and "Ngate_clock" not in ref and "Cw_gate" not in ref


def test_fb_path_takes_the_ck_gates_and_the_fb_wire():
    fb = cell(path_lag.divider_cells(DIVIDER, LOADS), "divider_fb_path")
    assert ".subckt divider_fb_path ck window_enable fb vdd vss" in fb
    assert "Nck_bar_n" in fb and "Nfb_bar_n1" in fb and "Cw_fb_bar" in fb and "Cw_fb " in fb
    assert "Nrequest" not in fb


def test_ring_loads_lose_the_s4n_sampler_copy():
    loads = cell(path_lag.divider_cells(DIVIDER, LOADS), "ring_loads_no_s4n")
    assert "sampler_s4p" in loads and "sampler_s4n" not in loads


def test_missing_fb_path_is_refused():
    with pytest.raises(path_lag.PathLagError):
        path_lag.divider_cells(DIVIDER.replace("Nfb", "Nx").replace("Nck_bar", "Ny"), LOADS)


def values(ref_segments, fb_segments):
    names = path_lag.SEGMENTS
    found = dict(zip(names[1:7], ref_segments)) | dict(zip(names[7:], fb_segments))
    found["ref_lag_ps"] = sum(ref_segments)
    found["fb_lag_ps"] = sum(fb_segments)
    return found


def test_residual_is_ref_lag_minus_fb_lag():
    found = values([5, 6, 7, 8, 9, 10], [4, 6, 7, 8, 9, 10])
    assert path_lag.residual(found) == pytest.approx(1.0)


def test_residual_refuses_segments_that_miss_the_lag():
    found = values([5, 6, 7, 8, 9, 10], [4, 6, 7, 8, 9, 10])
    found["fb_lag_ps"] += 0.5
    with pytest.raises(path_lag.PathLagError):
        path_lag.residual(found)
