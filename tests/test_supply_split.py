"""Known-answer and failure tests of doc/supply_split.py."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supply_split"

sys.path.insert(0, str(ROOT / "doc"))
import supply_split  # noqa: E402


def macro_lines(deck):
    start = deck.index(".subckt aarxo")
    return deck[start:deck.index(".ends aarxo")].splitlines()


# Sense deck

def test_deck_senses_every_instance_on_vdd_and_iref():
    deck = supply_split.sense_deck((CASES / "bench.sp").read_text(), (CASES / "macro.spice").read_text())
    lines = macro_lines(deck)
    assert "vsense_vdd_xbias VDD vdd_xbias 0" in lines
    assert "vsense_iref_xbias IREF iref_xbias 0" in lines
    assert "xbias vdd_xbias VSS iref_xbias nb bias_ref" in lines
    assert "xmir vdd_xmir VSS nb XO fvf_mirror" in lines
    assert "xbankxo XO vdd_xbankxo VSS B0 B1 B2 B3 B4 B5 load_bank" in lines
    assert "xcore XI XO VSS xo_core" in lines
    assert sum(line.startswith("vsense_") for line in lines) == 5
    assert ".include" not in deck


def test_deck_keeps_the_bench_and_its_window():
    deck = supply_split.sense_deck((CASES / "bench.sp").read_text(), (CASES / "macro.spice").read_text())
    assert "xdut VDD 0 XI XO IREF B0 B1 B2 B3 B4 B5 CLK aarxo" in deck
    assert "\ntran 1n 25u 0 1n\n" in deck
    assert "meas tran i_vdd_xmir avg v.xdut.vsense_vdd_xmir#branch from=23u to=25u" in deck
    assert "let vdd_load_bank_ua = 1e6*(i_vdd_xbankxi + i_vdd_xbankxo)" in deck
    assert "let supply_source_ua = -1e6*supply_source" in deck
    echoes = [line.split()[1].strip('"') for line in deck.splitlines() if line.strip().startswith('echo "') and "=" in line]
    assert echoes == ["vdd_bias_ref_ua", "vdd_fvf_mirror_ua", "vdd_load_bank_ua", "iref_pin_ua", "supply_source_ua"]


def test_deck_keeps_what_sets_the_window_before_the_transient():
    bench = (CASES / "bench.sp").read_text().replace(
        "tran 1n 25u 0 1n\nmeas tran idd avg vdd#branch from=23u to=25u\n",
        'save v(xi)\n* run length\nset tstop = "25u"\nset twin = "23u"\ntran 1n $tstop 0 1n\n'
        "meas tran idd avg vdd#branch from=$twin to=$tstop\n")
    deck = supply_split.sense_deck(bench, (CASES / "macro.spice").read_text())
    control = deck[deck.index(".control"):].splitlines()
    assert control.index('set tstop = "25u"') < control.index('set twin = "23u"') < control.index("tran 1n $tstop 0 1n")
    assert "meas tran supply_source avg vdd#branch from=$twin to=$tstop" in control
    assert "save v(xi)" not in control and "* run length" not in control
    assert control.count("set num_threads=1") == 1


def test_deck_of_the_project_leaves_no_instance_on_vdd():
    deck = supply_split.sense_deck((ROOT / "benches" / "osc.sp").read_text(), (ROOT / "cells" / "aarxo.spice").read_text())
    for line in macro_lines(deck)[1:]:
        words = line.split()
        if words and not words[0].startswith(("*", "vsense_")):
            assert "vdd" not in [word.lower() for word in words] and "iref" not in [word.lower() for word in words], line


@pytest.mark.parametrize("macro, message", [
    ("* nothing\n", "expected one .subckt aarxo"),
    (".subckt aarxo VDD VSS IREF\nxbias VDD VSS IREF bias_ref\n", "no .ends"),
    (".subckt aarxo VDD VSS IREF\ncdec VDD VSS 1p\nxbias VDD VSS IREF bias_ref\n.ends aarxo\n", "not a subcircuit instance"),
    (".subckt aarxo VDD VSS\nxbias VDD VSS bias_ref\n.ends aarxo\n", "no port iref"),
    (".subckt aarxo VDD VSS IREF\nxbias VDD VSS IREF vdd_xbias bias_ref\n.ends aarxo\n", "already a name"),
])
def test_bad_macro(macro, message):
    with pytest.raises(supply_split.SplitError, match=message):
        supply_split.sense_deck((CASES / "bench.sp").read_text(), macro)


@pytest.mark.parametrize("old, new, message", [
    (".include ../cells/aarxo.spice\n", "", "must include aarxo.spice"),
    ("tran 1n 25u 0 1n\n", "", "one tran line"),
    ("meas tran idd avg vdd#branch from=23u to=25u\n", "meas tran idd max vdd#branch from=23u to=25u\n", "meas tran idd avg"),
    ("xdut VDD", "ydut VDD", "one instance of aarxo"),
])
def test_bad_bench(old, new, message):
    bench = (CASES / "bench.sp").read_text()
    assert old in bench
    with pytest.raises(supply_split.SplitError, match=message):
        supply_split.sense_deck(bench.replace(old, new), (CASES / "macro.spice").read_text())


# Runs and table

def test_table_known_answer(capsys):
    status = supply_split.main(["table", "--split-runs", str(CASES / "runs" / "split"), "--osc-runs", str(CASES / "runs" / "osc")])
    out = capsys.readouterr().out.splitlines()
    assert status == 0
    assert out[0] == "| Block | Code 32 (uA) | Code 46 (uA) |"
    assert "| bias_ref | 40.0 | 40.0 |" in out
    assert "| fvf_mirror, core current included | 700.0 | 760.0 |" in out
    assert "| bank plates' pull-ups, both pins | 50.0 | 60.0 |" in out
    assert out[-4:] == ["| IREF pin | 9.9 | 9.9 |", "| Sum | 799.9 | 869.9 |",
                        "| osc bench, idd_ua | 801.0 | 871.2 |", "| Sum less idd_ua | -1.1 | -1.3 |"]


def test_table_orders_codes_and_flags_each():
    splits = {46: {"vdd_fvf_mirror_ua": 760.0, "iref_pin_ua": 9.9}, 32: {"vdd_fvf_mirror_ua": 700.0, "iref_pin_ua": 9.9}}
    text, apart = supply_split.table(splits, {32: 716.0, 46: 771.0}, 5.0)
    assert text.splitlines()[0] == "| Block | Code 32 (uA) | Code 46 (uA) |"
    assert apart == [32]
    text, apart = supply_split.table(splits, {32: 711.0, 46: 778.0}, 5.0)
    assert apart == [46]


def test_table_fails_past_tolerance(tmp_path, capsys):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    log = runs / "osc" / "tt_code_46" / "run.log"
    log.write_text(log.read_text().replace("idd_ua = 871.2", "idd_ua = 880"))
    status = supply_split.main(["table", "--split-runs", str(runs / "split"), "--osc-runs", str(runs / "osc")])
    assert status == 1
    assert "at code 46" in capsys.readouterr().err


def test_table_needs_an_osc_run_at_each_code():
    with pytest.raises(supply_split.SplitError, match="no osc run at code 46"):
        supply_split.table({32: {"iref_pin_ua": 9.9}, 46: {"iref_pin_ua": 9.9}}, {32: 10.0}, 5.0)


def test_unsensed_current_fails():
    figures = {"vdd_bias_ref_ua": 40.0, "vdd_fvf_mirror_ua": 700.0, "iref_pin_ua": 9.9, "supply_source_ua": 742.0}
    with pytest.raises(supply_split.SplitError, match="not sensed"):
        supply_split.split_of(figures, "run")
    figures["supply_source_ua"] = -740.0
    with pytest.raises(supply_split.SplitError, match="not sensed"):
        supply_split.split_of(figures, "run")


@pytest.mark.parametrize("old, new, message", [
    ("supply_source_ua = 860\n", "", "no supply_source_ua"),
    ("iref_pin_ua = 9.9\n", "iref_pin_ua = nine\n", "not a number"),
    ("vdd_bias_ref_ua = 40\n", "vdd_bias_ref_ua = 40\nvdd_bias_ref_ua = 41\n", "printed twice"),
])
def test_garbled_split_log(tmp_path, capsys, old, new, message):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    log = runs / "split" / "tt_code_46" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    assert supply_split.main(["table", "--split-runs", str(runs / "split"), "--osc-runs", str(runs / "osc")]) == 1
    assert message in capsys.readouterr().err


def test_missing_runs(tmp_path, capsys):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    (runs / "osc" / "tt_code_32" / "run.log").unlink()
    assert supply_split.main(["table", "--split-runs", str(runs / "split"), "--osc-runs", str(runs / "osc")]) == 1
    assert "run.log is missing" in capsys.readouterr().err
    assert supply_split.main(["table", "--split-runs", str(tmp_path / "none"), "--osc-runs", str(runs / "osc")]) == 1


def test_run_code(tmp_path):
    assert supply_split.run_code(CASES / "runs" / "split" / "tt_code_32") == 32
    assert supply_split.run_code(CASES / "runs" / "split" / "tt_code_46") == 46
    (tmp_path / "run.sp").write_text("title\n.param code=70\n")
    with pytest.raises(supply_split.SplitError, match="not a load code"):
        supply_split.run_code(tmp_path)
