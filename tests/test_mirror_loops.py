"""Known-answer and failure tests of benches/mirror_loops.py on a loop of transconductors."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mirror_loops.py"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "loops_netlist.spice"
EXTRACTED = CASES / "loops_extracted.spice"
BENCH = CASES / "loops_bench.sp"

def hand_loop(gmu, second_width):
    """Unity-gain frequency, phase margin and gain margin of loop a (or b) of the netlist.

    T(s) = gm1 R1 / (1 + s R1 (C1 + Cg)) * gm2 R2 / (1 + s R2 (C2 + Cg)) * gm3 R3 / (1 + s R3 Cg),
    with every gm = gmu * w and Cg = 10 fF, the gate capacitance of the next stage.
    """
    frequency = np.logspace(5, 10, 500001)
    s = 2j * math.pi * frequency
    gain = (gmu * 10e3 / (1 + s * 10e3 * 16.0e-12)
            * gmu * second_width * 10e3 / (1 + s * 10e3 * 80e-15)
            * gmu * 1e3 / (1 + s * 1e3 * 10e-15))
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = np.nonzero(magnitude >= 1)[0][-1]
    crossover = np.nonzero(phase <= -180)[0][0]
    return (frequency[unity] / 1e6, 180 + phase[unity],
            -20 * math.log10(magnitude[crossover]))


def run(folder, nets, iins, netlist=NETLIST, bench=BENCH, cell="two_loops", header=True):
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist))
    environment.pop("SIGNOFF_HEADER", None)
    if header:
        empty = folder / "header.spice"
        empty.write_text("")
        environment["SIGNOFF_HEADER"] = str(empty)
    command = [sys.executable, str(SCRIPT), "--deck", str(bench), "--cell", cell]
    for net in nets:
        command += ["--net", net]
    for iin in iins:
        command += ["--iin", str(iin)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def assert_fails(result, figures, message):
    assert result.returncode != 0
    assert "pm_min_deg" not in figures
    assert message in result.stderr


# known answers
def test_known_margin(tmp_path):
    result, figures = run(tmp_path, ["ga"], [200e-6])
    assert result.returncode == 0, result.stderr
    unity, margin, gain_margin = hand_loop(1e-3, 1)
    assert figures["pm_ga_0"] == pytest.approx(margin, abs=1.0)
    assert figures["fu_ga_0_mhz"] == pytest.approx(unity, rel=0.02)
    assert figures["gm_ga_0_db"] == pytest.approx(gain_margin, abs=0.5)
    assert figures["pm_min_deg"] == figures["pm_ga_0"]


def test_doubled_gain_lowers_margin(tmp_path):
    result, figures = run(tmp_path, ["gb"], [200e-6])
    assert result.returncode == 0, result.stderr
    _, margin, _ = hand_loop(1e-3, 2)
    _, nominal, _ = hand_loop(1e-3, 1)
    assert nominal - margin > 10
    assert figures["pm_gb_0"] == pytest.approx(margin, abs=1.0)


def test_bias_current_reaches_the_loops(tmp_path):
    result, figures = run(tmp_path, ["ga"], [200e-6, 100e-6])
    assert result.returncode == 0, result.stderr
    assert figures["pm_ga_0"] == pytest.approx(hand_loop(1e-3, 1)[1], abs=1.0)
    assert figures["pm_ga_1"] == pytest.approx(hand_loop(0.5e-3, 1)[1], abs=1.0)


@pytest.mark.parametrize("nets, iins", [(["ga", "gb"], [200e-6, 100e-6]),
                                        (["gb", "ga"], [100e-6, 200e-6])])
def test_least_margin_in_either_order(tmp_path, nets, iins):
    result, figures = run(tmp_path, nets, iins)
    assert result.returncode == 0, result.stderr
    worst = hand_loop(1e-3, 2)[1]
    assert figures["pm_min_deg"] == pytest.approx(worst, abs=1.0)
    margins = [value for name, value in figures.items()
               if name.startswith("pm_g")]
    assert len(margins) == 4
    assert figures["pm_min_deg"] == min(margins)


# netlist surgery
def load_script():
    spec = importlib.util.spec_from_file_location("mirror_loops", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_only_gates_move():
    module = load_script()
    text = """.subckt pair in out vdd
