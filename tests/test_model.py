import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_params  # noqa: E402
from amp_loop import LoopError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.txt"


# Hand computation of the case file's network at code 37 (B5, B2, B0)

def hand_frequency(offset_ppm=0.0):
    fs = 23996001.0 * (1 + 1e-6 * offset_ppm)
    cm, c0 = 4e-15, 2e-12
    c1 = 12.5e-12 + 0.3e-12 + 1.2e-12 + 9.6e-12
    c2 = 13.0e-12 + 0.3e-12 + 1.2e-12 + 9.6e-12
    g1 = 20e-6 + 0.4e-6 + 1.6e-6 + 12.8e-6
    g2 = 30e-6 + 50e-6 + 0.4e-6 + 1.6e-6 + 12.8e-6
    lm = 1 / ((2 * math.pi * fs) ** 2 * cm)

    def residual(f):
        w = 2 * math.pi * f
        y1 = g1 + 1j * w * c1
        y2 = g2 + 1j * w * c2
        gm = 6e-3 * cmath.exp(-1j * w * 30e-12)
        y = y1 * y2 / (y1 + y2 + gm) + 5e-6 + 1j * w * (0.15e-12 + c0)
        return w * lm - 1 / (w * cm) + (1 / y).imag

    low, high = fs, fs * 1.004
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if residual(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def run_model(tmp_path, params, offset_ppm=0.0, cycles=200):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "xo_model.sv"),
                    str(ROOT / "benches" / "model_tb.sv")], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+offset_ppm={offset_ppm}",
                           f"+cycles={cycles}"], capture_output=True, text=True, timeout=120)


