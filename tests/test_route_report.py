import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "route"

# benches/ is no package, so the check is loaded from its file
spec = importlib.util.spec_from_file_location("route_check", ROOT / "benches" / "route" / "check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


def run(tmp_path, log="clean_router.txt", drc="clean_drc.rpt", shapes="clean.shapes"):
    report = tmp_path / "report.txt"
    status = check.main([
        "--command", "make -C benches/route",
        "--log", str(CASES / log),
        "--drc", str(CASES / drc),
        "--shapes", str(CASES / shapes),
        "--report", str(report),
    ])
    return status, report


def figure(text, name):
    match = re.search(rf"^{name}\s+(.+)$", text, re.MULTILINE)
    assert match, f"no {name} in the report"
    return match.group(1)


def test_clean_route_passes(tmp_path):
    status, report = run(tmp_path)
    text = report.read_text()
    assert status == 0
    assert text.splitlines()[0] == "written by make -C benches/route"
    assert figure(text, "drc violations") == "0"
    assert figure(text, "unreached pins") == "0"
    assert figure(text, "wire length") == "8.00 um"
    assert figure(text, "met1 over cells") == "7.09 um"
    assert figure(text, "verdict") == "pass"


def test_one_violation_fails(tmp_path):
    status, report = run(tmp_path, log="violation_router.txt", drc="violation_drc.rpt")
    text = report.read_text()
    assert status == 1
    assert figure(text, "drc violations") == "1"
    assert "  Short on met1: 1" in text.splitlines()
    assert figure(text, "verdict") == "fail"


def test_unreached_pin_fails(tmp_path):
    status, report = run(tmp_path, shapes="unreached.shapes")
    text = report.read_text()
    assert status == 1
    assert figure(text, "unreached pins") == "1"
    assert "  u2/A_T (n1) unreached" in text.splitlines()


def test_pin_without_access_point_fails(tmp_path):
    status, report = run(tmp_path, log="no_access_router.txt", drc="missing_drc.rpt")
    text = report.read_text()
    assert status == 1
    assert figure(text, "pins without access") == "1"
    assert "  u2/A_T" in text.splitlines()
    assert figure(text, "verdict") == "fail"


def test_pin_cut_off_from_its_net_fails(tmp_path):
    status, report = run(tmp_path, shapes="open.shapes")
    text = report.read_text()
    assert status == 1
    assert "  u2/A_T (n1) not joined to the rest of its net" in text.splitlines()


@pytest.mark.parametrize("inputs", [
    {"drc": "missing_drc.rpt"},
    {"drc": "garbled_drc.rpt"},
    {"log": "violation_router.txt"},
    {"log": "unfinished_router.txt"},
    {"log": "missing_router.txt"},
    {"shapes": "cut_short.shapes"},
], ids=["missing report", "garbled report", "empty report against a count of one",
        "routing unfinished", "missing log", "shapes cut short"])
def test_unreadable_input_fails(tmp_path, capsys, inputs):
    status, report = run(tmp_path, **inputs)
    assert status == 2
    assert not report.exists()
    assert capsys.readouterr().err.startswith("check.py: ")
