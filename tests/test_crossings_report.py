import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

NOISE_LOG = """\
point: shift -0.29 V, iout 40.0 uA, 17.0 pA/rtHz, pair -60.0 mV
point: shift -0.20 V, iout 160.0 uA, 32.0 pA/rtHz, pair 10.0 mV
point: shift -0.24 V, iout 70.0 uA, 21.0 pA/rtHz, pair -30.0 mV
"""


def test_points_sorted_by_pair():
    points = report.noise_points(NOISE_LOG)
    assert [p[0] for p in points] == [-60.0, -30.0, 10.0]


def test_reads_between_points():
    points = report.noise_points(NOISE_LOG)
    current, noise = report.at_pair(points, -10.0)
    # halfway from -30 to 10 mV
    assert current == pytest.approx(115.0)
    assert noise == pytest.approx(26.5)


def test_end_points_and_outside():
    points = report.noise_points(NOISE_LOG)
    assert report.at_pair(points, -60.0) == pytest.approx((40.0, 17.0))
    assert report.at_pair(points, 10.0) == pytest.approx((160.0, 32.0))
    with pytest.raises(ValueError):
        report.at_pair(points, 10.5)
    with pytest.raises(ValueError):
        report.at_pair(points, -61.0)


def test_garbled_and_short_logs_fail():
    with pytest.raises(ValueError):
        report.noise_points(NOISE_LOG.replace("pair -30.0 mV", "pair mV"))
    with pytest.raises(ValueError):
        report.noise_points(NOISE_LOG.splitlines()[0])
    # current falling while the pair input rises
    with pytest.raises(ValueError):
        report.noise_points(NOISE_LOG.replace("iout 70.0", "iout 200.0"))


def test_regulated_pair_once():
    assert report.regulated_pair("idd_ua = 742\npair_mv = -12.5\n") == -12.5
    with pytest.raises(ValueError):
        report.regulated_pair("idd_ua = 742\n")
    with pytest.raises(ValueError):
        report.regulated_pair("pair_mv = 1\npair_mv = 2\n")


def test_rows_per_crossing(tmp_path):
    noise = tmp_path / "spec" / "mirror_noise" / "fs_hot"
    noise.mkdir(parents=True)
    (noise / "run.log").write_text(NOISE_LOG)
    for name, pair in (("fs_hot_esr_20", "-45.0"), ("fs_hot_esr_80.0", "0.0"), ("fs_hot_esr_80_vdd_1.98", "5.0")):
        run = tmp_path / "spec" / "osc" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"pair_mv = {pair}\n")
    rows = report.regulated_noise(tmp_path, ["fs_hot", "sf_cold"])
    assert len(rows) == 3
    assert rows[0].startswith("| fs_hot | 20 | -45.00 | 55.0 | 19.00 | met")
    assert rows[1].startswith("| fs_hot | 80.0 | 0.00 | 137.5 | 29.25 | met")
    assert "no run" in rows[2]


def test_noise_over_limit_is_missed(tmp_path):
    noise = tmp_path / "spec" / "mirror_noise" / "fs_hot"
    noise.mkdir(parents=True)
    (noise / "run.log").write_text(NOISE_LOG.replace("32.0 pA", "68.0 pA"))
    run = tmp_path / "spec" / "osc" / "fs_hot_esr_80"
    run.mkdir(parents=True)
    (run / "run.log").write_text("pair_mv = 10.0\n")
    assert report.regulated_noise(tmp_path, ["fs_hot"])[0].endswith("| 68.00 | missed |")