def test_model_frequency_known_answer(tmp_path):
    result = run_model(tmp_path, CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, clock = model.parse_model_log(result.stdout)
    expected = hand_frequency()
    # the load pulls this crystal about 190 ppm above fs
    assert 150 < (expected / 23996001.0 - 1) * 1e6 < 230
    assert abs(freq[37] / expected - 1) < 0.1e-6
    assert abs(clock[37] / expected - 1) < 0.1e-6
    # more load, lower frequency
    assert freq[0] > freq[37] > freq[63]


def test_model_crystal_offset(tmp_path):
    result = run_model(tmp_path, CASE, offset_ppm=-20)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, _ = model.parse_model_log(result.stdout)
    assert abs(freq[37] / hand_frequency(-20) - 1) < 0.1e-6
    assert -20.5 < (freq[37] / hand_frequency() - 1) * 1e6 < -19.5


def test_model_missing_key_fails(tmp_path):
    params = tmp_path / "missing.txt"
    params.write_text("".join(line for line in CASE.read_text().splitlines(True) if not line.startswith("gm_s ")))
    result = run_model(tmp_path, params)
    assert result.returncode != 0
    assert "no gm_s" in result.stdout + result.stderr


@pytest.mark.parametrize("line", ["gm_s", "gm_s six", "gm_s 6e-3 S", "gm_s 6e-3\ngm_s 6e-3", "gain_s 1"])
def test_model_garbled_line_fails(tmp_path, line):
    params = tmp_path / "garbled.txt"
    kept = [text for text in CASE.read_text().splitlines() if not text.startswith("gm_s ")]
    params.write_text("\n".join(kept + [line]) + "\n")
    result = run_model(tmp_path, params)
    assert result.returncode != 0


def test_model_missing_file_fails(tmp_path):
    result = run_model(tmp_path, tmp_path / "none.txt")
    assert result.returncode != 0


# Network and solver of model_params.py

def test_pulled_frequency_of_a_plain_load():
    # a lossless load C in parallel with C0 gives fs sqrt(1 + Cm/(C0 + C)) exactly
    load = 10e-12
    fs = model_params.FS
    found = model_params.pulled_frequency(lambda f: 2j * math.pi * f * load, fs)
    assert abs(found / 24e6 - 1) < 1e-9
    assert abs(found / (fs * math.sqrt(1 + 4e-15 / 12e-12)) - 1) < 1e-10


def test_pulled_frequency_without_a_root_fails():
    with pytest.raises(LoopError):
        model_params.pulled_frequency(lambda f: -1e-3j, model_params.FS)


def test_network_matches_the_hand_computation():
    network = model_params.Network(model_params.read_params(CASE))
    assert abs(network.frequency(37) / hand_frequency() - 1) < 1e-9


def test_two_port_parts_of_a_pierce_core():
    w = model_params.OMEGA
    y1, y2, yb, gm = 1e-6 + 1j * w * 20e-12, 2e-6 + 1j * w * 21e-12, 5e-6 + 1j * w * 0.1e-12, 6e-3 - 1e-4j
    y = np.array([[y1 + yb, -yb], [gm - yb, y2 + yb]])
    parts = model_params.two_port_parts(y)
    for found, given in zip(parts, (y1, y2, yb, gm)):
        assert abs(found - given) < 1e-12
    # with no gm the pins are in series, with the bridge beside them
    assert abs(model_params.network_admittance(y1, y2, yb, 0) - (1 / (1 / y1 + 1 / y2) + yb)) < 1e-12


def test_params_file_round_trip_and_failures(tmp_path):
    params = model_params.read_params(CASE)
    path = tmp_path / "params.txt"
    model_params.write_params(path, params, ["written by a test"])
    assert model_params.read_params(path) == params

    del params["c2_bit3_f"]
    with pytest.raises(LoopError, match="c2_bit3_f"):
        model_params.write_params(path, params)
    path.write_text(CASE.read_text().replace("gm_s 6e-3", "gm_s 6e-3 S"))
    with pytest.raises(LoopError):
        model_params.read_params(path)
    path.write_text(CASE.read_text().replace("gm_s 6e-3", "gm_s six"))
    with pytest.raises(LoopError):
        model_params.read_params(path)


# Regulated point

def regulated_case():
    map_vdet = np.array([0.7, 0.8, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2])
    map_current = 100e-6 * np.exp(25 * (np.clip(map_vdet, 0.8, 1.1) - 0.9))
    det_swings = np.array([0.4, 0.6, 0.8, 1.0])
    det_vdet = 1.3 - 0.5 * det_swings
    # R_n = 40 + 200 ln(I/100u)/ln(4) - 100 (A - 0.5) at both currents' spacing
    def rn(current, amplitude):
        return 40 + 200 * math.log(current / 100e-6) / math.log(4) - 100 * (amplitude - 0.5)
    points = [tuple((rn(i, a), a, i) for a in (0.5, 0.85)) for i in (100e-6, 400e-6)]
    return map_vdet, map_current, det_swings, det_vdet, points, rn


def test_regulated_point_known_answer():
    map_vdet, map_current, det_swings, det_vdet, points, rn = regulated_case()
    amplitude, current, vdet = model_params.solve_regulated_point(map_vdet, map_current, det_swings, det_vdet,
                                                                   points, 80.0)
    assert abs(vdet - (1.3 - 0.5 * amplitude)) < 1e-9
    assert 0.9 < vdet < 1.1
    assert abs(current / (100e-6 * math.exp(25 * (vdet - 0.9))) - 1) < 1e-6
    assert abs(rn(current, amplitude) - 80.0) < 0.5
    # a higher ESR needs more current, at a smaller swing
    higher = model_params.solve_regulated_point(map_vdet, map_current, det_swings, det_vdet, points, 120.0)
    assert higher[1] > current and higher[0] < amplitude


def test_regulated_point_fails_without_a_crossing():
    map_vdet, map_current, det_swings, det_vdet, points, _ = regulated_case()
    with pytest.raises(LoopError):
        model_params.solve_regulated_point(map_vdet, map_current, det_swings, det_vdet, points, 2000.0)
    with pytest.raises(LoopError):
        model_params.solve_regulated_point(map_vdet, map_current[::-1], det_swings, det_vdet, points, 80.0)


# Comparison

def test_worst_error_in_both_orders():
    transistors = [24.0e6, 24.001e6, 24.002e6]
    model_hz = [24.0e6 * (1 + 0.5e-6), 24.001e6 * (1 - 1.5e-6), 24.002e6 * (1 + 1.0e-6)]
    worst, code, _ = model.worst_error(model_hz, transistors)
    assert code == 1 and abs(worst + 1.5) < 1e-6
    worst, code, _ = model.worst_error(model_hz[::-1], transistors[::-1])
    assert code == 1 and abs(worst + 1.5) < 1e-6
    swapped = [model_hz[1], model_hz[0], model_hz[2]]
    worst, code, _ = model.worst_error(swapped, [transistors[1], transistors[0], transistors[2]])
    assert code == 0 and abs(worst + 1.5) < 1e-6


def test_worst_error_needs_equal_lists():
    with pytest.raises(LoopError):
        model.worst_error([24e6], [24e6, 24e6])
    with pytest.raises(LoopError):
        model.worst_error([], [])


def test_model_log_needs_every_code():
    text = "".join(f"code {c} freq_hz 24000000.0 clock_hz 24000000.0\n" for c in range(64))
    freq, clock = model.parse_model_log(text)
    assert len(freq) == 64 and clock[63] == 24e6
    with pytest.raises(LoopError):
        model.parse_model_log(text.replace("code 17 ", "code 71 "))
    with pytest.raises(LoopError):
        model.parse_model_log("")


def test_nodesets_take_node_voltages_only():
    text = "xdut.xi = 5.9e-01\nvsup#branch = -1e-3\nxdut.reg = 1.8\n" + "".join(f"n{k} = {k}e-1\n" for k in range(10))
    lines = model_params.nodesets(text)
    assert ".nodeset v(xdut.xi)=0.59" in lines
    assert not any("branch" in line for line in lines)
    with pytest.raises(LoopError):
        model_params.nodesets("Error: no such vector\n")


def test_transistor_frequency_from_a_plain_load():
    grid = np.linspace(23.997e6, 24.004e6, 8)
    impedances = [1 / (2j * math.pi * grid * load) for load in (8e-12, 10e-12, 12e-12)]
    params = {"fs_hz": model_params.FS, "cm_f": 4e-15, "c0_f": 2e-12}
    found = model.transistor_frequencies(grid, impedances, params)
    assert abs(found[1] / 24e6 - 1) < 1e-8
    assert found[0] > found[1] > found[2]


# Parsing of the runs' output

def test_bank_rows_known_answer_and_failures():
    rows = "".join(f"bank {case} {1e-6 * case} {4.3e-5 * (2 ** case - 1) + 3e-5}\n" for case in range(7))
    base, bits = model_params.bank_rows("Note: noise\n" + rows)
    assert abs(base - 3e-5j) < 1e-12
    # bit k alone is case k + 1, so it adds 2^(k+1) - 1 steps of 43 uS over code 0
    assert abs(bits[0] - (1e-6 + 4.3e-5j)) < 1e-12
    assert abs(bits[5] - (6e-6 + 4.3e-5 * 63j)) < 1e-10
    with pytest.raises(LoopError):
        model_params.bank_rows(rows.replace("bank 3 ", "bank 9 "))
    with pytest.raises(LoopError):
        model_params.bank_rows(rows.replace("bank 2 2e-06", "bank 2 two"))


def test_complex_rows_need_their_header(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("frequency z11 z11 z21 z21\n2.4e7 1.0 -2.0 3.0 -4.0\n")
    frequency, (z11, z21) = model_params.read_complex_rows(path, ["z11", "z21"])
    assert frequency[0] == 2.4e7 and z11[0] == 1 - 2j and z21[0] == 3 - 4j
    path.write_text("frequency z11 z21\n2.4e7 1.0 -2.0\n")
    with pytest.raises(LoopError):
        model_params.read_complex_rows(path, ["z11", "z21"])
    path.write_text("frequency z11 z11 z21 z21\n2.4e7 1.0 nan 3.0 -4.0\n")
    with pytest.raises(LoopError):
        model_params.read_complex_rows(path, ["z11", "z21"])
    with pytest.raises(LoopError):
        model_params.read_complex_rows(tmp_path / "none.txt", ["z11"])


def test_corner_esr_must_be_a_positive_number(monkeypatch):
    monkeypatch.delenv("SIGNOFF_ESR", raising=False)
    with pytest.raises(LoopError):
        model_params.corner_esr()
    assert model_params.corner_esr("80") == 80.0
    with pytest.raises(LoopError):
        model_params.corner_esr("eighty")
    with pytest.raises(LoopError):
        model_params.corner_esr("-20")