m1 out in 0 0 nmos w=1u l=1u
m2 in out vdd vdd pmos w=1u l=1u
x3 vdd in
+ out 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5
x4 in vdd no_fet
.ends
"""
    modified, moved = module.insert_probes(text, "pair", ["in"])
    assert moved == {"in": 2}
    lines = modified.splitlines()
    assert "m1 out tian_brk0 0 0 nmos w=1u l=1u" in lines
    assert "m2 in out vdd vdd pmos w=1u l=1u" in lines
    assert "x3 vdd tian_brk0 out 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5" in lines
    assert "x4 in vdd no_fet" in lines
    assert "vtian0 tian_brk0 in dc 0 ac {tian_v0}" in lines

    with pytest.raises(module.LoopError, match="drives no MOSFET gate"):
        module.insert_probes(text, "pair", ["vdd"])


# extracted form
def test_extracted_known_margins(tmp_path):
    result, figures = run(tmp_path, ["x1/gb", "ga"], [200e-6], netlist=EXTRACTED)
    assert result.returncode == 0, result.stderr
    assert figures["pm_ga_0"] == pytest.approx(hand_loop(1e-3, 1)[1], abs=1.0)
    assert figures["pm_x1_gb_0"] == pytest.approx(hand_loop(1e-3, 2)[1], abs=1.0)
    assert figures["pm_min_deg"] == figures["pm_x1_gb_0"]


def test_extracted_only_gates_move():
    module = load_script()
    modified, moved = module.insert_probes(EXTRACTED.read_text(), "two_loops", ["ga", "x1/gb"])
    assert moved == {"ga": 2, "x1_gb": 1}
    lines = modified.splitlines()
    assert ("X0 ba tian_brk0 0 0 sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 "
            "w=0.5 l=1") in lines
    assert ("X6 x1_gb cb 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 "
            "w=1 l=1") in lines
    assert "Cw1 ga x1_gb 1e-18" in lines
    assert "R2 ga 0 1k" in lines
    assert "vtian1 tian_brk1 x1_gb dc 0 ac {tian_v1}" in lines


def test_extracted_missing_net(tmp_path):
    assert_fails(*run(tmp_path, ["gb"], [200e-6], netlist=EXTRACTED),
                 "net gb drives no MOSFET gate")


def test_resistive_pieces_fail():
    module = load_script()
    text = EXTRACTED.read_text().replace("X4 ba ga 0 0", "X4 ba ga__1 0 0")
    with pytest.raises(module.LoopError, match="split into resistive pieces"):
        module.insert_probes(text, "two_loops", ["ga"])


# inputs that must fail
def test_missing_net(tmp_path):
    assert_fails(*run(tmp_path, ["ga", "nosuch"], [200e-6]), "net nosuch drives no MOSFET gate")


def test_missing_cell(tmp_path):
    assert_fails(*run(tmp_path, ["ga"], [200e-6], cell="nosuch"), "nosuch is not in the netlist")


def test_broken_netlist(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NETLIST.read_text().replace("r3b gb 0 1k\n.ends", "r3b gb 0 1k"))
    assert_fails(*run(tmp_path / "run", ["ga"], [200e-6], netlist=broken), "has no .ends")


def test_ngspice_error(tmp_path):
    broken = tmp_path / "unknown.spice"
    broken.write_text(NETLIST.read_text().replace("r3a ga 0 1k\n",
                                                  "r3a ga 0 1k\nxbad ga 0 no_such_cell\n"))
    assert_fails(*run(tmp_path / "run", ["ga"], [200e-6], netlist=broken), "ngspice failed")


def test_loop_without_gain(tmp_path):
    assert_fails(*run(tmp_path, ["ga"], [200e-6, 1e-9]), "never 1")


def test_bench_without_iin(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(BENCH.read_text().replace(".param iin=1e-6\n", ""))
    assert_fails(*run(tmp_path / "run", ["ga"], [200e-6], bench=bench), "no .param iin")


def test_missing_header(tmp_path):
    assert_fails(*run(tmp_path, ["ga"], [200e-6], header=False), "SIGNOFF_HEADER")
