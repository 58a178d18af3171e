import os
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
    assert (stick.name, stick.sites) == ("wddl_and2_1", 22)
    assert [strip.kind for strip in stick.strips] == list("npppp" "nnnnnnn" "pp" "np")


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


def run_with_netlist(tmp_path, netlist_text, cell="wddl_and2_1", stick_name="wddl_and2_1"):
    shutil.copy(ROOT / "cells" / "stick" / "wddl_and2_1.stick", tmp_path / f"{stick_name}.stick")
    netlists = tmp_path / "spice"
    netlists.mkdir()
    if netlist_text is not None:
        (netlists / f"{cell}.spice").write_text(netlist_text)
    return subprocess.run(
        [sys.executable, "-m", "layout", cell, "--sticks", str(tmp_path), "--netlists", str(netlists),
         "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_cli_writes_the_real_cell(tmp_path):
    netlist = (ROOT / "cells" / "spice" / "wddl_and2_1.spice").read_text()
    result = run_with_netlist(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lef" / "wddl_and2_1.lef").read_text() == (ROOT / "lef" / "wddl_and2_1.lef").read_text().replace(
        "cells/stick/wddl_and2_1.stick", f"{tmp_path}/wddl_and2_1.stick")


def test_cli_missing_netlist_fails(tmp_path):
    result = run_with_netlist(tmp_path, None)
    assert result.returncode == 1
    assert "wddl_and2_1.spice: No such file" in result.stderr


def test_cli_netlist_without_subckt_fails(tmp_path):
    result = run_with_netlist(tmp_path, "* an empty netlist\n")
    assert result.returncode == 1
    assert "no .SUBCKT wddl_and2_1" in result.stderr


def test_cli_stick_of_another_cell_fails(tmp_path):
    shutil.copy(ROOT / "cells" / "stick" / "wddl_and2_1.stick", tmp_path / "wddl_or2_1.stick")
    result = run_layout("wddl_or2_1", tmp_path, tmp_path)
    assert result.returncode == 1
    assert "describes cell wddl_and2_1" in result.stderr


def test_mag_step_without_gds_says_so(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "CI"}
    quiet = subprocess.run(["bash", str(ROOT / "layout" / "mag.sh"), "absent"], cwd=tmp_path,
                           capture_output=True, text=True, env=environment)
    strict = subprocess.run(["bash", str(ROOT / "layout" / "mag.sh"), "absent"], cwd=tmp_path,
                            capture_output=True, text=True, env={**environment, "CI": "true"})
    assert quiet.returncode == 0 and strict.returncode == 1
    assert "magic wrote no build/mag/absent.mag" in quiet.stderr
    assert "stands alone as the layout" in strict.stderr
