"""Known-answer and failure tests of benches/phase_noise.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "phase_noise.py"
CASE = ROOT / "tests" / "cases" / "phase_noise_points.txt"

sys.path.insert(0, str(ROOT / "benches"))
import phase_noise  # noqa: E402

# Real crystal, computed here from its datasheet figures
FS = 24e6 / math.sqrt(1 + 4e-15 / 12e-12)
LM = 1 / ((2 * math.pi * FS) ** 2 * 4e-15)
WM = 2 * math.pi * 10e3


def run(folder, name="run.log"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), "--log", name], capture_output=True, text=True,
                          env=environment)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def point(current_ua, capacitance_pf=12.0, series_nv=10.0, xi_nv=1.0, current_pa=100.0):
    return {"current": current_ua * 1e-6, "xi_per_amp": 250.0, "capacitance": capacitance_pf * 1e-12,
            "series_noise": series_nv * 1e-9, "current_noise": current_pa * 1e-12, "xi_noise": xi_nv * 1e-9,
            "esr": 80.0}


def test_crystal():
    assert phase_noise.series_frequency() == pytest.approx(23.996001e6, abs=1)
    assert phase_noise.motional_inductance() == pytest.approx(10.998e-3, rel=1e-4)


def test_resonator_part():
    # 0.5 Vpp on XI at 250 V/A is 1 mA of motional current; en^2 / (4 Lm^2 Im^2 wm^2)
    _, resonator, _, _ = phase_noise.leeson(point(200), 0.0)
    expected = (10e-9) ** 2 / (4 * LM**2 * (1e-3) ** 2 * WM**2)
    assert resonator == pytest.approx(expected, rel=1e-6)
    assert phase_noise.dbc(resonator) == pytest.approx(-162.81, abs=0.02)


def test_floor_part():
    # 1 nV/rtHz against a 0.25 V peak
    _, _, floor, _ = phase_noise.leeson(point(200), 0.0)
    assert phase_noise.dbc(floor) == pytest.approx(-167.96, abs=0.02)


def test_pushed_part():
    points = [point(100, 12.0), point(200, 11.9), point(300, 11.8)]
    slopes = phase_noise.pushing(points)

    def pulled(capacitance_pf):
        return FS * math.sqrt(1 + 4e-15 / (capacitance_pf * 1e-12))

    middle = (pulled(11.8) - pulled(12.0)) / 200e-6
    assert slopes[1] == pytest.approx(middle, rel=1e-9)
    assert slopes[0] == pytest.approx((pulled(11.9) - pulled(12.0)) / 100e-6, rel=1e-9)
    # about 0.34 Hz per uA, which 100 pA/rtHz at 10 kHz turns into -172.4 dBc/Hz
    assert middle == pytest.approx(3.39e5, rel=0.01)
    _, _, _, pushed = phase_noise.leeson(points[1], middle)
    assert pushed == pytest.approx(0.5 * (middle * 100e-12 / 10e3) ** 2, rel=1e-9)
    assert phase_noise.dbc(pushed) == pytest.approx(-172.4, abs=0.1)


def test_pushing_sign():
    # more capacitance at more current lowers the frequency
    slopes = phase_noise.pushing([point(100, 11.8), point(200, 11.9), point(300, 12.0)])
    assert all(slope < 0 for slope in slopes)


def test_amplitude_scales_resonator():
    low = phase_noise.leeson(point(200), 0.0, amplitude_vpp=0.5)[1]
    high = phase_noise.leeson(point(200), 0.0, amplitude_vpp=1.0)[1]
    assert low / high == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("noisy_first", [True, False])
def test_worst_point_both_orders(noisy_first):
    quiet = [point(100, 12.0, series_nv=5), point(200, 11.9, series_nv=5), point(300, 11.8, series_nv=5)]
    index = 0 if noisy_first else 2
    quiet[index]["series_noise"] = 50e-9
    result = dict(phase_noise.estimate(quiet))
    assert result["worst_current_ua"] == pytest.approx(quiet[index]["current"] * 1e6)
    assert result["series_noise_nv"] == pytest.approx(50.0)


def test_case_through_main(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    total = 10 ** (-162.81 / 10) + 10 ** (-167.96 / 10) + 10 ** (-172.4 / 10)
    assert result["l10k_dbc"] == pytest.approx(10 * math.log10(total), abs=0.1)
    assert result["q_loaded"] == pytest.approx(2 * math.pi * FS * math.sqrt(1 + 4e-15 / 11.9e-12) * LM / 160,
                                               rel=1e-3)


def test_missing_log(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 1
    assert "missing" in done.stderr


@pytest.mark.parametrize("line", [
    "noise_point current_ua 200 xi_ohm 250 ctot_pf 11.9 en_nv nan in_pa 100 xn_nv 1 esr_ohm 80",
    "noise_point current_ua 200 xi_ohm 250 ctot_pf 11.9 en_nv 10 in_pa 100 xn_nv 1",
    "noise_point current_ua 200 xi_ohm 250 ctot_pf -11.9 en_nv 10 in_pa 100 xn_nv 1 esr_ohm 80",
    "noise_point current_ua 200 xi_ohm 250 ctot_pf 11.9 en_nv ten in_pa 100 xn_nv 1 esr_ohm 80",
])
def test_garbled_point(tmp_path, line):
    text = CASE.read_text().replace(
        "noise_point current_ua 200 xi_ohm 250 ctot_pf 11.9 en_nv 10 in_pa 100 xn_nv 1 esr_ohm 80", line)
    (tmp_path / "run.log").write_text(text)
    done = run(tmp_path)
    assert done.returncode == 1
    assert "phase_noise:" in done.stderr


def test_too_few_points(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if "current_ua 300" not in line]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode == 1
    assert "at least 3" in done.stderr
