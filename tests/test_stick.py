import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from layout.stick import StickError, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GARBLED = [
    pytest.param("unknown_statement", 5, "unknown statement", id="unknown statement"),
    pytest.param("non_numeric_value", 4, "not a number", id="non-numeric value"),
    pytest.param("bent_route", 4, "not straight", id="bent route segment"),
    pytest.param("strip_ends_on_gate", 3, "ending on a node", id="strip ends on a gate"),
    pytest.param("statement_before_cell", 2, "first statement is cell", id="statement before cell"),
]


def run_layout(cell, sticks, out):
    return subprocess.run(
        [sys.executable, "-m", "layout", cell, "--sticks", str(sticks),
         "--gds", str(out / "gds"), "--lef", str(out / "lef")],
        cwd=ROOT, capture_output=True, text=True,
    )


@pytest.mark.parametrize("case, line, message", GARBLED)
def test_garbled_line_names_its_line(case, line, message):
    path = CASES / f"{case}.stick"
    with pytest.raises(StickError) as error:
        parse(path)
    assert error.value.line == line
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.stick"
    with pytest.raises(StickError, match="cannot read stick file"):
        parse(path)


def test_real_cell_parses():
    stick = parse(ROOT / "cells" / "stick" / "wddl_and2_1.stick")
    assert (stick.name, stick.sites) == ("wddl_and2_1", 12)
    assert [strip.kind for strip in stick.strips] == ["n", "p"]


def test_cli_reports_garbled_file_and_line(tmp_path):
    copy = tmp_path / "bent_route.stick"
    shutil.copy(CASES / copy.name, copy)
    result = run_layout("bent_route", tmp_path, tmp_path)
    assert result.returncode != 0
    assert f"error: {copy}:4: " in result.stderr


def test_cli_reports_missing_file(tmp_path):
    result = run_layout("absent", tmp_path, tmp_path)
    assert result.returncode != 0
    assert f"error: {tmp_path / 'absent.stick'}:0: cannot read stick file" in result.stderr
