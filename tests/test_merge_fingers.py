"""Known-answer and failure tests of layout/merge_fingers.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"

sys.path.insert(0, str(SCRIPT.parent))
from merge_fingers import merge  # noqa: E402


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_join_with_their_areas():
    merged = devices(merge(CASE.read_text().splitlines()))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    # X1 is X0's second finger drawn with drain and source swapped, so its
    # source area belongs to A, the group's drain
    assert merged["X0"].endswith("w=10 l=1 nf=2 ad=2 as=4 pd=6 ps=8")
    assert "nf=1" in merged["X2"]


def test_other_lines_are_kept_in_place():
    lines = merge(CASE.read_text().splitlines())
    assert lines[1].startswith(".subckt pair")
    assert "C0 A VSS 1.5f" in lines
    assert lines[-1] == ".ends pair"
    assert "X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines


def test_different_width_does_not_join():
    lines = ["X0 A G S B sky130_fd_pr__nfet_01v8 w=2 l=1", "X1 A G S B sky130_fd_pr__nfet_01v8 w=4 l=1"]
    assert len(devices(merge(lines))) == 2


def test_multiplied_device_fails():
    with pytest.raises(ValueError):
        merge(["X0 A G S B sky130_fd_pr__nfet_01v8 w=2 l=1 m=2"])


def test_missing_width_fails():
    with pytest.raises(ValueError):
        merge(["X0 A G S B sky130_fd_pr__nfet_01v8 l=1"])


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge(["X0 A G S B sky130_fd_pr__nfet_01v8 w=2x l=1"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "caps.spice"
    source.write_text(".subckt c A B\nC0 A B 1f\n.ends c\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
