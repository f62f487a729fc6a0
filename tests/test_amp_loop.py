"""Known-answer and failure tests of benches/amp_loop.py on synthetic waveforms and loops."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "amp_loop.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("amp_loop", SCRIPT)
amp_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(amp_loop)

F = amp_loop.FREQUENCY
W = 2 * math.pi * F


def forced_wave(resistance, reactance, drive, xi_vpp, stop=2e-6, points=200):
    """XI, XO and core current of a circuit Z = -R + jX under drive*sin(w t) into XI."""
    time = np.arange(0, stop, 1 / (F * points))
    impedance = -resistance + 1j * reactance
    voltage = (impedance * (-1j * drive) * np.exp(1j * W * time)).real
    xi = 0.45 + 0.5 * xi_vpp * np.sin(W * time + 0.3)
    xo = xi - voltage
    return time, xi, xo, np.full_like(time, 200e-6)


def test_negative_resistance_known_answer():
    time, xi, xo, iout = forced_wave(72.0, -540.0, 1.2e-3, 0.62)
    rn, swing, current = amp_loop.rn_point(time, xi, xo, iout, 1.5e-6, 1.2e-3)
    assert rn == pytest.approx(72.0, rel=1e-3)
    assert swing == pytest.approx(0.62, rel=2e-3)
    assert current == pytest.approx(200e-6)


def test_negative_resistance_sign():
    # A lossy circuit (positive real part) is a negative R_n, not a positive one.
    time, xi, xo, iout = forced_wave(-30.0, -540.0, 1.2e-3, 0.62)
    assert amp_loop.rn_point(time, xi, xo, iout, 1.5e-6, 1.2e-3)[0] == pytest.approx(-30.0, rel=1e-3)


def test_unsettled_point_fails():
    time, xi, xo, iout = forced_wave(72.0, -540.0, 1.2e-3, 0.62, stop=3e-6)
    drift = forced_wave(60.0, -540.0, 1.2e-3, 0.62, stop=3e-6)[2]
    assert amp_loop.settled_rn(time, xi, xo, iout, 2.5e-6, 1.2e-3, "test")[0] == pytest.approx(72.0, rel=1e-3)
    xo = np.where(time < 1.5e-6, drift, xo)
    with pytest.raises(amp_loop.LoopError, match="not settled"):
        amp_loop.settled_rn(time, xi, xo, iout, 2.5e-6, 1.2e-3, "test")


def test_step_response_first_order():
    # h(t) = K (1 - exp(-t/tau)) is K / (1 + j w tau): at the corner, |H| = K/sqrt(2) and -45 degrees.
    gain, tau = -0.42, 0.2e-6
    centre = np.arange(-1e-6, 4e-6, 1e-9)
    mean = 1.0 + 0.05 * gain * np.where(centre >= 0, 1 - np.exp(-np.clip(centre, 0, None) / tau), 0)
    static, response = amp_loop.step_response(centre, mean, 0.0, 0.05)
    corner = 1 / (2 * math.pi * tau)
    value = response(corner)[0]
    assert static == pytest.approx(gain, rel=1e-3)
    assert abs(value) == pytest.approx(abs(gain) / math.sqrt(2), rel=0.01)
    assert np.degrees(np.angle(value / gain)) == pytest.approx(-45.0, abs=0.5)


def test_phase_margin_two_poles():
    # L = 100 / ((1 + s/p1)(1 + s/p2)): the margin follows from |L| = 1 solved by hand.
    p1, p2 = 2 * math.pi * 1e3, 2 * math.pi * 300e3
    frequency = np.logspace(1, 8, 20001)
    s = 2j * math.pi * frequency
    gain = 100 / ((1 + s / p1) * (1 + s / p2))
    omega = np.sqrt((-(p1**2 + p2**2) + np.sqrt((p1**2 + p2**2) ** 2 + 4 * (1e4 - 1) * p1**2 * p2**2)) / 2)
    expected = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))
    margin, crossover = amp_loop.phase_margin(frequency, gain, "test")
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-3)


def test_positive_feedback_fails():
    frequency = np.logspace(1, 8, 2001)
    gain = -100 / (1 + 2j * math.pi * frequency / 1e4)
    with pytest.raises(amp_loop.LoopError, match="not negative feedback"):
        amp_loop.phase_margin(frequency, gain, "test")


def test_loop_gain_sign():
    # VDET falls as the swing grows, so a negative detector gain is negative feedback.
    gain = amp_loop.loop_gain(np.array([1.0]), 3e-3, -0.4, 5e3, 1e5)
    assert gain[0].real == pytest.approx(6.0, rel=1e-4)


class Synthetic:
    """R_n(I, A) = 4e5 I (1.6 - A) Ohm, a regulator of 3 mS and a linear detector."""

    currents = (35e-6, 80e-6, 180e-6, 400e-6)
    levels = np.array([0.4, 0.55, 0.7, 0.85, 1.0])

    @staticmethod
    def rn(current, amplitude):
        return 4e5 * current * (1.6 - amplitude)

    def grid(self):
        return amp_loop.NegativeResistance(
            [tuple((self.rn(i, a), a, i) for a in (0.5, 0.85)) for i in self.currents])

    def outputs(self):
        return 1.2 - 0.42 * self.levels

    def regulator(self):
        frequency = np.logspace(3, 8, 101)
        points = []
        for current in (30e-6, 60e-6, 135e-6, 300e-6, 450e-6):
            vdet = 0.95 + 0.033 * math.log(current / 100e-6) * 2
            points.append((current, vdet, frequency, np.full(frequency.size, 3e-3 + 0j)))
        return points


def first_order(gain, pole_hz):
    return gain, lambda frequency: gain / (1 + 1j * np.atleast_1d(frequency) / pole_hz)


def test_operating_point_known_answer():
    case = Synthetic()
    points = case.regulator()
    currents = np.array([p[0] for p in points])
    vdets = np.array([p[1] for p in points])

    def current_at(vdet):
        return float(np.exp(np.interp(vdet, vdets, np.log(currents))))

    amplitude, current, vdet = amp_loop.operating_point(case.grid(), case.levels, case.outputs(), current_at, 80.0)
    assert case.rn(current, amplitude) == pytest.approx(80.0, rel=0.01)
    assert vdet == pytest.approx(1.2 - 0.42 * amplitude, abs=1e-4)


def test_worst_case_in_both_orders():
    # The slower detector response leaves the smaller margin, whichever way round it is given.
    case = Synthetic()
    slow, fast = first_order(-0.42, 300e3), first_order(-0.42, 3e6)
    forward = dict(amp_loop.compose(case.grid(), case.levels, case.outputs(), [slow, fast], case.regulator()))
    backward = dict(amp_loop.compose(case.grid(), case.levels, case.outputs(), [fast, slow], case.regulator()))
    assert forward["pm_scaled_deg"] == pytest.approx(backward["pm_scaled_deg"])
    cases = [value for name, value in forward.items() if name.startswith("pm_scaled_esr")]
    assert forward["pm_scaled_deg"] == pytest.approx(min(cases))
    assert forward["pm_scaled_esr80_up_deg"] < forward["pm_scaled_esr80_down_deg"]
    assert backward["pm_scaled_esr80_down_deg"] < backward["pm_scaled_esr80_up_deg"]
    assert forward["pm_real_deg"] > forward["pm_scaled_deg"]


def test_garbled_file_fails():
    with pytest.raises(amp_loop.LoopError):
        amp_loop.read_columns(CASES / "amp_loop_garbled.txt", ["time", "v(xi)", "v(vdet)", "v(vset)"])


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(xi) v(vdet)\n 0 1 2\n 1e-9 1 2\n")
    with pytest.raises(amp_loop.LoopError, match="header"):
        amp_loop.read_columns(path, ["time", "v(xi)", "v(vdet)", "v(vset)"])


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(amp_loop.LoopError, match="wrote no"):
        amp_loop.read_ac(tmp_path / "amp_loop_reg_ac_1")


def test_reads_ac_case():
    frequency, real, imag = amp_loop.read_ac(CASES / "amp_loop_reg_ac")
    assert frequency[0] == pytest.approx(1e3)
    assert real[0] == pytest.approx(3.365e-3, rel=1e-3)
    assert imag[0] < 0 and imag[-1] > 0


def test_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          cwd=tmp_path, timeout=60)
    assert done.returncode != 0 and not done.stdout and "SIGNOFF_DIR" in done.stderr


def test_xi_level_path_adds_to_the_detector():
    # A static path of XI's DC level, -0.3 V per Vpp seen at VDET with gain 1, is the same loop as a
    # detector of -0.72 V/Vpp.
    case = Synthetic()
    flat = lambda value: (lambda frequency: np.full(np.atleast_1d(frequency).size, value, dtype=complex))
    detector = [(-0.42, flat(-0.42))] * 2
    with_path = dict(amp_loop.compose(case.grid(), case.levels, case.outputs(), detector, case.regulator(),
                                      flat(1.0), lambda esr, current, amplitude: (flat(0.0), flat(-0.3))))
    stronger = [(-0.72, flat(-0.72))] * 2
    plain = dict(amp_loop.compose(case.grid(), case.levels, case.outputs(), stronger, case.regulator()))
    assert with_path["pm_scaled_deg"] == pytest.approx(plain["pm_scaled_deg"], abs=0.05)
    assert with_path["fc_scaled_esr80_up_khz"] == pytest.approx(plain["fc_scaled_esr80_up_khz"], rel=1e-3)
