import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pins"
SIGNALS = ["A_T", "A_F", "B_T", "B_F", "X_T", "X_F"]

spec = importlib.util.spec_from_file_location("pin_capacitance", ROOT / "benches" / "study" / "pin_capacitance.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def printed(values, done=True):
    lines = [f"{pin.lower()}_af = {value}" for pin, value in values.items()]
    return "\n".join(lines + ([study.DONE] if done else []))


@pytest.mark.parametrize("true, false", [(2000.0, 1960.0), (1960.0, 2000.0)])
def test_spread_is_over_the_larger_in_either_order(true, false):
    assert study.spread_pct(true, false) == pytest.approx(2.0)


@pytest.mark.parametrize("false, shown", [(1960.4, "1.98"), (1959.6, "2.02")])
def test_spread_either_side_of_two_percent(false, shown):
    values = {pin: 2000.0 for pin in SIGNALS} | {"X_F": false}
    report = study.report(study.capacitances(printed(values), SIGNALS), SIGNALS)
    assert f"x_spread_pct = {shown}" in report.splitlines()


def test_missing_pin_fails():
    values = {pin: 2000.0 for pin in SIGNALS if pin != "B_F"}
    with pytest.raises(study.StudyError, match="no capacitance for B_F"):
        study.capacitances(printed(values), SIGNALS)


@pytest.mark.parametrize("text, message", [
    (printed({pin: 2000.0 for pin in SIGNALS}, done=False), "truncated"),
    (printed({pin: 2000.0 for pin in SIGNALS} | {"A_T": "2.0e3e1"}), "not a number"),
    (printed({pin: 2000.0 for pin in SIGNALS} | {"A_T": "-4.0"}), "no capacitance"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.capacitances(text, SIGNALS)


def test_unknown_corner_and_cell_fail(tmp_path):
    with pytest.raises(study.StudyError, match="corner nokit"):
        study.corner("nokit")
    with pytest.raises(study.StudyError, match="no .subckt wddl_nokit_1"):
        study.ports(CASES / "capacitor_cell.spice", "wddl_nokit_1")
    assert study.main(["wddl_and2_1", "--netlist", str(tmp_path / "absent.spice")]) == 1


@pytest.mark.models
def test_known_capacitors_read_back(capsys):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    assert study.main(["wddl_and2_1", "--netlist", str(CASES / "capacitor_cell.spice")]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # 2 fF is 2000 aF, whichever supply or well the capacitor meets
    assert float(found["a_t_af"]) == pytest.approx(2000, rel=0.001)
    assert float(found["b_f_af"]) == pytest.approx(3000, rel=0.001)
    assert float(found["x_t_af"]) == pytest.approx(1940, rel=0.001)
    assert found["x_spread_pct"] == "3.00"
