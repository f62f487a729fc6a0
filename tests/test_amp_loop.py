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
        frequency = np.logspace(0, 8, 161)
        points = []
        for current in (30e-6, 60e-6, 135e-6, 300e-6, 450e-6):
            vdet = 0.95 + 0.033 * math.log(current / 100e-6) * 2
            points.append((current, vdet, frequency, np.full(frequency.size, 3e-3 + 0j)))
        return points


def first_order(gain, pole_hz):
    return lambda frequency: gain / (1 + 1j * np.atleast_1d(frequency) / pole_hz)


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
    frequency, (gain,) = amp_loop.read_ac(CASES / "amp_loop_reg_ac")
    assert frequency[0] == pytest.approx(1e3)
    assert gain[0].real == pytest.approx(3.365e-3, rel=1e-3)
    assert gain[0].imag < 0 and gain[-1].imag > 0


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
    detector = [flat(-0.42)] * 2
    with_path = dict(amp_loop.compose(case.grid(), case.levels, case.outputs(), detector, case.regulator(),
                                      flat(1.0), lambda esr, current, amplitude: (flat(0.0), flat(-0.3))))
    stronger = [flat(-0.72)] * 2
    plain = dict(amp_loop.compose(case.grid(), case.levels, case.outputs(), stronger, case.regulator()))
    assert with_path["pm_scaled_deg"] == pytest.approx(plain["pm_scaled_deg"], abs=0.05)
    assert with_path["fc_scaled_esr80_up_khz"] == pytest.approx(plain["fc_scaled_esr80_up_khz"], rel=1e-3)


# Baselines and drift of the step records

def test_step_baseline_ends_before_the_step():
    # An instant 10 mV step of XI's DC level under the carrier is exactly one volt per volt. Windows that
    # straddle the step must not set the level before it.
    time = np.arange(0, 3e-6, 1 / (F * 200))
    step = 1.5e-6 + 0.3 / F
    xi = 0.45 + 0.01 * (time >= step) + 0.35 * np.sin(W * time)
    centre, mean = amp_loop.cycle_mean(time, xi, step - 1e-6, 2.9e-6)
    static, response = amp_loop.step_response(centre, mean, step, 0.01)
    assert static == pytest.approx(1.0, abs=2e-3)
    assert response(np.array([1e3, 1e5])) == pytest.approx([1.0, 1.0], abs=5e-3)


def drifting_step(gain=0.3, tau=0.2e-6, slope=-200.0, size=0.01, kink=0.0):
    """One-cycle means of a first-order step response at t = 0 on a steady drift of SLOPE V/s."""
    centre = np.arange(-3e-6, 4e-6, 1e-9)
    rise = np.where(centre >= 0, 1 - np.exp(-np.clip(centre, 0, None) / tau), 0.0)
    return centre, 1.28 + slope * centre + size * gain * rise + kink * (centre >= -1e-6)


def test_drift_before_the_step_is_taken_off():
    # VSET drifts by -0.2 mV/us. Left in, it takes 0.08 off a response of 0.3 over the 4 us record.
    centre, mean = drifting_step()
    static, response = amp_loop.step_response(centre, mean, 0.0, 0.01, drift=True)
    corner = response(1 / (2 * math.pi * 0.2e-6))[0]
    assert static == pytest.approx(0.3, rel=1e-3)
    assert abs(corner) == pytest.approx(0.3 / math.sqrt(2), rel=0.01)
    assert math.degrees(np.angle(corner)) == pytest.approx(-45.0, abs=0.5)
    assert amp_loop.step_response(centre, mean, 0.0, 0.01)[0] == pytest.approx(0.3 - 0.08, abs=2e-3)


def test_crooked_record_before_the_step_fails():
    centre, mean = drifting_step(kink=0.5e-3)
    with pytest.raises(amp_loop.LoopError, match="straight drift"):
        amp_loop.step_response(centre, mean, 0.0, 0.01, drift=True)


def test_unsettled_step_record_fails():
    t = np.arange(0, 4e-6, 1e-9)
    amp_loop.check_settled(t, 1 - np.exp(-t / 0.2e-6), "test")
    with pytest.raises(amp_loop.LoopError, match="not settled"):
        amp_loop.check_settled(t, 1 - np.exp(-t / 2e-6), "test")


# Slow paths of the detector from its .ac

AC_POINTS = np.logspace(0, 6, 121)


def constant(value):
    return lambda frequency: np.full(np.atleast_1d(frequency).size, value, dtype=complex)


def high_pass(corner_hz, frequency=AC_POINTS):
    return 1j * frequency / corner_hz / (1 + 1j * frequency / corner_hz)


def test_join_carries_the_ac_corner_below_the_join():
    # VSET's share of the swing through an RC high-pass at 130 Hz: 3 dB down and +45 deg at the corner.
    joined = amp_loop.join_slow(constant(0.42), AC_POINTS, high_pass(130.0), 40e3, "test")
    at_corner = joined(130.0)[0]
    assert abs(at_corner) == pytest.approx(0.42 / math.sqrt(2), rel=5e-3)
    assert math.degrees(np.angle(at_corner)) == pytest.approx(45.0, abs=0.5)
    assert abs(joined(1.3)[0]) == pytest.approx(0.0042, rel=0.02)
    assert joined(np.array([40e3, 1e5, 1e7])) == pytest.approx([0.42, 0.42, 0.42])


