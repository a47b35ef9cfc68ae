import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import common  # noqa: E402

PFD = ROOT / "ip/pfd.sp"
BENCH = ROOT / "bench/pfd_tb.sp"
PORTS = "ref fb ring_node ref_node en up upb dn dnb bb near vdd vss".split()
RAILS = {"vdd", "vss", "0"}
MISMATCH = "delvtrand={agauss(0,sigma_vt,1)}"
WIRE = "{wire_ff*cspread*1e-15}"


def netlist_faults(text):
    """Rule breaks in one subcircuit: devices without their draw, local nets without their wire load."""
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    header = next(line for line in lines if line and line[0].lower() == ".subckt")
    ports = set(header[2:])
    faults = []
    nets = set()
    loaded = set()
    for line in lines:
        if not line:
            continue
        if line[0][0] in "Nn":
            if MISMATCH not in line:
                faults.append(f"{line[0]} has no mismatch draw")
            nets.update(line[1:5])
        elif line[0].startswith("Cw_"):
            if line[2] != "vss" or line[3] != WIRE:
                faults.append(f"{line[0]} is not a wire load")
            loaded.add(line[1])
        elif line[0][0] in "MmXx":
            faults.append(f"{line[0]} is not a kit device with an N name")
    for net in sorted(nets - ports - RAILS - loaded):
        faults.append(f"net {net} has no wire load")
    return faults


def test_pfd_ports():
    header = re.search(r"^\.subckt\s+pfd\s+(.*)$", PFD.read_text(), re.MULTILINE)
    assert header and header[1].split() == PORTS


def test_pfd_follows_the_netlist_rules():
    assert netlist_faults(PFD.read_text()) == []


def test_bb_inputs_drive_one_inverter_each():
    gates = {"ring_node": [], "ref_node": []}
    for line in PFD.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("N") and fields[2] in gates:
            gates[fields[2]].append(fields)
    for devices in gates.values():
        assert sorted(device[5] for device in devices) == ["nmos_lvt", "pmos_lvt"]
        assert all("l=20n" in device and "nfin=1" in device for device in devices)


@pytest.mark.parametrize("change, fault", [
    (lambda text: text.replace("Nbb_set bbn ring_first bb_foot vss nmos_lvt l=20n nfin=3 " + MISMATCH,
                               "Nbb_set bbn ring_first bb_foot vss nmos_lvt l=20n nfin=3"), "Nbb_set has no mismatch draw"),
    (lambda text: text.replace("Cw_win_late win_late vss " + WIRE + "\n", ""), "net win_late has no wire load"),
    (lambda text: text.replace("Nbb_p bb", "Mbb_p bb"), "Mbb_p is not a kit device with an N name"),
])
def test_netlist_faults_are_found(change, fault):
    garbled = change(PFD.read_text())
    assert garbled != PFD.read_text()
    assert fault in netlist_faults(garbled)


def test_bench_takes_the_corner_header():
    text = common.fill_deck(BENCH, "* corner ss\n.include /models/ss.pm\n.temp -40\n", {"sigma_vt": 0.01})
    assert "7nm_TT" not in text and ".temp 25" not in text and "ip/pfd.sp" not in text
    assert ".param sigma_vt=0.01\n" in text
    assert re.search(r"^Xpfd ref fb ring_node refp en up upb dn dnb bb near vdd 0 pfd$", text, re.MULTILINE)


def test_bb_is_set_when_the_ring_node_wins():
    devices = {line.split()[0]: line.split() for line in PFD.read_text().splitlines()
               if line.startswith("N")}
    assert devices["Nbb_set"][1:3] == ["bbn", "ring_first"]
    assert devices["Nbb_clear"][1:3] == ["bb", "ref_first"]
    assert devices["Nring_first_n1"][1:3] == ["ring_first", "ring_inb"]
    assert devices["Nring_in_n"][1:3] == ["ring_inb", "ring_node"]
