import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import kit, library

LIMITS = Path("signoff/wddl.limits.toml")
CONFIG = Path("signoff/wddl.toml")

PHASE_NS = {"tt": 2.0, "ss": 3.0}
STEP_PS = 5
EDGE_NS = 0.05
START_NS = 0.1
LATE_SHARE = 0.25
SETTLE_SHARE = 0.1

# ngspice stopped near 1.96 us with "Timestep too small" at a 5 ps maximum step, whatever the cell,
# so a longer sequence runs as several transients cut at warm-ups
MAX_TRANSIENT_NS = 1000.0
DONE = "jaspr bench finished"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)|meas\w*\s+\w+\s+(\w+)\s.*failed!)", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such command|Too (few|many) parameters|could not find a valid modelname")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def phase_ns(self):
        if self.name not in PHASE_NS:
            raise BenchError(f"corner {self.name} has no cycle time; the bench knows {', '.join(PHASE_NS)}")
        return PHASE_NS[self.name]


@dataclass
class Cycle:
    index: int
    values: dict
    pattern: str = "together"
    late: tuple = ()
    measured: bool = True


@dataclass
class Setup:
    cell: str
    inputs: tuple
    outputs: tuple
    function: object
    mode: str
    ports: list
    instance: str
    wrapper: str = ""
    load_ff: float = 0.0
    use: str = ""
    wiring: dict = None
    precharge: str = ""


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise BenchError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise BenchError(f"{path} names no corner")
    return found


# sequences

def assignments(count):
    return [tuple(bits) for bits in product((True, False), repeat=count)]


def de_bruijn(symbols):
    """Every ordered pair of the symbols once, as a cyclic sequence of symbols**2 terms."""
    sequence, word = [], [0] * 3

    def extend(depth, period):
        if depth > 2:
            if 2 % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[depth] = word[depth - period]
        extend(depth + 1, period)
        for symbol in range(word[depth - period] + 1, symbols):
            word[depth] = symbol
            extend(depth + 1, depth)

    extend(1, 1)
    return sequence


def energy_order(count):
    """Indices into assignments(count): a warm-up first, then every cycle that is measured."""
    total = 2 ** count
    if count <= 3:
        cyclic = de_bruijn(total)
        return cyclic + cyclic[:1]
    all_true, all_false = 0, total - 1
    order = [all_false]
    for base in (all_true, all_false):
        for index in range(total):
            order += [base, index]
    return order


def patterns(inputs):
    """Arrival patterns for the skew besides all together: each input alone late, and with three
    or more inputs each alone early."""
    found = []
    for name in inputs:
        found.append((f"{name} last", (name,)))
        others = tuple(other for other in inputs if other != name)
        if len(inputs) > 2:
            found.append((f"{name} first", others))
    return [pattern for pattern in found if len(inputs) > 1]


def cycles_for(setup):
    inputs = setup.inputs
    if setup.mode == "precharge":
        # every repeat and change of A twice, the last cycle a repeat
        order = [0] + de_bruijn(2) * 2 + [0]
        table = assignments(1)
        return [Cycle(i, {inputs[0]: table[k][0]}, measured=i > 0) for i, k in enumerate(order)]
    table = assignments(len(inputs))
    cycles = []
    for position, index in enumerate(energy_order(len(inputs))):
        cycles.append(Cycle(len(cycles), dict(zip(inputs, table[index])), measured=position > 0))
    if setup.mode == "pairs":
        for name, late in patterns(inputs):
            cycles.append(Cycle(len(cycles), dict(zip(inputs, table[-1])), name, late, measured=False))
            for values in table:
                cycles.append(Cycle(len(cycles), dict(zip(inputs, values)), name, late, measured=False))
    return cycles


def warm_up(cycle, cycles):
    return cycle.index == 0 or cycle.pattern != "together" and cycles[cycle.index - 1].pattern != cycle.pattern


# figures

def ned_pct(energies):
    high, low = max(energies), min(energies)
    if high <= 0:
        raise BenchError(f"the largest cycle energy is {high} fJ, so NED is undefined")
    return 100 * (high - low) / high


