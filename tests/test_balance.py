import os
import re
import subprocess
from pathlib import Path

import pytest

from jaspr import balance, library
from jaspr.cli import main

CASES = Path(__file__).parent / "cases" / "balance"
TT = balance.Corner("tt", "tt", 1.8, 25)
PORTS = ["A_T", "A_F", "B_T", "B_F", "X_T", "X_F", "VGND", "VNB", "VPB", "VPWR"]


def and2():
    logic = library.WDDL["wddl_and2_1"]
    return balance.Setup("wddl_and2_1", logic.inputs, logic.outputs, logic.function, "pairs", PORTS, "wddl_and2_1")


def synthetic(setup, energies, input_fj=None, delay=None, level=None, change_fj=None):
    """An ngspice log of the bench's measures, with the cycle energies and delays that a case asks for."""
    cycles = balance.cycles_for(setup)
    _, names = balance.measures(setup, cycles, TT)
    phase, period, _ = balance.timing(TT)
    measured = [cycle for cycle in cycles if cycle.measured]
    assert len(measured) == len(energies)
    energy = {cycle.index: value for cycle, value in zip(measured, energies)}
    extra = {cycle.index: value for cycle, value in zip(measured, input_fj or [0.0] * len(energies))}
    delay = delay or (lambda pattern, out, edge: 100.0)
    level = level or (lambda cycle, out, high, phase: TT.vdd if high else 0.0)
    lines = []
    for cycle, record in zip(cycles, names):
        start = cycle.index * period * 1e-9
        if "supply" in record:
            lines.append(f"{record['supply']} = {-energy[cycle.index] / TT.vdd * 1e-15:.12e}")
        charges = record.get("charge", {})
        for name in charges.values():
            lines.append(f"{name} = {extra[cycle.index] / len(charges) / TT.vdd * 1e-15:.12e}")
        for name in record.get("change", {}).values():
            lines.append(f"{name} = {change_fj(cycle) / TT.vdd * 1e-15:.12e}")
        rise_at, fall_at = start + 0.2e-9, start + (phase + 0.2) * 1e-9
        for name, edge in record.get("crossing", {}).values():
            lines.append(f"{name} = {(rise_at if edge == 'rise' else fall_at):.12e}")
        for out, levels in record.get("levels", {}).items():
            for name, high, phase_name in levels:
                lines.append(f"{name} = {level(cycle, out, high, phase_name):.6e}")
        for out, crossings in record.get("outputs", {}).items():
            for name, edge in crossings:
                base = rise_at if edge == "rise" else fall_at
                lines.append(f"{name} = {base + delay(cycle.pattern, out, edge) * 1e-12:.12e}")
    return "\n".join(lines + [balance.DONE, ""]), cycles, names


def ao22():
    return balance.wddl_setup("wddl_ao22_1", CASES / "ports.spice")


def pre():
    return balance.wddl_setup("wddl_pre_1", CASES / "ports.spice")


def printed(setup, text, cycles, names):
    values = balance.parse_log(text, balance.wanted(names))
    found, _ = balance.figures(setup, cycles, names, values, TT.vdd)
    return dict(line.split(" = ") for line in balance.format_figures(found).splitlines())


def spread(low, high, count=16):
    return [high, low] + [(high + low) / 2] * (count - 2)