def test_level_path_is_the_band_pass_of_the_two_filters():
    # XI's level reaches VDET through dg's 400 Hz high-pass and VSET through that and VSET's own 130 Hz
    # one, so VDET - VSET peaks at sqrt(400 * 130) Hz with 130 / 530 and no phase.
    dg = high_pass(400.0)
    ac = (AC_POINTS, dg, dg * high_pass(130.0), dg)
    swing = [(constant(-0.39), constant(0.42)), (constant(-0.40), constant(0.43))]
    responses, level, log = amp_loop.detector_paths(swing, (constant(1.0), constant(1.0)), ac)
    peak = level(math.sqrt(400 * 130))[0]
    assert abs(peak) == pytest.approx(130 / 530, rel=0.01)
    assert math.degrees(np.angle(peak)) == pytest.approx(0.0, abs=1.0)
    assert abs(level(1e5)[0]) < 1e-12
    assert len(log) == 3 and "VDET per volt" in log[1] and "VSET per volt" in log[2]

    # the swing counts once below VSET's corner and twice above it, each direction its own
    assert responses[0](np.array([2.0, 20e3, 1e5])) == pytest.approx([-0.39, -0.81, -0.81], abs=0.01)
    assert responses[1](np.array([2.0, 20e3, 1e5])) == pytest.approx([-0.40, -0.83, -0.83], abs=0.01)


@pytest.mark.parametrize("record", [0.9, -1.0])
def test_record_far_from_the_ac_fails(record):
    ones = np.ones(AC_POINTS.size, dtype=complex)
    with pytest.raises(amp_loop.LoopError, match="apart near the join"):
        amp_loop.detector_paths([(constant(-0.39), constant(0.42))] * 2, (constant(record), constant(1.0)),
                                (AC_POINTS, ones, ones, ones))


def test_vset_filter_still_moving_at_the_join_fails():
    ones = np.ones(AC_POINTS.size, dtype=complex)
    with pytest.raises(amp_loop.LoopError, match="not done"):
        amp_loop.detector_paths([(constant(-0.39), constant(0.42))] * 2, (constant(1.0), constant(1.0)),
                                (AC_POINTS, ones, high_pass(20e3), ones))


def test_ac_short_of_the_loop_grid_fails():
    points = np.logspace(1, 6, 101)
    ones = np.ones(points.size, dtype=complex)
    with pytest.raises(amp_loop.LoopError, match="short of"):
        amp_loop.detector_paths([(constant(-0.39), constant(0.42))] * 2, (constant(1.0), constant(1.0)),
                                (points, ones, ones, ones))


DET_AC_NAMES = ["v(vdet)", "v(vset)", "v(xdet.pk)"]


def test_reads_detector_ac_case():
    # VSET over pk in the case is an RC high-pass at 130 Hz.
    frequency, (vdet, vset, pk) = amp_loop.read_ac(CASES / "amp_loop_det_ac", DET_AC_NAMES)
    transfer = vset / pk
    corner = int(np.argmin(np.abs(frequency - 130.0)))
    assert frequency[corner] == pytest.approx(130.0)
    assert abs(transfer[corner]) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(transfer[corner])) == pytest.approx(45.0, abs=0.1)
    assert vdet[-1] == pytest.approx(0.95 - 0.0095j)


def test_detector_ac_without_pk_fails():
    with pytest.raises(amp_loop.LoopError, match="header"):
        amp_loop.read_ac(CASES / "amp_loop_det_ac_no_pk", DET_AC_NAMES)


def test_garbled_detector_ac_fails():
    with pytest.raises(amp_loop.LoopError):
        amp_loop.read_ac(CASES / "amp_loop_det_ac_garbled", DET_AC_NAMES)


def test_missing_detector_ac_fails(tmp_path):
    with pytest.raises(amp_loop.LoopError, match="wrote no"):
        amp_loop.read_ac(tmp_path / "amp_loop_det_ac.txt", DET_AC_NAMES)


def test_regulator_sweep_short_of_the_grid_fails():
    case = Synthetic()
    points = [(current, vdet, frequency[30:], gain[30:]) for current, vdet, frequency, gain in case.regulator()]
    with pytest.raises(amp_loop.LoopError, match="outside its sweep"):
        amp_loop.compose(case.grid(), case.levels, case.outputs(), [first_order(-0.42, 3e6)] * 2, points)


# Margin with several unity crossings

def two_dips(first, second):
    """|L| falls through 1 at 100 Hz, rises through it at 1 kHz and falls again at 100 kHz.

    The phase is FIRST at the lowest crossing, SECOND at the highest, and their mean between.
    """
    frequency = np.logspace(0, 7, 7001)
    position = np.log10(frequency)
    log_m = np.interp(position, [0, 2, 2.5, 3, 4, 5, 7], [2, 0, -0.5, 0, 0.5, 0, -2])
    phase = np.interp(position, [0, 1.5, 2.5, 3.5, 4.5, 7], [0, first, first, second, second, second])
    return frequency, 10 ** log_m * np.exp(1j * np.radians(phase))


def test_worst_of_several_crossings_in_both_orders():
    low = amp_loop.phase_margin(*two_dips(-150.0, -110.0), "test")
    high = amp_loop.phase_margin(*two_dips(-110.0, -150.0), "test")
    assert low[0] == pytest.approx(30.0, abs=0.01) and low[1] == pytest.approx(100.0, rel=1e-3)
    assert high[0] == pytest.approx(30.0, abs=0.01) and high[1] == pytest.approx(1e5, rel=1e-3)


def test_missing_probe_is_an_ngspice_error():
    # ngspice's words when the detector no longer has the inner net that the .ac deck probes
    assert amp_loop.ERROR_LINE.search(" Reference value :  1.00000e+00Error: no such vector xdet.pk")
    assert not amp_loop.ERROR_LINE.search("No. of Data Rows : 121")
