import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import common  # noqa: E402
from bench.spice import SimulationError  # noqa: E402

DECK = """* block bench
* corner, tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.include ../ip/block.sp
* end of corner
.param sigma_vt=0
.param code=2
.include ../bench/nextstage.sp
.include "/abs/file.sp"
x1 a b block
.end
"""


def write(tmp_path, text=DECK):
    folder = tmp_path / "bench"
    folder.mkdir()
    path = folder / "block_tb.sp"
    path.write_text(text)
    return path


def test_fill_deck_swaps_the_corner_and_sets_params(tmp_path):
    path = write(tmp_path)
    text = common.fill_deck(path, "* corner ss\n.include /models/ss.pm\n.temp -40\n", {"sigma_vt": 0.01, "code": 3})
    assert ".temp 25" not in text and ".temp -40" in text
    assert "7nm_TT" not in text and "../ip/block.sp" not in text
    assert ".param sigma_vt=0.01\n" in text and ".param code=3\n" in text
    assert f'.include "{(tmp_path / "bench" / "nextstage.sp").resolve()}"' in text
    assert '.include "/abs/file.sp"' in text
    assert text.index(".temp -40") < text.index("x1 a b block")


@pytest.mark.parametrize("text", [
    DECK.replace("* end of corner\n", ""),
    DECK.replace("* corner, tt\n", ""),
    DECK.replace("* corner, tt\n", "* end of corner\n", 1).replace(".include ../ip/block.sp\n* end of corner", "* corner\n"),
])
def test_fill_deck_needs_its_markers(tmp_path, text):
    with pytest.raises(SimulationError):
        common.fill_deck(write(tmp_path, text), "* header\n")


def test_fill_deck_param_must_be_defined_once(tmp_path):
    path = write(tmp_path, DECK.replace(".param code=2\n", ".param code=2\n.param code=4\n"))
    with pytest.raises(SimulationError):
        common.fill_deck(path, "* header\n", {"code": 1})


def test_fill_deck_unknown_param_raises(tmp_path):
    with pytest.raises(SimulationError):
        common.fill_deck(write(tmp_path), "* header\n", {"missing": 1})
