"""Tests of layout/merge_fingers.py."""

import sys
from decimal import Decimal
from pathlib import Path

import pytest

# Put layout/ on the path so that a bare pytest finds the script
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import MergeError, main, merge, value  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def merged_lines():
    text, _ = merge(CASE.read_text())
    return text.splitlines()


def instance(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def parameters(line):
    return {key: value(text) for key, _, text in (field.partition("=") for field in line.split()[6:])}


# value

def test_value_reads_scales_exactly():
    assert value("10.225u") == Decimal("10.225e-6")
    assert value("1.0419e-16") == Decimal("1.0419e-16")
    assert value("2meg") == Decimal("2e6")
    with pytest.raises(ValueError):
        value("ten")


# merging

def test_fingers_in_both_orders_merge():
    lines = merged_lines()
    line = instance(lines, "X0")
    assert line.split()[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    sizes = parameters(line)
    assert sizes["w"] == Decimal("30.225e-6")
    assert sizes["l"] == Decimal("0.6e-6")
    assert sizes["ng"] == 3
    assert sizes["pre_layout"] == 0

    # X1 and X5 have a and b exchanged, so their source sides add to the drain
    assert sizes["ad"] == Decimal("5.7e-12")
    assert sizes["as"] == Decimal("8.7e-12")
    assert sizes["pd"] == Decimal("31.14e-6")
    assert sizes["ps"] == Decimal("51.74e-6")
    assert not [line for line in lines if line.split()[0] in ("X1", "X5")]


def test_reversed_pmos_pair_merges():
    sizes = parameters(instance(merged_lines(), "X6"))
    assert sizes["w"] == Decimal("15e-6")
    assert sizes["ng"] == 2
    assert sizes["ad"] == sizes["as"] == Decimal("2.85e-12")


def test_other_length_or_bulk_stays_apart():
    lines = merged_lines()
    source = CASE.read_text().splitlines()
    for name in ("X2", "X3"):
        assert instance(lines, name) == instance(source, name)


def test_capacitors_kept_exactly_in_order():
    lines = merged_lines()
    source = CASE.read_text().splitlines()
    kept = [line for line in source if line.startswith("C") or "cap_cmim" in line]
    assert [line for line in lines if line.startswith("C") or "cap_cmim" in line] == kept
    assert lines[0] == source[0]
    assert lines[1] == source[1]
    assert lines[-1] == ".ends pair"


def test_counts():
    _, counts = merge(CASE.read_text())
    assert counts == {"transistors": 7, "merged": 4, "capacitors": 3, "kept": 1}


# refusals

@pytest.mark.parametrize("line", [
    "R0 a b 10",
    "Cw9 a b",
    "Cw9 a b lots",
    "X9 a b mystery",
    "X9 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.6u m=2",
    "X9 a g b vss sg13_hv_nmos pd=4u as=1p ps=4u w=10u l=0.6u",
    "X9 a g b vss sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=10u l=0.6u",
    "X9 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=wide l=0.6u",
    ".param width=10u",
    "* comment\n+ w=10u",
])
def test_unknown_line_fails(line):
    text = CASE.read_text().replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(MergeError):
        merge(text)


# command

def test_main_writes_and_reports(tmp_path, capsys):
    target = tmp_path / "pair.spice"
    assert main([str(CASE), str(target)]) == 0
    assert "7 transistors into 4" in capsys.readouterr().out
    assert target.read_text() == merge(CASE.read_text())[0]


def test_main_fails_on_bad_netlist(tmp_path, capsys):
    source, target = tmp_path / "bad.spice", tmp_path / "pair.spice"
    source.write_text(CASE.read_text() + "R0 a b 10\n")
    assert main([str(source), str(target)]) == 1
    assert "not understood" in capsys.readouterr().err
    assert not target.exists()