def deviation(share, count=16):
    return [100 * (1 + share)] * (count // 2) + [100 * (1 - share)] * (count // 2)


def pair_at(skew):
    return 100.0, 100.0 * (1 - skew / 200) / (1 + skew / 200)


# energy figures

@pytest.mark.parametrize("low, shown", [(95.001, "4.999"), (94.999, "5.001")])
@pytest.mark.parametrize("reverse", [False, True])
def test_ned_either_side_of_limit(low, shown, reverse):
    setup = and2()
    energies = spread(low, 100.0)
    if reverse:
        energies.reverse()
    figures = printed(setup, *synthetic(setup, energies))
    assert figures["ned_pct"] == shown
    assert figures["ned_supply_pct"] == shown


@pytest.mark.parametrize("share, shown", [(0.01499, "1.499"), (0.01501, "1.501")])
@pytest.mark.parametrize("reverse", [False, True])
def test_nsd_either_side_of_limit(share, shown, reverse):
    setup = and2()
    energies = deviation(share)
    if reverse:
        energies.reverse()
    assert printed(setup, *synthetic(setup, energies))["nsd_pct"] == shown


@pytest.mark.parametrize("input_worse", [False, True])
def test_worse_of_supply_and_input_term(input_worse):
    setup = and2()
    supply = spread(96.0, 100.0)
    if input_worse:
        extra = [0.0, -2.0] + [0.0] * 14
    else:
        extra = [0.0, 2.0] + [0.0] * 14
    figures = printed(setup, *synthetic(setup, supply, extra))
    assert figures["ned_supply_pct"] == "4.000"
    assert figures["ned_with_input_pct"] == ("6.000" if input_worse else "2.000")
    assert figures["ned_pct"] == ("6.000" if input_worse else "4.000")
    assert figures["input_energy_fj"] == ("-0.125" if input_worse else "0.125")


# delay figures

@pytest.mark.parametrize("skew, shown", [(9.999, "9.999"), (10.001, "10.001")])
@pytest.mark.parametrize("true_slower", [True, False])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_skew_either_side_of_limit(skew, shown, true_slower, edge):
    setup = and2()
    slow, fast = pair_at(skew)
    true_delay, false_delay = (slow, fast) if true_slower else (fast, slow)

    def delay(pattern, out, which):
        if which != edge:
            return 100.0
        return true_delay if out == "X_T" else false_delay

    figures = printed(setup, *synthetic(setup, [100.0] * 16, delay=delay))
    assert figures[f"{edge}_skew_pct"] == shown
    other = "fall" if edge == "rise" else "rise"
    assert figures[f"{other}_skew_pct"] == "0.000"


@pytest.mark.parametrize("worse", ["together", "A last", "B last"])
def test_skew_worst_over_patterns(worse):
    setup = and2()

    def delay(pattern, out, edge):
        if out == "X_F":
            return 100.0
        return 120.0 if pattern == worse else 105.0

    figures = printed(setup, *synthetic(setup, [100.0] * 16, delay=delay))
    assert figures["rise_skew_pct"] == f"{balance.ceiling(100 * 20 / 110):.3f}"
    assert figures["x_t_rise_ps"] == "120.0"
    assert figures["x_f_rise_ps"] == "100.0"


def test_skew_takes_slowest_case_of_each_rail():
    setup = and2()
    text, cycles, names = synthetic(setup, [100.0] * 16)
    values = balance.parse_log(text, balance.wanted(names))

    # the false rail's slowest case is what the true rail is held to
    for cycle, record in zip(cycles, names):
        for name, edge in record.get("outputs", {}).get("X_F", []):
            if edge == "rise" and cycle.values == {"A": False, "B": False}:
                values[name] -= 30e-12
    found, _ = balance.figures(setup, cycles, names, values, TT.vdd)
    assert found["rise_skew_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["rise_spread_pct"] == pytest.approx(100 * 30 / 85)


# failures

def test_missing_measure():
    setup = and2()
    text, cycles, names = synthetic(setup, [100.0] * 16)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("t_x_t_5_r "))
    with pytest.raises(balance.BenchError, match="measure t_x_t_5_r is missing"):
        printed(setup, text, cycles, names)


def test_failed_measure_gives_its_reason():
    setup = and2()
    text, cycles, names = synthetic(setup, [100.0] * 16)
    text = re.sub(r"(?m)^q_supply_3 = .*$", "Error: measure  q_supply_3  integ : out of interval", text)
    with pytest.raises(balance.BenchError, match="q_supply_3 is missing.*out of interval"):
        printed(setup, text, cycles, names)


def test_garbled_value():
    setup = and2()
    text, cycles, names = synthetic(setup, [100.0] * 16)
    text = re.sub(r"(?m)^(q_supply_2 = ).*$", r"\g<1>1.2.3e-15", text)
    with pytest.raises(balance.BenchError, match="q_supply_2 = 1.2.3e-15, which is not a number"):
        printed(setup, text, cycles, names)


def test_truncated_output():
    setup = and2()
    text, cycles, names = synthetic(setup, [100.0] * 16)
    with pytest.raises(balance.BenchError, match="truncated"):
        printed(setup, text[: len(text) // 2], cycles, names)


def test_ngspice_error_line():
    setup = and2()
    text, cycles, names = synthetic(setup, [100.0] * 16)
    text = "Error: unknown subckt: xdut a_t a_f\n" + text
    with pytest.raises(balance.BenchError, match="ngspice: Error: unknown subckt"):
        printed(setup, text, cycles, names)


@pytest.mark.parametrize("phase_name", ["evaluate", "precharge"])
def test_output_that_does_not_settle(phase_name):
    setup = and2()

    def level(cycle, out, high, phase):
        if cycle.index == 6 and out == "X_F" and phase == phase_name:
            return 0.5 if not high else 1.3
        return TT.vdd if high else 0.0

    text, cycles, names = synthetic(setup, [100.0] * 16, level=level)
    with pytest.raises(balance.BenchError, match=f"X_F did not settle in the {phase_name} phase of cycle 6"):
        printed(setup, text, cycles, names)


def test_settle_limit_scales_with_supply():
    setup = and2()

    def level(cycle, out, high, phase):
        if cycle.index == 6 and out == "X_T":
            return 0.179 if not high else TT.vdd - 0.179
        return TT.vdd if high else 0.0

    text, cycles, names = synthetic(setup, [100.0] * 16, level=level)
    printed(setup, text, cycles, names)


# sequences

def test_every_ordered_pair_once():
    setup = and2()
    cycles = balance.cycles_for(setup)
    energy = [cycle for cycle in cycles if cycle.pattern == "together"]
    assert not energy[0].measured
    pairs = {(tuple(a.values.values()), tuple(b.values.values())) for a, b in zip(energy, energy[1:])}
    assert len(energy) == 17 and len(pairs) == 16


def test_no_evaluate_with_a_pair_at_zero():
    setup = and2()
    cycles = balance.cycles_for(setup)
    points = balance.edges(setup, cycles, TT)
    phase, period, _ = balance.timing(TT)
    for cycle in cycles:
        start = cycle.index * period
        for name in setup.inputs:
            up = [pin for pin in (f"{name}_T", f"{name}_F")
                  if any(start <= time < start + phase and level for time, level in points[pin])]
            assert len(up) == 1


def test_five_pairs_follow_all_true_and_all_false():
    order = balance.energy_order(5)
    assert len(order) == 1 + 2 * 2 * 32
    follows = {(a, b) for a, b in zip(order, order[1:])}
    assert all((0, k) in follows and (31, k) in follows for k in range(32))


def test_precharge_sequence_repeats_and_changes_each_value_twice():
    cycles = balance.cycles_for(pre())
    values = [cycle.values["A"] for cycle in cycles]
    assert not cycles[0].measured and all(cycle.measured for cycle in cycles[1:])
    steps = [(a, b) for a, b in zip(values[1:], values[2:])]
    assert sorted(set(steps)) == [(False, False), (False, True), (True, False), (True, True)]
    assert all(steps.count(step) == 2 for step in set(steps))


def test_static_pair_changes_only_while_pre_is_high():
    setup = pre()
    cycles = balance.cycles_for(setup)
    points = balance.edges(setup, cycles, TT)
    phase, period, _ = balance.timing(TT)
    assert balance.initial_level(setup, cycles, "PRE")
    assert len(points["PRE"]) == 2 * len(cycles)
    for pin in ("A_T", "A_F"):
        assert points[pin]
        for time, _ in points[pin]:
            into = time % period
            assert phase + balance.START_NS + balance.EDGE_NS < into < period


# transients

def test_long_sequence_is_cut_at_warm_ups():
    setup = balance.wddl_setup("wddl_ao32_1", CASES / "ports.spice")
    cycles = balance.cycles_for(setup)
    parts = balance.segments(cycles, 6.0)
    assert len(parts) > 1
    assert [cycle.values for part in parts for cycle in part] == [cycle.values for cycle in cycles]
    for part in parts:
        assert [cycle.index for cycle in part] == list(range(len(part)))
        assert balance.warm_up(part[0], part)
        assert len(part) * 6.0 <= balance.MAX_TRANSIENT_NS


def test_short_sequence_stays_one_transient():
    cycles = balance.cycles_for(and2())
    assert len(balance.segments(cycles, 6.0)) == 1


@pytest.mark.parametrize("period, parts", [(balance.MAX_TRANSIENT_NS / 10, 1), (balance.MAX_TRANSIENT_NS / 10 + 0.01, 2)])
def test_cut_just_past_the_limit(period, parts):
    cycles = [balance.Cycle(i, {"A": True, "B": True}, "together" if i < 5 else "A last", measured=i < 5)
              for i in range(10)]
    assert len(balance.segments(cycles, period)) == parts


def test_block_longer_than_one_transient_fails():
    cycles = [balance.Cycle(i, {"A": True, "B": True}) for i in range(11)]
    with pytest.raises(balance.BenchError, match="11 cycles without a warm-up"):
        balance.segments(cycles, balance.MAX_TRANSIENT_NS / 10)


# uses of one cell

def test_xor_use_swaps_the_rails_it_names():
    setup = balance.use_setup(ao22(), "xor", *library.USES["wddl_ao22_1"]["xor"])
    assert setup.wiring == {"A1_T": "a_t", "A1_F": "a_f", "A2_T": "b_f", "A2_F": "b_t",
                            "B1_T": "a_f", "B1_F": "a_t", "B2_T": "b_t", "B2_F": "b_f"}
    for a in (True, False):
        for b in (True, False):
            assert setup.function({"A": a, "B": b}) == {"X": a != b}


def test_mux2_use_selects_with_s():
    setup = balance.use_setup(ao22(), "mux2", *library.USES["wddl_ao22_1"]["mux2"])
    for s, d0, d1 in ((True, False, True), (True, True, False), (False, True, False), (False, False, True)):
        assert setup.function({"S": s, "D0": d0, "D1": d1}) == {"X": d1 if s else d0}


@pytest.mark.parametrize("sources, message", [
    ({"A1": "A", "A2": "!B", "B1": "!A"}, "not the cell's pairs"),
    ({"A1": "A", "A2": "!C", "B1": "!A", "B2": "B"}, "names C"),
])
def test_use_that_does_not_fit_the_cell(sources, message):
    with pytest.raises(balance.BenchError, match=message):
        balance.use_setup(ao22(), "xor", ("A", "B"), sources)


@pytest.mark.parametrize("first_worse", [False, True])
def test_worst_over_uses_in_either_order(first_worse):
    worse = {"ned_pct": 4.2, "nsd_pct": 1.1, "rise_skew_pct": 30.0, "energy_fj": 90.0, "x_t_rise_ps": 120.0}
    better = {"ned_pct": 2.1, "nsd_pct": 0.6, "rise_skew_pct": 12.0, "energy_fj": 80.0, "x_t_rise_ps": 100.0}
    results = [("complementary", worse), ("xor", better)] if first_worse else [("complementary", better), ("xor", worse)]
    found = balance.combine(results)
    assert (found["ned_pct"], found["nsd_pct"], found["rise_skew_pct"], found["x_t_rise_ps"]) == (4.2, 1.1, 30.0, 120.0)
    assert found["energy_fj"] == results[0][1]["energy_fj"]
    assert found["xor_ned_pct"] == results[1][1]["ned_pct"]
    lines = balance.format_figures(found, ["complementary", "xor"]).splitlines()
    assert lines[0] == "ned_pct = 4.200"
    assert "complementary_ned_pct = " + f"{results[0][1]['ned_pct']:.3f}" in lines
    assert "xor_x_t_rise_ps = " + f"{results[1][1]['x_t_rise_ps']:.1f}" in lines
    assert sum(line.startswith("ned_pct") for line in lines) == 1


# the static pair's charge

@pytest.mark.parametrize("larger_first", [False, True])
def test_pair_change_is_the_largest_change(larger_first):
    setup = pre()
    cycles = balance.cycles_for(setup)
    changes = [cycle.index for cycle in cycles if cycle.index + 1 < len(cycles)
               and cycles[cycle.index + 1].values["A"] != cycle.values["A"]]
    large = changes[0] if larger_first else changes[-1]
    text, cycles, names = synthetic(setup, [60.0] * (len(cycles) - 1),
                                    change_fj=lambda cycle: 9.721 if cycle.index == large else 9.5)
    assert printed(setup, text, cycles, names)["a_change_fj"] == "9.721"


def test_sequence_without_a_change_has_no_pair_charge():
    setup = pre()
    cycles = [balance.Cycle(i, {"A": True}, measured=i > 0) for i in range(4)]
    _, names = balance.measures(setup, cycles, TT)
    assert not any("change" in record for record in names)
    values = {name: 0.0 for name in balance.wanted(names)}
    for record in names:
        if "supply" in record:
            values[record["supply"]] = -1e-13
        for levels in record.get("levels", {}).values():
            values |= {name: TT.vdd if high else 0.0 for name, high, _ in levels}
    with pytest.raises(balance.BenchError, match="never changed A"):
        balance.figures(setup, cycles, names, values, TT.vdd)


# hand checks with ngspice and no kit models

def run_cli(arguments, capsys):
    code = main(["bench", "balance", *arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def stand_in(tmp_path, true_ohms="10k", false_ohms="10k"):
    text = (CASES / "hand_cell.spice").read_text()
    text = text.replace("Rtrue true X_T 10k", f"Rtrue true X_T {true_ohms}")
    text = text.replace("Rfalse false X_F 10k", f"Rfalse false X_F {false_ohms}")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def hand_arguments(tmp_path, netlist):
    return ["wddl_and2_1", "--corner", "tt", "--netlist", str(netlist), "--kit", str(CASES),
            "--header", str(CASES / "header.spice"), "--out", str(tmp_path / "run")]


def test_energy_is_c_v_squared(tmp_path, capsys):
    code, out, err = run_cli(hand_arguments(tmp_path, stand_in(tmp_path)), capsys)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())

    # 100 fF charged to 1.8 V once a cycle, and two 2 fF pins rising
    assert float(figures["supply_energy_fj"]) == pytest.approx(100 * 1.8 ** 2, rel=0.01)
    assert float(figures["input_energy_fj"]) == pytest.approx(2 * 2 * 1.8 ** 2, rel=0.01)
    assert float(figures["ned_pct"]) < 0.1


def test_precharge_energy_and_pair_charge_are_c_v_squared(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "hand_pre.spice").read_text() + (CASES / "hand_cell.spice").read_text())
    arguments = hand_arguments(tmp_path, cells)
    arguments[0] = "wddl_pre_1"
    code, out, err = run_cli(arguments, capsys)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())

    # 100 fF charged once a cycle, PRE's 2 fF as the input term, and one 3 fF rail of A on a change
    assert float(figures["supply_energy_fj"]) == pytest.approx(100 * 1.8 ** 2, rel=0.01)
    assert float(figures["input_energy_fj"]) == pytest.approx(2 * 1.8 ** 2, rel=0.01)
    assert float(figures["a_change_fj"]) == pytest.approx(3 * 1.8 ** 2, rel=0.01)
    assert float(figures["ned_pct"]) < 0.1


def test_each_use_runs_and_prints_its_own_figures(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "hand_ao22.spice").read_text() + (CASES / "hand_cell.spice").read_text())
    arguments = hand_arguments(tmp_path, cells)
    arguments[0] = "wddl_ao22_1"
    code, out, err = run_cli(arguments, capsys)
    assert code == 0, err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}

    # four pins of 2 fF rise in every evaluate, whichever pairs drive them
    for use in ("complementary", "xor", "mux2"):
        assert figures[f"{use}_supply_energy_fj"] == pytest.approx(100 * 1.8 ** 2, rel=0.01)
        assert figures[f"{use}_input_energy_fj"] == pytest.approx(4 * 2 * 1.8 ** 2, rel=0.01)
        assert (tmp_path / "run" / "wddl_ao22_1" / "tt" / use / "results.json").is_file()
    assert figures["ned_pct"] == max(figures[f"{use}_ned_pct"] for use in ("complementary", "xor", "mux2"))