def nsd_pct(energies):
    mean = sum(energies) / len(energies)
    if mean <= 0:
        raise BenchError(f"the mean cycle energy is {mean} fJ, so NSD is undefined")
    return 100 * math.sqrt(sum((value - mean) ** 2 for value in energies) / len(energies)) / mean


def skew_pct(true_delay, false_delay):
    mean = (true_delay + false_delay) / 2
    if mean <= 0:
        raise BenchError(f"delays {true_delay} and {false_delay} ps have no positive mean")
    return 100 * abs(true_delay - false_delay) / mean


def spread_pct(delays):
    return skew_pct(max(delays), min(delays))


def ceiling(value, digits=3):
    """Round up at the last printed digit, so that a printed figure is never below the true one."""
    scale = 10 ** digits
    return math.ceil(value * scale - 1e-4) / scale


# deck

def paired(setup):
    return setup.mode in ("pairs", "precharge")


def pins(setup):
    if paired(setup):
        found = [f"{name}_{rail}" for name in setup.inputs for rail in "TF"]
        return found + ([setup.precharge] if setup.precharge else [])
    return list(setup.inputs)


def output_nodes(setup):
    if paired(setup):
        return [f"{name}_{rail}" for name in setup.outputs for rail in "TF"]
    return list(setup.outputs)


def pin_level(setup, pin, values):
    if paired(setup):
        name, rail = pin[:-2], pin[-1]
        return values[name] == (rail == "T")
    return values[pin]


def expected(setup, values):
    result = setup.function(values)
    if paired(setup):
        return {f"{name}_{rail}": result[name] == (rail == "T") for name in setup.outputs for rail in "TF"}
    return dict(result)


def timing(corner):
    phase = corner.phase_ns
    return phase, 2 * phase, phase * LATE_SHARE


def edges(setup, cycles, corner):
    """{pin: [(time in ns, level)]} for the ideal sources ahead of the drivers."""
    if setup.mode == "precharge":
        return precharge_edges(setup, cycles, corner)
    phase, period, late = timing(corner)
    levels = {pin: [] for pin in pins(setup)}
    previous = {pin: False for pin in levels}
    for cycle in cycles:
        start = cycle.index * period
        for pin in levels:
            delay = late if pin_name(setup, pin) in cycle.late else 0.0
            level = pin_level(setup, pin, cycle.values)
            if setup.mode == "pairs":
                if level:
                    levels[pin] += [(start + START_NS + delay, True), (start + phase + START_NS + delay, False)]
            elif level != previous[pin]:
                levels[pin].append((start + START_NS + delay, level))
            previous[pin] = level if setup.mode != "pairs" else False
    return levels


def precharge_edges(setup, cycles, corner):
    """PRE low in each evaluate, and the static pair changed a quarter phase into the precharge before a new value."""
    phase, period, late = timing(corner)
    name = setup.inputs[0]
    levels = {pin: [] for pin in pins(setup)}
    for cycle in cycles:
        start = cycle.index * period
        levels[setup.precharge] += [(start + START_NS, False), (start + phase + START_NS, True)]
        if cycle.index + 1 < len(cycles):
            after = cycles[cycle.index + 1].values[name]
            if after != cycle.values[name]:
                when = start + phase + START_NS + late
                levels[f"{name}_T"].append((when, after))
                levels[f"{name}_F"].append((when, not after))
    return levels


def initial_level(setup, cycles, pin):
    if setup.mode != "precharge":
        return False
    if pin == setup.precharge:
        return True
    return pin_level(setup, pin, cycles[0].values)


def pin_name(setup, pin):
    return pin[:-2] if setup.mode == "pairs" else pin


def pwl(points, vdd, level=False):
    words = ["0", f"{vdd if level else 0:g}"]
    for time, new in points:
        words += [f"{time:.4f}n", f"{vdd if level else 0:g}", f"{time + EDGE_NS:.4f}n", f"{vdd if new else 0:g}"]
        level = new
    return "pwl(" + " ".join(words) + ")"


