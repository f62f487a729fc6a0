"""Known-answer and failure tests of benches/offset_device.py on small netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset_device  # noqa: E402

CELL = """* two cells
.subckt other VDD VSS A
xpc A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends other

.subckt amp_regulator VDD VSS VDET VSET NB IIN REG BYPASS RUN
xps sense sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16
xpc set sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4
xcs set NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=9.5
.ends amp_regulator
"""


def body(text, cell="amp_regulator"):
    start = text.index(f".subckt {cell}")
    return text[start:text.index(".ends", start)].splitlines()


def test_pmos_gate_moves_down():
    lines = body(offset_device.offset(CELL, "amp_regulator", "xpc", 0.026))
    index = next(i for i, line in enumerate(lines) if line.startswith("xpc "))
    assert lines[index].split()[:6] == ["xpc", "set", "xpc_gate", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    # V(xpc_gate) - V(sense) = -26 mV: more gate drive for a PMOS
    assert lines[index + 1].split() == ["vxpc_offset", "xpc_gate", "sense", "dc", "-0.026"]


def test_nmos_gate_moves_up():
    lines = body(offset_device.offset(CELL, "amp_regulator", "xcs", 0.026))
    index = next(i for i, line in enumerate(lines) if line.startswith("xcs "))
    assert lines[index].split()[2] == "xcs_gate"
    assert lines[index + 1].split() == ["vxcs_offset", "xcs_gate", "NB", "dc", "0.026"]


def test_rest_of_the_text_unchanged():
    changed = offset_device.offset(CELL, "amp_regulator", "xpc", 0.026)
    assert "xpc A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1" in changed
    removed = [line for line in CELL.splitlines() if line not in changed.splitlines()]
    assert removed == ["xpc set sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4"]
    assert len(changed.splitlines()) == len(CELL.splitlines()) + 1


@pytest.mark.parametrize("cell, device", [("amp_regulator", "xmissing"), ("missing", "xpc")])
def test_missing_device_or_cell_fails(cell, device):
    with pytest.raises(offset_device.OffsetError):
        offset_device.offset(CELL, cell, device, 0.026)


def test_duplicate_device_fails():
    doubled = CELL.replace("xcs set NB", "xpc set NB")
    with pytest.raises(offset_device.OffsetError):
        offset_device.offset(doubled, "amp_regulator", "xpc", 0.026)


def test_garbled_device_line_fails():
    garbled = CELL.replace("xpc set sense VDD VDD sky130_fd_pr__pfet_01v8_lvt", "xpc set sense w=48")
    with pytest.raises(offset_device.OffsetError):
        offset_device.offset(garbled, "amp_regulator", "xpc", 0.026)


def test_unknown_model_fails():
    resistor = CELL.replace("sky130_fd_pr__nfet_01v8 w=2", "sky130_fd_pr__res_high_po w=2")
    with pytest.raises(offset_device.OffsetError):
        offset_device.offset(resistor, "amp_regulator", "xcs", 0.026)


def test_command_writes_copy_and_configuration(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "amp_regulator.spice").write_text(CELL)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_device.py"), "--device", "xpc",
                             "--stronger-mv", "26", "--out", "build/case"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    copy = (tmp_path / "build" / "case" / "amp_regulator.spice").read_text()
    assert "vxpc_offset xpc_gate sense dc -0.026" in copy
    config = (tmp_path / "build" / "case" / "aarxo.toml").read_text()
    assert 'include = "signoff/aarxo.toml"' in config
    assert 'netlist = "build/case/amp_regulator.spice"' in config


def test_command_fails_without_the_cell(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_device.py"), "--device", "xpc",
                             "--stronger-mv", "26", "--out", "build/case"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "build").exists()


def test_command_takes_another_source(tmp_path):
    (tmp_path / "older.spice").write_text(CELL.replace("w=48 l=4", "w=2.2 l=0.5"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_device.py"), "--device", "xpc",
                             "--stronger-mv", "26", "--out", "build/older", "--source", "older.spice"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    copy = (tmp_path / "build" / "older" / "amp_regulator.spice").read_text()
    assert "xpc set xpc_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5" in copy
