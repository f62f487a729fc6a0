"""Known-answer and failure tests of doc/plots.py's readers and figures."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def write_columns(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


# wrdata files

def test_columns(tmp_path):
    path = tmp_path / "plot_noise.txt"
    write_columns(path, ["frequency", "noise_pa"], [(1e3, 100.0), (1e4, 30.0), (1e5, 12.0)])
    frequency, noise = plots.read_columns(path, ["frequency", "noise_pa"])
    assert list(noise) == [100.0, 30.0, 12.0]


def test_columns_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_columns(tmp_path / "plot_noise.txt", ["frequency", "noise_pa"])


@pytest.mark.parametrize("text", [
    "frequency noise\n1e3 100\n1e4 30\n",
    "frequency noise_pa\n1e3 100\n1e4 nan\n",
    "frequency noise_pa\n1e3 100\n1e4 thirty\n",
    "frequency noise_pa\n1e4 100\n1e3 30\n",
    "frequency noise_pa\n1e3 100\n",
])
def test_columns_garbled(tmp_path, text):
    path = tmp_path / "plot_noise.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ["frequency", "noise_pa"])


def test_figure_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("core_ua = 180\nNote: done\ncore_ua = 210.5\n")
    assert plots.read_figure(log, "core_ua") == 210.5
    log.write_text("core_ua = nan\n")
    with pytest.raises(plots.PlotError):
        plots.read_figure(log, "core_ua")
    log.write_text("nothing here\n")
    with pytest.raises(plots.PlotError, match="no core_ua"):
        plots.read_figure(log, "core_ua")


# Figures the script computes

def test_log_interpolate():
    # 1/f noise: 100 at 1 kHz and 1 at 100 kHz gives 10 at 10 kHz
    assert plots.log_interpolate([1e3, 1e5], [100.0, 1.0], 1e4) == pytest.approx(10.0, rel=1e-9)
    assert plots.log_interpolate([1e3, 1e5], [1.0, 100.0], 1e4) == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(plots.PlotError, match="outside"):
        plots.log_interpolate([1e3, 1e5], [100.0, 1.0], 1e6)


def test_settle_time():
    # envelope 1 - exp(-t / 2 us) reaches 95% at 2 us * ln 20 = 5.99 us
    time = np.arange(0, 25e-6, 1e-9)
    value = 0.4 + (1 - np.exp(-time / 2e-6)) * np.sin(2 * math.pi * 24e6 * time)
    settled, swing = plots.settle_time(time, value)
    assert settled == pytest.approx(5.99e-6, abs=0.25e-6)
    assert swing == pytest.approx(2.0, rel=0.01)


def test_settle_time_not_settled():
    time = np.arange(0, 5e-6, 1e-9)
    value = time * np.sin(2 * math.pi * 24e6 * time)
    with pytest.raises(plots.PlotError, match="not settled"):
        plots.settle_time(time, value)


def test_worst_error_both_signs_and_orders():
    transistor = np.full(4, 24e6)
    model = transistor * (1 + np.array([0.5, -1.75, 1.0, 0.2]) * 1e-6)
    assert plots.worst_error_ppm(model, transistor) == pytest.approx(1.75, rel=1e-6)
    assert plots.worst_error_ppm(model[::-1], transistor) == pytest.approx(1.75, rel=1e-6)


# values.csv

def test_amplitude_points():
    points = plots.amplitude_points(CASES / "plot_values.csv")
    assert points[("tt", None)] == [(20.0, 0.7206), (80.0, 0.6092)]
    assert points[("ss_cold", None)] == [(20.0, 0.6873), (80.0, 0.6938)]
    assert points[("tt", 1.62)] == [(20.0, 0.7011), (80.0, 0.5501)]
    assert len(points) == 3


def test_amplitude_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.amplitude_points(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nfunction,tt esr=80,23.9,MHz,schematic\n",
    "row,where,value,unit,netlist\namplitude,tt esr=80,about 0.6,V,schematic\n",
    "row,where,value,unit,netlist\namplitude,esr=80,0.6,V,schematic\n",
    "row,where,value,unit,netlist\namplitude,tt esr=eighty,0.6,V,schematic\n",
    "row,place,value\namplitude,tt esr=80,0.6\n",
    "row,where,value,unit,netlist\namplitude,tt esr=80,0.6,V,schematic\namplitude,tt esr=80.0,0.7,V,schematic\n",
])
def test_amplitude_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.amplitude_points(path)


# The model bench's log

def test_model_table():
    codes, model, transistor = plots.model_table(CASES / "model_log.txt")
    assert list(codes) == list(range(64))
    assert transistor[30] == pytest.approx(24e6)
    assert plots.worst_error_ppm(model, transistor) == pytest.approx(1.5, rel=1e-3)


def test_model_table_in_mhz(tmp_path):
    lines = ["code model_mhz transistor_mhz"]
    lines += [f"{code} {24 + code * 1e-6:.9f} {24 + code * 1e-6 - 2e-6:.9f}" for code in range(64)]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    _, model, transistor = plots.model_table(path)
    assert model[0] == pytest.approx(24e6)
    assert transistor[0] == pytest.approx(24e6 - 2)


@pytest.mark.parametrize("edit", ["drop", "text", "nan", "header", "far"])
def test_model_table_garbled(tmp_path, edit):
    lines = (CASES / "model_log.txt").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[:1] == ["40"])
    if edit == "drop":
        del lines[index]
    elif edit == "text":
        words = lines[index].split()
        lines[index] = " ".join([words[0], "23999x"] + words[2:])
    elif edit == "nan":
        words = lines[index].split()
        lines[index] = " ".join([words[0], "nan"] + words[2:])
    elif edit == "header":
        lines = [line for line in lines if not line.startswith("code")]
    else:
        words = lines[index].split()
        lines[index] = " ".join([words[0], "25000000.0"] + words[2:])
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.model_table(path)


def test_missing_model_log_is_left_out(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--model-log", str(tmp_path / "command.log"),
                           "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "left out" in done.stdout
    assert not list(tmp_path.glob("*.png"))


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--mirror-run", str(tmp_path), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stderr


# osc runs of a sign-off run

def osc_runs(folder):
    """The osc run folders of a sign-off run, each with the post-processing log that osc_amplitudes reads."""
    for line in (CASES / "osc_amplitudes.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        run, xi_vpp = line.split()
        (folder / "osc" / run).mkdir(parents=True)
        (folder / "osc" / run / "post.log").write_text(f"fout_mhz = 23.97\nxi_vpp = {xi_vpp}\nsettle_cycles = 306.5\n")
    return folder


def test_osc_amplitudes(tmp_path):
    points = plots.osc_amplitudes(osc_runs(tmp_path))
    assert points[("tt", None)] == [(20.0, 0.7482), (80.0, 0.6092)]
    assert points[("ss_hot", None)] == [(20.0, 0.7988), (80.0, 0.6359)]
    assert points[("tt", 1.62)] == [(80.0, 0.6131)]
    assert len(points) == 3


def test_osc_amplitudes_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.osc_amplitudes(tmp_path)
    (tmp_path / "osc" / "tt_esr_20").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.osc_amplitudes(tmp_path)


def test_osc_amplitudes_garbled(tmp_path):
    run = tmp_path / "osc" / "tt_esr_20"
    run.mkdir(parents=True)
    (run / "post.log").write_text("osc_post: the wave is missing\n")
    with pytest.raises(plots.PlotError, match="no xi_vpp"):
        plots.osc_amplitudes(tmp_path)
    (run / "post.log").write_text("xi_vpp = big\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.osc_amplitudes(tmp_path)


def test_amplitude_range_both_orders():
    points = {("tt", None): [(20.0, 0.75), (80.0, 0.61)], ("ff_cold", None): [(20.0, 0.70), (80.0, 0.58)],
              ("ff_hot", 1.62): [(20.0, 0.81), (80.0, 0.65)]}
    assert plots.amplitude_range(points) == (0.58, 0.81)
    reordered = {key: series[::-1] for key, series in reversed(list(points.items()))}
    assert plots.amplitude_range(reordered) == (0.58, 0.81)


def test_model_table_transistors_first(tmp_path):
    # the model bench prints its operating point, then the transistors' column before the model's
    lines = ["regulated point: amplitude_vpp 0.68, icore_ua 184, start_code 41",
             "code  transistors_hz     model_hz           error_ppm"]
    for code in range(64):
        transistor = 24e6 * (1 + (60 - code) * 2e-6)
        model = transistor * (1 + (-0.8e-6 if code == 7 else 0.1e-6))
        lines.append(f"{code:4d}  {transistor:.3f}  {model:.3f}  {(model / transistor - 1) * 1e6:+.4f}")
    lines += ["worst code 7", "freq_error_ppm = 0.8"]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    _, model, transistor = plots.model_table(path)
    assert transistor[60] == pytest.approx(24e6)
    assert plots.worst_error_ppm(model, transistor) == pytest.approx(0.8, rel=1e-3)
