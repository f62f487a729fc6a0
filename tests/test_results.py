"""Tests of doc/results.py, which writes the README's results table."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "results.py"
RUN = ROOT / "tests" / "cases" / "results_run"
BEGIN = "<!-- results: written by doc/results.py from build/signoff -->"
END = "<!-- end of results -->"


def write(tmp_path, text):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    return readme


def run(readme, *runs):
    return subprocess.run([sys.executable, str(SCRIPT), str(readme), *map(str, runs)],
                          capture_output=True, text=True)


def test_rows_views_and_verdict_replace_the_old_table(tmp_path):
    readme = write(tmp_path, f"before\n{BEGIN}\nstale\n{END}\nafter\n")
    assert run(readme, RUN).returncode == 0
    text = readme.read_text()
    assert "stale" not in text
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "| results_run | core_gm | 13.8 mS (at least 7) at ss_hot | extracted | pass |" in text
    assert "| results_run | mirror_supply | 0.65 % (at most 0.5) at ff_hot | schematic | fail |" in text
    assert "corners" not in text
    assert "`results_run`: OPEN" in text


def test_readme_without_markers_fails(tmp_path):
    readme = write(tmp_path, "no markers here\n")
    result = run(readme, RUN)
    assert result.returncode != 0
    assert readme.read_text() == "no markers here\n"


def test_missing_run_fails(tmp_path):
    readme = write(tmp_path, f"{BEGIN}\n{END}\n")
    assert run(readme, tmp_path / "nothing").returncode != 0


def test_garbled_report_fails(tmp_path):
    bad = tmp_path / "bad"
    (bad / "spec").mkdir(parents=True)
    (bad / "report.json").write_text("{not json")
    (bad / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    readme = write(tmp_path, f"{BEGIN}\n{END}\n")
    assert run(readme, bad).returncode != 0