ARC = """* one evaluate edge of the stand-in, apart from the bench
.include "{cells}"
.temp 25
Vsupply vdd 0 1.8
Vtrue a_t 0 pwl(0 0 0.1n 0 0.15n {true_level} 2.1n {true_level} 2.15n 0)
Vfalse a_f 0 pwl(0 0 0.1n 0 0.15n {false_level} 2.1n {false_level} 2.15n 0)
Vside b_t 0 1.8
Xdut a_t a_f b_t 0 x_t x_f 0 0 vdd vdd wddl_and2_1
Xload x_t x_f vdd 0 load_t load_f 0 0 vdd vdd wddl_and2_1
.control
tran 5p 4n 0 5p
meas tran rise trig v({pin}) val=0.9 rise=1 targ v({out}) val=0.9 rise=1
meas tran fall trig v({pin}) val=0.9 fall=1 targ v({out}) val=0.9 fall=1
.endc
.end
"""


def single_arc(tmp_path, cells, pin, out):
    levels = {"true_level": 1.8 if pin == "a_t" else 0, "false_level": 1.8 if pin == "a_f" else 0}
    deck = tmp_path / f"arc_{out}.spice"
    deck.write_text(ARC.format(cells=cells, pin=pin, out=out, **levels))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = dict(re.findall(r"(?m)^(rise|fall)\s*=\s*(\S+)", done.stdout))
    assert set(found) == {"rise", "fall"}, done.stdout[-500:]
    return float(found["rise"]) * 1e12, float(found["fall"]) * 1e12


