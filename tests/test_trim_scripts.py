"""Known-answer and failure tests of the trim benches' readers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import rtl_sim  # noqa: E402
import trim  # noqa: E402
import trim_logic  # noqa: E402
import trim_flow  # noqa: E402
import trim_reset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim"


def search(found_ppm, best_ppm):
    return {"found_code": 30, "best_code": 30,
            "found_hz": 24e6 * (1 + found_ppm * 1e-6), "best_hz": 24e6 * (1 + best_ppm * 1e-6)}


# Figures

def test_figures_known_answer():
    figures = rtl_sim.read_figures("x = 1\nfailures = 3\n  count = 4.5e3  \n", ["failures", "count"])
    assert figures == {"failures": 3.0, "count": 4500.0}


@pytest.mark.parametrize("text", ["", "failures =\n", "failures = 3 4\n", "failures = three\n", "failures = nan\n",
                                  "failures = 1\nfailures = 0\n"])
def test_figures_missing_garbled_or_twice_fail(text):
    with pytest.raises(rtl_sim.SimError):
        rtl_sim.read_figures(text, ["failures"])


# Trim bench

def test_search_known_answer():
    figures = trim.read_search((CASES / "search_output.txt").read_text())
    assert figures["found_code"] == 12
    assert figures["best_code"] == 12
    assert trim.ppm(figures["found_hz"]) == pytest.approx(0.7649, abs=1e-4)


def test_search_garbled_fails():
    with pytest.raises(rtl_sim.SimError):
        trim.read_search((CASES / "search_garbled.txt").read_text())


def test_search_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        trim.read_search((CASES / "no_such_output.txt").read_text())


@pytest.mark.parametrize("line", ["found_code = 64", "found_code = 3.5", "found_code = -1"])
def test_search_code_out_of_range_fails(line):
    text = (CASES / "search_output.txt").read_text().replace("found_code = 12", line)
    with pytest.raises(rtl_sim.SimError):
        trim.read_search(text)


def test_search_far_frequency_fails():
    text = (CASES / "search_output.txt").read_text().replace("found_hz = 24000018.358042", "found_hz = 12000009.179")
    with pytest.raises(rtl_sim.SimError):
        trim.read_search(text)


def test_worst_both_orders():
    low = search(1.5, 0.5)
    high = search(-1.9, -0.7)
    for order in ([low, high], [high, low]):
        error, best = trim.worst(order)
        assert error == pytest.approx(1.9)
        assert best == pytest.approx(0.7)


def test_worst_single_known_answer():
    assert trim.worst([search(1.2, 0.4)]) == pytest.approx((1.2, 0.4))


def test_worst_empty_fails():
    with pytest.raises(rtl_sim.SimError):
        trim.worst([])


# Logic bench and reset test

def test_case_failures_known_answer():
    assert trim_logic.case_failures("FAIL offset: code 3\nfailures = 2\n") == 2


@pytest.mark.parametrize("text", ["failures = -1\n", "failures = 1.5\n", "no figure\n"])
def test_case_failures_bad_count_fails(text):
    with pytest.raises(rtl_sim.SimError):
        trim_logic.case_failures(text)


def test_unknown_outputs_known_answer():
    assert trim_reset.unknown_outputs(f"checks = {trim_reset.CHECKS}\nunknown_outputs = 2\n") == 2


@pytest.mark.parametrize("text", [f"checks = {trim_reset.CHECKS - 1}\nunknown_outputs = 0\n",
                                  "unknown_outputs = 0\n", f"checks = {trim_reset.CHECKS}\nunknown_outputs = x\n"])
def test_unknown_outputs_short_or_garbled_fails(text):
    with pytest.raises(rtl_sim.SimError):
        trim_reset.unknown_outputs(text)


# Flow

def test_slacks_known_answer():
    setup, hold = trim_flow.read_slacks((CASES / "flow_timing.txt").read_text())
    assert setup == pytest.approx(2.5759)
    assert hold == pytest.approx(0.0880)


def test_slacks_worst_in_both_orders():
    lines = ["slack setup slow -0.3", "slack setup fast 0.2", "slack hold slow 0.4", "slack hold fast -0.1"]
    for order in (lines, lines[::-1]):
        assert trim_flow.read_slacks("\n".join(order)) == pytest.approx((-0.3, -0.1))


@pytest.mark.parametrize("change", [("slack hold fast 0.0880\n", ""), ("0.0880", "0.08x"),
                                    ("11.8765", "1e30"), ("slack hold slow", "slack hold fast")])
def test_slacks_missing_garbled_or_untimed_fail(change):
    text = (CASES / "flow_timing.txt").read_text().replace(*change)
    with pytest.raises(rtl_sim.SimError):
        trim_flow.read_slacks(text)


def test_route_violations_known_answer():
    assert trim_flow.read_route_violations(CASES / "flow_route.json") == 5


@pytest.mark.parametrize("name", ["flow_route_garbled.json", "no_such_route.json", "flow_timing.txt"])
def test_route_violations_missing_or_garbled_fail(name):
    with pytest.raises(rtl_sim.SimError):
        trim_flow.read_route_violations(CASES / name)