def instance(name, cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{cell} has ports {', '.join(missing)} that the bench does not know")
    return f"{name} " + " ".join(connections[port] for port in ports) + f" {cell}"


def supply(ports, node):
    return {port: node if port in ("VPWR", "VPB") else "0" for port in ports if port in ("VPWR", "VPB", "VGND", "VNB")}


def supply_record(cycle, period, lines):
    record = {"cycle": cycle.index}
    if cycle.measured:
        start, name = cycle.index * period, f"q_supply_{cycle.index}"
        record["supply"] = name
        lines.append(f"meas tran {name} integ i(vdut) from={start:.4f}n to={start + period:.4f}n")
    return record


def measures(setup, cycles, corner):
    """The meas lines and, per cycle, the names that the figures read."""
    if setup.mode == "precharge":
        return precharge_measures(setup, cycles, corner)
    phase, period, late = timing(corner)
    half = corner.vdd / 2
    lines, names = [], []
    for cycle in cycles:
        start, i = cycle.index * period, cycle.index
        evaluate_end = start + (phase if setup.mode == "pairs" else period)
        record = supply_record(cycle, period, lines)
        if warm_up(cycle, cycles):
            names.append(record)
            continue

        rising = [pin for pin in pins(setup) if rises(setup, pin, cycle, cycles)]
        falling = [pin for pin in pins(setup) if falls(setup, pin, cycle, cycles)]
        record["rising"], record["falling"] = rising, falling
        if cycle.measured:
            record["charge"] = {}
            for pin in rising:
                record["charge"][pin] = f"q_{pin.lower()}_{i}"
                lines.append(f"meas tran q_{pin.lower()}_{i} integ i(vsense_{pin.lower()}) from={start:.4f}n to={evaluate_end:.4f}n")
        record["crossing"] = {}
        for pin in rising:
            record["crossing"][pin] = (f"t_{pin.lower()}_{i}_r", "rise")
            lines.append(f"meas tran t_{pin.lower()}_{i}_r when v({pin.lower()})={half:g} rise=1 from={start:.4f}n to={evaluate_end:.4f}n")
        for pin in falling:
            window = (start + phase, start + period) if setup.mode == "pairs" else (start, start + period)
            record["crossing"][pin + "-"] = (f"t_{pin.lower()}_{i}_f", "fall")
            lines.append(f"meas tran t_{pin.lower()}_{i}_f when v({pin.lower()})={half:g} fall=1 from={window[0]:.4f}n to={window[1]:.4f}n")

        now = expected(setup, cycle.values)
        before = expected(setup, cycles[cycle.index - 1].values) if setup.mode != "pairs" else {out: False for out in now}
        record["levels"], record["outputs"] = {}, {}
        for out in output_nodes(setup):
            node = out.lower()
            record["levels"][out] = [(f"v_{node}_{i}_e", now[out], "evaluate")]
            lines.append(f"meas tran v_{node}_{i}_e find v({node}) at={evaluate_end:.4f}n")
            if setup.mode == "pairs":
                record["levels"][out].append((f"v_{node}_{i}_p", False, "precharge"))
                lines.append(f"meas tran v_{node}_{i}_p find v({node}) at={start + period:.4f}n")
            if now[out] and not before[out]:
                record["outputs"][out] = [(f"t_{node}_{i}_r", "rise")]
                lines.append(f"meas tran t_{node}_{i}_r when v({node})={half:g} rise=1 from={start:.4f}n to={evaluate_end:.4f}n")
                if setup.mode == "pairs":
                    record["outputs"][out].append((f"t_{node}_{i}_f", "fall"))
                    lines.append(f"meas tran t_{node}_{i}_f when v({node})={half:g} fall=1 from={start + phase:.4f}n to={start + period:.4f}n")
            elif before[out] and not now[out]:
                record["outputs"][out] = [(f"t_{node}_{i}_f", "fall")]
                lines.append(f"meas tran t_{node}_{i}_f when v({node})={half:g} fall=1 from={start:.4f}n to={evaluate_end:.4f}n")
        names.append(record)
    return lines, names


def precharge_measures(setup, cycles, corner):
    phase, period, _ = timing(corner)
    half = corner.vdd / 2
    name, pre = setup.inputs[0], setup.precharge.lower()
    lines, names = [], []
    for cycle in cycles:
        start, i = cycle.index * period, cycle.index
        record = supply_record(cycle, period, lines)
        if warm_up(cycle, cycles):
            names.append(record)
            continue

        if cycle.measured:
            record["charge"] = {setup.precharge: f"q_{pre}_{i}"}
            lines.append(f"meas tran q_{pre}_{i} integ i(vsense_{pre}) from={start + phase:.4f}n to={start + period:.4f}n")
            if cycle.index + 1 < len(cycles) and cycles[cycle.index + 1].values[name] != cycle.values[name]:
                rising = f"{name}_{'T' if cycles[cycle.index + 1].values[name] else 'F'}".lower()
                record["change"] = {rising: f"q_{rising}_{i}"}
                lines.append(f"meas tran q_{rising}_{i} integ i(vsense_{rising}) from={start + phase:.4f}n to={start + period:.4f}n")
        record["crossing"] = {
            setup.precharge + "-": (f"t_{pre}_{i}_f", "fall"),
            setup.precharge: (f"t_{pre}_{i}_r", "rise"),
        }
        lines.append(f"meas tran t_{pre}_{i}_f when v({pre})={half:g} fall=1 from={start:.4f}n to={start + phase:.4f}n")
        lines.append(f"meas tran t_{pre}_{i}_r when v({pre})={half:g} rise=1 from={start + phase:.4f}n to={start + period:.4f}n")

        now = expected(setup, cycle.values)
        record["levels"], record["outputs"] = {}, {}
        for out in output_nodes(setup):
            node = out.lower()
            record["levels"][out] = [(f"v_{node}_{i}_e", now[out], "evaluate"), (f"v_{node}_{i}_p", False, "precharge")]
            lines.append(f"meas tran v_{node}_{i}_e find v({node}) at={start + phase:.4f}n")
            lines.append(f"meas tran v_{node}_{i}_p find v({node}) at={start + period:.4f}n")
            if now[out]:
                record["outputs"][out] = [(f"t_{node}_{i}_r", "rise"), (f"t_{node}_{i}_f", "fall")]
                lines.append(f"meas tran t_{node}_{i}_r when v({node})={half:g} rise=1 from={start:.4f}n to={start + phase:.4f}n")
                lines.append(f"meas tran t_{node}_{i}_f when v({node})={half:g} fall=1 from={start + phase:.4f}n to={start + period:.4f}n")
        names.append(record)
    return lines, names


def rises(setup, pin, cycle, cycles):
    level = pin_level(setup, pin, cycle.values)
    if setup.mode == "pairs":
        return level
    return level and not pin_level(setup, pin, cycles[cycle.index - 1].values)


def falls(setup, pin, cycle, cycles):
    level = pin_level(setup, pin, cycle.values)
    if setup.mode == "pairs":
        return level
    return not level and pin_level(setup, pin, cycles[cycle.index - 1].values)


def deck(setup, cycles, corner, header, netlists, load_ports):
    phase, period, late = timing(corner)
    vdd = corner.vdd
    driver_ports = kit.ports(netlists[library.DRIVER], library.DRIVER)
    lines = [f"* balance bench of {setup.cell} at {corner.name}", f'.include "{header}"']
    lines += [f'.include "{path}"' for path in dict.fromkeys(netlists.values())]
    if setup.wrapper:
        lines.append(setup.wrapper)

    lines += ["", f"Vdut vdut 0 {vdd:g}", f"Vdrive vdrive 0 {vdd:g}", f"Vload vload 0 {vdd:g}", ""]
    for pin, points in edges(setup, cycles, corner).items():
        node = pin.lower()
        lines.append(f"Vsource_{node} source_{node} 0 {pwl(points, vdd, initial_level(setup, cycles, pin))}")
        connections = supply(driver_ports, "vdrive")
        connections |= {"A": f"source_{node}", "Y": f"middle_{node}"}
        lines.append(instance(f"Xfirst_{node}", library.DRIVER, driver_ports, connections))
        connections |= {"A": f"middle_{node}", "Y": f"drive_{node}"}
        lines.append(instance(f"Xsecond_{node}", library.DRIVER, driver_ports, connections))
        lines.append(f"Vsense_{node} drive_{node} {node} 0")

    inputs = setup.wiring or {port: port.lower() for port in pins(setup)}
    connections = supply(setup.ports, "vdut") | inputs | {port: port.lower() for port in output_nodes(setup)}
    lines += ["", instance("Xdut", setup.instance, setup.ports, connections), ""]

    for out in output_nodes(setup):
        node = out.lower()
        if setup.load_ff:
            lines.append(f"Cload_{node} {node} 0 {setup.load_ff:g}f")
            continue
        if paired(setup) and out.endswith("_F"):
            continue
        connections = supply(load_ports, "vload")
        for name, level in library.LOAD_SIDE.items():
            connections |= {f"{name}_T": "vload" if level else "0", f"{name}_F": "0" if level else "vload"}
        if paired(setup):
            base = out[:-2]
            connections |= {f"{library.LOAD_PIN}_T": node, f"{library.LOAD_PIN}_F": f"{base.lower()}_f"}
        else:
            connections |= {f"{library.LOAD_PIN}_T": node, f"{library.LOAD_PIN}_F": "0"}
        connections |= {port: f"load_{node}_{port.lower()}" for port in load_ports if port not in connections}
        lines.append(instance(f"Xload_{node}", library.LOAD_CELL, load_ports, connections))

    meas, names = measures(setup, cycles, corner)
    stop = len(cycles) * period + START_NS
    lines += ["", ".control", "set num_threads=1", f"tran {STEP_PS}p {stop:.4f}n 0 {STEP_PS}p"]
    lines += meas
    lines += [f'echo "{DONE}"', ".endc", ".end", ""]
    return "\n".join(lines), names


# reading the run

def parse_log(text, expected_names):
    if DONE not in text:
        tail = [line for line in text.strip().splitlines()[-3:]]
        raise BenchError("ngspice output is truncated: it never reached the end of the control block"
                         + (f" (last line: {tail[-1].strip()})" if tail else ""))
    failed, errors, values = {}, [], {}
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.setdefault((match[1] or match[2]).lower(), line.strip())
            continue
        if ERROR.search(line):
            errors.append(line.strip())
            continue
        match = VALUE.match(line)
        if match and match[1].lower() in expected_names:
            name = match[1].lower()
            try:
                number = float(match[2])
            except ValueError:
                raise BenchError(f"ngspice printed {name} = {match[2]}, which is not a number") from None
            if not math.isfinite(number):
                raise BenchError(f"ngspice printed {name} = {match[2]}, which is not a finite number")
            values.setdefault(name, number)
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")
    missing = [name for name in expected_names if name not in values]
    if missing:
        name = missing[0]
        reason = f": {failed[name]}" if name in failed else ""
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise BenchError(f"measure {name}{more} is missing from the ngspice output{reason}")
    return values


def wanted(names):
    found = []
    for record in names:
        if "supply" in record:
            found.append(record["supply"])
        for name in record.get("charge", {}).values():
            found.append(name)
        for name in record.get("change", {}).values():
            found.append(name)
        for name, _ in record.get("crossing", {}).values():
            found.append(name)
        for levels in record.get("levels", {}).values():
            found += [name for name, _, _ in levels]
        for crossings in record.get("outputs", {}).values():
            found += [name for name, _ in crossings]
    return found


def describe(cycle):
    return " ".join(f"{name}={int(value)}" for name, value in cycle.values.items())


def settle(setup, cycles, names, values, vdd):
    limit = SETTLE_SHARE * vdd
    for cycle, record in zip(cycles, names):
        for out, levels in record.get("levels", {}).items():
            for name, high, phase in levels:
                level = values[name]
                target = vdd if high else 0.0
                if abs(level - target) > limit:
                    raise BenchError(f"{out} did not settle in the {phase} phase of cycle {cycle.index} "
                                     f"({describe(cycle)}, {cycle.pattern}): {level:.3f} V against {target:g} V")


def delays(setup, cycles, names, values):
    """[(pattern, output, edge, cycle, delay in ps)] from the latest input crossing before each output crossing."""
    found = []
    for cycle, record in zip(cycles, names):
        for out, crossings in record.get("outputs", {}).items():
            for name, edge in crossings:
                when = values[name]
                inputs = [values[input_name] for input_name, input_edge in record["crossing"].values()
                          if (input_edge == edge or setup.mode != "pairs") and values[input_name] <= when]
                if not inputs:
                    raise BenchError(f"{out} crossed at {when * 1e9:.4f} ns in cycle {cycle.index} before any input did")
                found.append((cycle.pattern, out, edge, cycle.index, (when - max(inputs)) * 1e12))
    return found


def energies(setup, cycles, names, values, vdd):
    supply_fj, input_fj = [], []
    for cycle, record in zip(cycles, names):
        if not cycle.measured:
            continue
        supply_fj.append(-vdd * values[record["supply"]] * 1e15)
        input_fj.append(vdd * sum(values[name] for name in record["charge"].values()) * 1e15)
    return supply_fj, input_fj


def figures(setup, cycles, names, values, vdd):
    return summarize(setup, [(cycles, names, values)], vdd)


def summarize(setup, parts, vdd):
    """Figures over the transients of one use: [(cycles, measure names, measured values)]."""
    supply_fj, input_fj, timed, changes = [], [], [], []
    for cycles, names, values in parts:
        settle(setup, cycles, names, values, vdd)
        supply, charge = energies(setup, cycles, names, values, vdd)
        supply_fj += supply
        input_fj += charge
        timed += delays(setup, cycles, names, values)
        changes += [vdd * values[name] * 1e15 for record in names for name in record.get("change", {}).values()]
    total_fj = [a + b for a, b in zip(supply_fj, input_fj)]
    found = {
        "ned_supply_pct": ned_pct(supply_fj),
        "nsd_supply_pct": nsd_pct(supply_fj),
        "ned_with_input_pct": ned_pct(total_fj),
        "nsd_with_input_pct": nsd_pct(total_fj),
    }
    found["ned_pct"] = max(found["ned_supply_pct"], found["ned_with_input_pct"])
    found["nsd_pct"] = max(found["nsd_supply_pct"], found["nsd_with_input_pct"])
    found["energy_fj"] = sum(total_fj) / len(total_fj)
    found["supply_energy_fj"] = sum(supply_fj) / len(supply_fj)
    found["input_energy_fj"] = sum(input_fj) / len(input_fj)

    if setup.mode == "precharge":
        if not changes:
            raise BenchError(f"the sequence never changed {setup.inputs[0]}, so its charge is undefined")
        found[f"{setup.inputs[0].lower()}_change_fj"] = max(changes)

    if paired(setup):
        for edge in ("rise", "fall"):
            skews = []
            for pattern in dict.fromkeys(p for p, _, _, _, _ in timed):
                for base in setup.outputs:
                    first = [d for p, o, e, _, d in timed if p == pattern and e == edge and o == f"{base}_T"]
                    second = [d for p, o, e, _, d in timed if p == pattern and e == edge and o == f"{base}_F"]
                    if first and second:
                        skews.append(skew_pct(max(first), max(second)))
            if not skews:
                raise BenchError(f"no arrival pattern gave both a true and a false {edge}, so the {edge} skew is undefined")
            found[f"{edge}_skew_pct"] = max(skews)
            found[f"{edge}_spread_pct"] = spread_pct([d for _, _, e, _, d in timed if e == edge])
    for out in output_nodes(setup):
        for edge in ("rise", "fall"):
            picked = [d for _, o, e, _, d in timed if o == out and e == edge]
            if not picked:
                raise BenchError(f"{out} never made a {edge} edge, so its delay is undefined")
            found[f"{out.lower()}_{edge}_ps"] = max(picked)
    return found, {"supply_fj": supply_fj, "input_fj": input_fj, "delays": timed}


PRINTED = [
    ("ned_pct", 3, True), ("nsd_pct", 3, True),
    ("ned_supply_pct", 3, True), ("nsd_supply_pct", 3, True),
    ("ned_with_input_pct", 3, True), ("nsd_with_input_pct", 3, True),
    ("energy_fj", 3, False), ("supply_energy_fj", 3, False), ("input_energy_fj", 3, False),
    ("a_change_fj", 3, False),
    ("rise_skew_pct", 3, True), ("fall_skew_pct", 3, True),
    ("rise_spread_pct", 3, True), ("fall_spread_pct", 3, True),
]


def format_figures(found, uses=()):
    lines = figure_lines(found, "", uses)
    for use in uses:
        lines += figure_lines(found, use + "_", ())
    return "\n".join(lines)


def figure_lines(found, prefix, uses):
    own = {name[len(prefix):]: value for name, value in found.items() if name.startswith(prefix)
           and not any(name.startswith(use + "_") for use in uses)}
    lines = []
    for name, digits, upward in PRINTED:
        if name in own:
            value = ceiling(own[name], digits) if upward else own[name]
            lines.append(f"{prefix}{name} = {value:.{digits}f}")
    for name in sorted(name for name in own if name.endswith("_ps")):
        lines.append(f"{prefix}{name} = {ceiling(own[name], 1):.1f}")
    return lines


# running

def ngspice(deck_text, folder):
    program = shutil.which("ngspice")
    if not program:
        raise BenchError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.spice").write_text(deck_text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run([program, "-b", "bench.spice"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "bench.log").write_text(done.stdout)
    if done.returncode != 0:
        lines = [line for line in done.stdout.splitlines() if ERROR.search(line)]
        raise BenchError(f"ngspice exited {done.returncode}" + (f": {lines[0].strip()}" if lines else ""))
    return done.stdout


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise BenchError(f"{path} has no .subckt {cell}")


def segments(cycles, period):
    """The cycles cut at warm-ups into transients of at most MAX_TRANSIENT_NS, each numbered from 0."""
    blocks = []
    for cycle in cycles:
        if warm_up(cycle, cycles):
            blocks.append([])
        blocks[-1].append(cycle)
    parts = [[]]
    for block in blocks:
        if len(block) * period > MAX_TRANSIENT_NS:
            raise BenchError(f"a sequence of {len(block)} cycles without a warm-up needs {len(block) * period:g} ns, "
                             f"past the {MAX_TRANSIENT_NS:g} ns that one transient may take")
        if (len(parts[-1]) + len(block)) * period > MAX_TRANSIENT_NS:
            parts.append([])
        parts[-1] += block
    return [[Cycle(index, cycle.values, cycle.pattern, cycle.late, cycle.measured) for index, cycle in enumerate(part)]
            for part in parts]


def run(setup, corner, header, netlists, folder):
    _, period, _ = timing(corner)
    parts = segments(cycles_for(setup), period)
    load_ports = subckt_ports(netlists[library.LOAD_CELL], library.LOAD_CELL)
    collected = []
    for number, cycles in enumerate(parts):
        text, names = deck(setup, cycles, corner, header, netlists, load_ports)
        log = ngspice(text, folder if len(parts) == 1 else folder / f"part{number + 1}")
        collected.append((cycles, names, parse_log(log, wanted(names))))
    found, detail = summarize(setup, collected, corner.vdd)
    detail["cycles"] = [{"part": number + 1, "index": c.index, "values": c.values, "pattern": c.pattern,
                         "measured": c.measured} for number, part in enumerate(parts) for c in part]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps({"figures": found, **detail}, indent=1) + "\n")
    return found