def test_skew_against_single_arcs(tmp_path, capsys):
    cells = stand_in(tmp_path, "10k", "13k")
    code, out, err = run_cli(hand_arguments(tmp_path, cells), capsys)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())

    true_rise, true_fall = single_arc(tmp_path, cells, "a_t", "x_t")
    false_rise, false_fall = single_arc(tmp_path, cells, "a_f", "x_f")
    assert float(figures["x_t_rise_ps"]) == pytest.approx(true_rise, abs=1.0)
    assert float(figures["x_f_rise_ps"]) == pytest.approx(false_rise, abs=1.0)
    assert float(figures["x_f_fall_ps"]) == pytest.approx(false_fall, abs=1.0)
    expected = 100 * abs(true_rise - false_rise) / ((true_rise + false_rise) / 2)
    assert float(figures["rise_skew_pct"]) == pytest.approx(expected, abs=0.5)
    assert expected > 20


def fake_ngspice(tmp_path, log):
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "canned.log").write_text(log)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'canned.log'}\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("\nq_supply_4 = ", "\nq_supply_4_lost = "), "measure q_supply_4 is missing"),
    (lambda text: text[: len(text) // 3], "ngspice output is truncated"),
    (lambda text: re.sub(r"(?m)^(q_a_t_3 = ).*$", r"\g<1>1.2e-1e5", text), "q_a_t_3 = 1.2e-1e5, which is not a number"),
    (lambda text: re.sub(r"(?m)^(v_x_t_7_e = ).*$", r"\g<1>0.9", text), "X_T did not settle in the evaluate phase of cycle 7"),
])
def test_cli_exits_non_zero(tmp_path, capsys, monkeypatch, damage, message):
    setup = and2()
    text, _, _ = synthetic(setup, [100.0] * 16)
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, damage(text))}{os.pathsep}{os.environ['PATH']}")
    code, out, err = run_cli(hand_arguments(tmp_path, CASES / "hand_cell.spice"), capsys)
    assert code == 1
    assert message in err
    assert out == ""


def test_cli_refuses_unknown_cell(tmp_path, capsys):
    arguments = hand_arguments(tmp_path, CASES / "hand_cell.spice")
    arguments[0] = "wddl_nokit_1"
    code, _, err = run_cli(arguments, capsys)
    assert code == 1 and "wddl_nokit_1 is not a cell of the library" in err


def test_kit_pair_must_be_dual(tmp_path, capsys):
    arguments = ["sky130_fd_sc_hs__and2_1", "--pair", "sky130_fd_sc_hs__and2_1", "--corner", "tt",
                 "--netlist", str(CASES / "hand_cell.spice"), "--kit", str(tmp_path)]
    for cell in ("sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__and2_1"):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} VNB VPB VPWR VGND A B X\n.ends\n")
    code, _, err = run_cli(arguments + ["--header", str(CASES / "header.spice"), "--out", str(tmp_path / "run")], capsys)
    assert code == 1 and "is not the dual of" in err
