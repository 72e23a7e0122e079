import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from input_loop import split_gate_lines  # noqa: E402

CAMP = """* two sides of a loop
.subckt camp vdd vss inx inr ibias chop outp outn
XM1 nx gx vss vss sky130_fd_pr__nfet_01v8 w=2 l=20
XM2 gx vb inx vss sky130_fd_pr__nfet_01v8 w=10 l=1
XM3 nr gr vss vss sky130_fd_pr__nfet_01v8 w=2 l=20
XC1 gx vss sky130_fd_pr__cap_mim_m3_1 w=25 l=30
C9 gr vss 2f
.ends camp
.subckt other a b
XM9 a gx b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_gates_move_to_the_gate_side_and_the_rest_stays_on_the_drive_side():
    lines = split_gate_lines(CAMP).splitlines()
    assert lines[0] == ".subckt camp_loop vdd vss inx inr ibias chop outp outn gx_drive gx_gate gr_drive gr_gate"
    assert lines[1].split()[:3] == ["XM1", "nx", "gx_gate"]
    # the common-gate device drives gx, so its drain stays on the drive side
    assert lines[2].split()[:3] == ["XM2", "gx_drive", "vb"]
    assert lines[3].split()[:3] == ["XM3", "nr", "gr_gate"]
    assert lines[4].split()[:2] == ["XC1", "gx_drive"]
    assert lines[5].split()[:2] == ["C9", "gr_drive"]
    assert lines[-1] == ".ends camp"
    # only camp is copied
    assert not any("XM9" in line for line in lines)


def test_a_side_without_gates_fails():
    with pytest.raises(SystemExit, match="gr"):
        split_gate_lines(CAMP.replace("XM3 nr gr vss", "XM3 nr vb vss"))


def test_a_netlist_without_camp_fails():
    with pytest.raises(SystemExit, match="no subcircuit camp"):
        split_gate_lines(".subckt other a b\n.ends other\n")


def test_a_cut_off_camp_fails():
    with pytest.raises(SystemExit, match="no .ends"):
        split_gate_lines(CAMP.split(".ends camp")[0])