WORST = ("ned_pct", "nsd_pct", "ned_supply_pct", "nsd_supply_pct", "ned_with_input_pct", "nsd_with_input_pct",
         "rise_skew_pct", "fall_skew_pct", "rise_spread_pct", "fall_spread_pct")


def combine(results):
    """Figures of a cell used several ways: the worst of its uses, energies from its own assignments, and each use's own."""
    found = dict(results[0][1])
    for name in found:
        if name in WORST or name.endswith("_ps"):
            found[name] = max(figures[name] for _, figures in results)
    for use, figures in results:
        for name, value in figures.items():
            found[f"{use}_{name}"] = value
    return found


def run_uses(setups, corner, header, netlists, folder):
    """One deck and run folder a use, the runs side by side; a single use keeps its figures' plain names."""
    if len(setups) == 1:
        return run(setups[0], corner, header, netlists, folder)
    with ThreadPoolExecutor(max_workers=len(setups)) as pool:
        jobs = [pool.submit(run, setup, corner, header, netlists, folder / setup.use) for setup in setups]
        results = []
        for setup, job in zip(setups, jobs):
            try:
                results.append((setup.use, job.result()))
            except BenchError as error:
                raise BenchError(f"{setup.use} use: {error}") from None
    return combine(results)


# cells

def wddl_setup(cell, netlist):
    if cell not in library.WDDL:
        raise BenchError(f"{cell} is not a cell of the library; the bench knows {', '.join(library.WDDL)}")
    logic = library.WDDL[cell]
    mode = "precharge" if cell in library.PRECHARGE else "pairs"
    return Setup(cell, logic.inputs, logic.outputs, logic.function, mode, subckt_ports(netlist, cell), cell,
                 precharge=library.PRECHARGE.get(cell, ""))


