"""Known-answer and failure tests of benches/restart_post.py on synthetic waveforms."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "restart_post.py"

FREQUENCY = 23.9e6
STOP_AT = 15e-6
RELEASE = 25e-6
RUN_END = 70e-6
STOP_DECAY = 1e-6
BEFORE_VPP = 0.6
OVERSHOOT = 0.06
DIP = 0.12
LEVEL_BEFORE = 0.8
LEVEL_AFTER = 0.6
DETECTOR_ERROR = 0.03
VSET_ERROR = 0.002
HEADER = " time v(xi) v(xdut.vdet) v(xdut.vset) v(xdut.reg) v(xdut.xdet.track) v(xdut.xdet.vsr)"
TIMES = f"stop_at = {STOP_AT:.6E}\nstop_end = {RELEASE:.6E}\nrun_end = {RUN_END:.6E}\n"


def bumps(time, dip_first, dip=DIP):
    """Relative envelope after the release: regrowth, then a dip and an overshoot.

    Each bump is a Gaussian of 3 us width; the first peaks 12 us after the release,
    the second 26 us after it.
    """
    since = time - RELEASE
    growth = 1 / (1 + np.exp(-(since - 4e-6) / 0.3e-6))
    first = np.exp(-((since - 12e-6) / 3e-6) ** 2)
    second = np.exp(-((since - 26e-6) / 3e-6) ** 2)
    dip_shape, overshoot = (first, second) if dip_first else (second, first)
    return growth * (1 + OVERSHOOT * overshoot - dip * dip_shape)


def envelope(time, dip_first=True, dip=DIP, comes_back=True, stops=True):
    swing = np.full(time.shape, BEFORE_VPP)
    if stops:
        stopped = (time >= STOP_AT) & (time < RELEASE)
        swing[stopped] *= np.exp(-(time[stopped] - STOP_AT) / STOP_DECAY)
        after = time >= RELEASE
        swing[after] = 0.0
        if comes_back:
            swing[after] = BEFORE_VPP * bumps(time[after], dip_first, dip)
    return swing


def waveform(seed=1, **shape):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-9, 1.0e-9, int(RUN_END / 0.3e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= RUN_END]
    time = np.append(time, RUN_END)

    phase = 2 * math.pi * FREQUENCY * time
    level = np.where(time < RELEASE, LEVEL_BEFORE, LEVEL_AFTER)
    xi = level + envelope(time, **shape) / 2 * np.sin(phase)

    # detector nodes with a ripple at the clock rate that cancels over whole cycles
    vset = np.full(time.shape, 0.9)
    vdet = vset + DETECTOR_ERROR + 0.02 * np.sin(phase)
    vsr = vset - VSET_ERROR

    # REG and the release node, distinct levels during and after the stop
    reg = np.interp(time, [0, STOP_AT, (STOP_AT + RELEASE) / 2, RELEASE, RUN_END],
                    [1.8, 1.8, 0.9, 1.3, 1.7])
    track = np.interp(time, [0, STOP_AT, (STOP_AT + RELEASE) / 2, RELEASE, RUN_END],
                      [0.0, 0.0, 1.5, 0.4, 0.05])
    return np.column_stack((time, xi, vdet, vset, reg, track, vsr))


def write_run(folder, rows, header=HEADER, times=TIMES):
    with (folder / "restart_wave.txt").open("w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, rows, fmt=" %.8e")
    if times is not None:
        (folder / "restart_times.txt").write_text(times)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    notes = []
    for line in result.stdout.splitlines():
        if line.startswith("note: "):
            notes.append(line)
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures, notes


def assert_fails(result, figures, notes):
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.strip()


def expected_settle(dip_first):
    time = np.linspace(RELEASE, RUN_END, 2_000_001)
    outside = np.abs(bumps(time, dip_first) - 1) > 0.02
    return time[np.nonzero(outside)[0][-1]] - RELEASE


def expected_back():
    time = np.linspace(RELEASE, RELEASE + 10e-6, 1_000_001)
    return time[np.argmax(bumps(time, True) >= 0.9)] - RELEASE


# known answers
@pytest.mark.parametrize("dip_first", [True, False])
def test_known_answers(tmp_path, dip_first):
    write_run(tmp_path, waveform(dip_first=dip_first))
    result, figures, notes = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert notes == []
    assert figures["before_vpp"] == pytest.approx(BEFORE_VPP, rel=0.005)
    assert figures["stop_vpp"] == pytest.approx(
        BEFORE_VPP * math.exp(-(RELEASE - 2e-6 - STOP_AT) / STOP_DECAY), rel=0.05)
    assert figures["back_us"] == pytest.approx(1e6 * expected_back(), abs=0.05)
    assert figures["low_vpp"] == pytest.approx(BEFORE_VPP * (1 - DIP), rel=0.005)
    assert figures["high_vpp"] == pytest.approx(BEFORE_VPP * (1 + OVERSHOOT), rel=0.005)
    assert figures["low_pct"] == pytest.approx(-100 * DIP, abs=0.5)
    assert figures["high_pct"] == pytest.approx(100 * OVERSHOOT, abs=0.5)
    assert figures["dip_vpp"] == figures["low_vpp"]
    assert figures["end_vpp"] == pytest.approx(BEFORE_VPP, rel=0.005)
    assert figures["settle_us"] == pytest.approx(1e6 * expected_settle(dip_first), abs=0.1)

    assert figures["reg_stop_min_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["reg_stop_max_v"] == pytest.approx(1.8, abs=1e-3)
    assert figures["reg_after_min_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["reg_after_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["track_stop_min_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["track_stop_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["track_after_min_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["track_after_max_v"] == pytest.approx(0.4, abs=1e-3)


def test_settle_differs_by_order():
    # the overshoot comes last in one order and the dip in the other, so the
    # known answers above tell the two band edges apart
    assert abs(expected_settle(True) - expected_settle(False)) > 0.5e-6


def test_shallow_dip(tmp_path):
    # a dip of 5% hides behind the regrowth's last cycles in the lowest swing
    # after the 10% return, and shows in the one after the 2% return
    write_run(tmp_path, waveform(dip=0.05))
    result, figures, notes = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert -10 <= figures["low_pct"] < -8.5
    assert figures["dip_pct"] == pytest.approx(-5, abs=0.3)


def test_table(tmp_path):
    write_run(tmp_path, waveform())
    result, figures, notes = run(tmp_path)
    assert result.returncode == 0, result.stderr
    with (tmp_path / "restart_table.csv").open(newline="") as handle:
        rows = {round(float(row["time_us"])): row for row in csv.DictReader(handle)}
    assert sorted(rows) == [10, 20, 30, 40, 50, 60, 70]

    steady = rows[10]
    assert float(steady["xi_vpp"]) == pytest.approx(BEFORE_VPP, rel=0.005)
    assert float(steady["xi_mean_v"]) == pytest.approx(LEVEL_BEFORE, abs=2e-3)
    assert float(steady["vdet_vset_mv"]) == pytest.approx(1e3 * DETECTOR_ERROR, abs=0.5)
    assert float(steady["vset_vsr_mv"]) == pytest.approx(1e3 * VSET_ERROR, abs=0.05)
    assert float(steady["reg_v"]) == pytest.approx(1.8)

    stopped = rows[20]
    assert float(stopped["xi_vpp"]) < 0.01
    assert float(stopped["track_v"]) == pytest.approx(1.5, abs=1e-3)

    dip = rows[40]
    expected = BEFORE_VPP * bumps(np.linspace(40e-6 - 24 / FREQUENCY, 40e-6, 101), True).mean()
    assert float(dip["xi_vpp"]) == pytest.approx(expected, rel=0.01)
    assert float(dip["xi_mean_v"]) == pytest.approx(LEVEL_AFTER, abs=2e-3)


def test_never_settles(tmp_path):
    rows = waveform()
    late = rows[:, 0] > RUN_END - 15e-6
    rows[late, 1] = LEVEL_AFTER + (rows[late, 1] - LEVEL_AFTER) * 0.96
    write_run(tmp_path, rows)
    result, figures, notes = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_us" not in figures
    assert figures["end_pct"] == pytest.approx(-4, abs=0.3)
    assert len(notes) == 1 and "never stays within 2%" in notes[0]
    assert figures["dip_pct"] == pytest.approx(-100 * DIP, abs=0.5)


# runs that must fail
def test_never_comes_back(tmp_path):
    # the table is still written, so that the failed restart can be read
    write_run(tmp_path, waveform(comes_back=False))
    assert_fails(*run(tmp_path))
    assert (tmp_path / "restart_table.csv").read_text().count("\n") == 8


def test_crystal_never_stopped(tmp_path):
    write_run(tmp_path, waveform(stops=False))
    assert_fails(*run(tmp_path))


def test_no_oscillation_before_the_stop(tmp_path):
    rows = waveform()
    rows[rows[:, 0] < STOP_AT, 1] = LEVEL_BEFORE
    write_run(tmp_path, rows)
    assert_fails(*run(tmp_path))


def test_run_cut_short(tmp_path):
    rows = waveform()
    write_run(tmp_path, rows[rows[:, 0] < RUN_END - 5e-6])
    assert_fails(*run(tmp_path))


# inputs that must fail
def test_missing_wave(tmp_path):
    (tmp_path / "restart_times.txt").write_text(TIMES)
    assert_fails(*run(tmp_path))


def test_missing_times(tmp_path):
    write_run(tmp_path, waveform(), times=None)
    assert_fails(*run(tmp_path))


@pytest.mark.parametrize("times", [
    TIMES.replace("run_end", "run_stop"),
    TIMES.replace(f"{RELEASE:.6E}", "soon"),
    f"stop_at = {RELEASE:.6E}\nstop_end = {STOP_AT:.6E}\nrun_end = {RUN_END:.6E}\n",
])
def test_garbled_times(tmp_path, times):
    write_run(tmp_path, waveform(), times=times)
    assert_fails(*run(tmp_path))


def test_wrong_header(tmp_path):
    write_run(tmp_path, waveform(), header=HEADER.replace("v(xdut.vdet) v(xdut.vset)",
                                                          "v(xdut.vset) v(xdut.vdet)"))
    assert_fails(*run(tmp_path))


def test_garbled_line(tmp_path):
    write_run(tmp_path, waveform())
    path = tmp_path / "restart_wave.txt"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:30] + " nonsense"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(*run(tmp_path))
