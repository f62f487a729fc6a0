"""Tests of doc/restart_report.py on a small run folder."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "restart_report.py"
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_folder(tmp_path):
    out = tmp_path / "restart"
    shutil.copytree(CASES / "restart_run", out)
    return out


def add_corner(out, corner, post=None):
    folder = out / "spec" / "restart" / corner
    shutil.copytree(out / "spec" / "restart" / "tt", folder)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def report(out, corners="tt,ss_cold"):
    page = out.parent / "restart.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out), str(CASES / "restart_run.log"),
                             "--corners", corners, "--out", str(page)],
                            capture_output=True, text=True, timeout=60)
    return result, page.read_text() if page.is_file() else None


def figure_row(page, about):
    rows = [line for line in page.splitlines() if line.startswith(f"| {about} |")]
    assert len(rows) == 1, about
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def test_both_corners(run_folder):
    folder = add_corner(run_folder, "ss_cold")
    post = folder / "post.log"
    post.write_text(post.read_text().replace("dip_vpp = 0.5702", "dip_vpp = 0.5401"))
    result, page = report(run_folder)
    assert result.returncode == 0, result.stderr
    assert figure_row(page, "Figure")[2:] == ["tt", "ss_cold"]
    assert figure_row(page, "Conditions")[2] == "tt, 1.8 V, 27 C, ESR 80 Ohm"
    assert figure_row(page, "Stop")[2] == "stop at 60 us for 600 us, 1000 us after"
    dip = "lowest cycle swing from the first cycle within 2% to 1 ms after the release"
    assert figure_row(page, dip)[1:] == ["V", "0.5702", "0.5401"]
    settle = "release until every cycle stays within 2% of the swing before"
    assert figure_row(page, settle)[2:] == ["none", "none"]
    assert "never stays within 2% of 0.6143 V" in page
    assert "| 20 | 0.6142 | 0.4752 | -56.63 | -1.852 | 1.799 | 0.6142 |" in page
    assert "## Failures\n\nNone." in page


def test_missing_corner_is_a_failure(run_folder):
    result, page = report(run_folder)
    assert result.returncode == 1
    assert "- ss_cold: no run folder" in page


def test_failed_post_is_a_failure(run_folder):
    add_corner(run_folder, "ss_cold", post="restart_post: XI never comes back within 10% of 0.6 V\n")
    result, page = report(run_folder)
    assert result.returncode == 1
    assert "- ss_cold: restart_post: XI never comes back" in page
    assert "| tt REG V | ss_cold XI Vpp |" in page


def test_missing_figure_without_a_note_is_a_failure(run_folder):
    folder = add_corner(run_folder, "ss_cold")
    lines = (folder / "post.log").read_text().splitlines()
    (folder / "post.log").write_text("\n".join(line for line in lines if not line.startswith("note:")))
    result, page = report(run_folder)
    assert result.returncode == 1
    assert "- ss_cold: post.log lacks settle_us" in page


def test_no_post_log_is_a_failure(run_folder):
    folder = add_corner(run_folder, "ss_cold")
    (folder / "post.log").unlink()
    result, page = report(run_folder)
    assert result.returncode == 1
    assert "- ss_cold: no post.log" in page


def test_garbled_table_writes_nothing(run_folder):
    table = run_folder / "spec" / "restart" / "tt" / "restart_table.csv"
    table.write_text(table.read_text().replace("0.47521", "n/a"))
    result, page = report(run_folder, corners="tt")
    assert result.returncode == 1
    assert page is None
    assert "unreadable row" in result.stderr