def use_setup(base, use, inputs, sources):
    """The cell in another assignment: each pair of the use drives the cell pins that name it, "!" swapping its rails."""
    if sorted(sources) != sorted(base.inputs):
        raise BenchError(f"the {use} use of {base.cell} drives {', '.join(sorted(sources))}, "
                         f"not the cell's pairs {', '.join(base.inputs)}")
    unknown = sorted({source.lstrip("!") for source in sources.values()} - set(inputs))
    if unknown:
        raise BenchError(f"the {use} use of {base.cell} names {', '.join(unknown)}, which is not one of its pairs")
    wiring = {}
    for pin, source in sources.items():
        name, swapped = source.lstrip("!").lower(), source.startswith("!")
        wiring[f"{pin}_T"] = f"{name}_{'f' if swapped else 't'}"
        wiring[f"{pin}_F"] = f"{name}_{'t' if swapped else 'f'}"

    def function(values):
        return base.function({pin: values[source.lstrip("!")] != source.startswith("!") for pin, source in sources.items()})

    return Setup(base.cell, tuple(inputs), base.outputs, function, "pairs", base.ports, base.instance,
                 use=use, wiring=wiring)


def wddl_setups(cell, netlist):
    base = wddl_setup(cell, netlist)
    uses = library.USES.get(cell, {})
    if not uses:
        return [base]
    base.use = "complementary"
    return [base] + [use_setup(base, use, inputs, sources) for use, (inputs, sources) in uses.items()]


def kit_logic(cell):
    if cell not in library.KIT:
        raise BenchError(f"{cell} is not a kit cell that the bench knows; it knows {', '.join(library.KIT)}")
    return library.KIT[cell]


def pair_setup(true_cell, false_cell, swap, netlists):
    """The kit's true cell and false cell joined as one WDDL pair, the false cell's inputs in order or swapped."""
    first, second = kit_logic(true_cell), kit_logic(false_cell)
    if len(first.inputs) != len(second.inputs) or first.outputs != second.outputs:
        raise BenchError(f"{true_cell} and {false_cell} do not have the same pins, so they make no pair")
    inputs, outputs = first.inputs, first.outputs
    order = tuple(reversed(inputs)) if swap else inputs
    name = "kit_pair_swapped" if swap else "kit_pair"
    ports = [f"{pin}_{rail}" for pin in inputs for rail in "TF"] + [f"{pin}_{rail}" for pin in outputs for rail in "TF"]
    ports += ["VGND", "VNB", "VPB", "VPWR"]
    rails = {port: port for port in ("VGND", "VNB", "VPB", "VPWR")}
    true_ports = kit.ports(netlists[true_cell], true_cell)
    false_ports = kit.ports(netlists[false_cell], false_cell)
    true_map = rails | {pin: f"{pin}_T" for pin in inputs + outputs}
    false_map = rails | {pin: f"{source}_F" for pin, source in zip(inputs, order)} | {pin: f"{pin}_F" for pin in outputs}
    wrapper = "\n".join([
        f".subckt {name} " + " ".join(ports),
        instance("Xtrue", true_cell, true_ports, true_map),
        instance("Xfalse", false_cell, false_ports, false_map),
        ".ends",
    ])

    # the pair computes the true cell's function on the true rails
    def function(values):
        return first.function(values)

    check = [second.function({pin: not values[source] for pin, source in zip(inputs, order)}) for values in
             (dict(zip(inputs, bits)) for bits in assignments(len(inputs)))]
    truth = [first.function(dict(zip(inputs, bits))) for bits in assignments(len(inputs))]
    if any(check[k][out] == truth[k][out] for k in range(len(truth)) for out in outputs):
        raise BenchError(f"{false_cell} on the false rails is not the dual of {true_cell}")
    return Setup(name, inputs, outputs, function, "pairs", ports, name, wrapper)


def single_setup(cell, netlists):
    logic = kit_logic(cell)
    return Setup(cell, logic.inputs, logic.outputs, logic.function, "single", kit.ports(netlists[cell], cell), cell)
