import argparse
import hashlib
import re
import sys
from collections import defaultdict
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}") from None


# detailed router's log

VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
NO_ACCESS_COUNT = re.compile(r"#stdCellPinNoAp\s+= (\d+)$")
NO_ACCESS_PIN = re.compile(r"\[(?:ERROR|WARNING) DRT-0073\] No access point for (\S+?)(?: \(.*\))?\.$")


def parse_log(path):
    log = {"violations": None, "no_access": None, "iterations": 0,
           "no_access_pins": [], "finished": False}
    for number, line in enumerate(read_text(path, "router log").splitlines(), 1):
        line = line.rstrip()
        if match := NO_ACCESS_PIN.match(line):
            log["no_access_pins"].append(match.group(1))
        elif line.startswith("[ERROR"):
            raise ReportError(f"{path}:{number}: the run stopped on an error: {line}")
        elif match := VIOLATION_COUNT.match(line):
            log["violations"] = int(match.group(1))
        elif match := NO_ACCESS_COUNT.match(line):
            log["no_access"] = int(match.group(1))
        elif line.startswith("[INFO DRT-0195] Start"):
            log["iterations"] += 1
        elif line.startswith("[INFO DRT-0198] Complete detail routing."):
            log["finished"] = True

    # the router stops at pin access when a pin has no access point at all
    if not log["finished"]:
        if log["no_access_pins"]:
            return log
        raise ReportError(f"{path}: detailed routing did not complete")
    if log["no_access"] is None:
        raise ReportError(f"{path}: no pin access summary (#stdCellPinNoAp)")
    if log["violations"] is None:
        raise ReportError(f"{path}: no violation count from the detailed router")
    return log


# detailed router's DRC report

DRC_TYPE = re.compile(r"violation type: (.+)$")
DRC_SOURCES = re.compile(r"\s+srcs:( .*)?$")
NUMBER = r"(-?\d+(?:\.\d+)?)"
DRC_BOX = re.compile(
    rf"\s+bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer (\S+)$")


def parse_drc(path):
    violations = []
    expect = "type"
    for number, line in enumerate(read_text(path, "DRC report").splitlines(), 1):
        line = line.rstrip()
        if expect == "type" and (match := DRC_TYPE.match(line)):
            violations.append({"type": match.group(1).strip()})
            expect = "sources"
        elif expect == "sources" and DRC_SOURCES.match(line):
            expect = "box"
        elif expect == "box" and (match := DRC_BOX.match(line)):
            violations[-1]["layer"] = match.group(5)
            expect = "type"
        else:
            raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
    if expect != "type":
        raise ReportError(f"{path}: the last violation is cut short")
    return violations


# shapes of the routed database, as dump.py writes them

FIELDS = {
    "units": 1, "cell": 6, "pin": 3, "pin_shape": 7,
    "port": 2, "port_shape": 6, "net": 1, "segment": 10,
}


def integers(values, where):
    try:
        return tuple(int(value) for value in values)
    except ValueError:
        raise ReportError(f"{where}: not a whole number of database units") from None


def parse_shapes(path):
    design = {
        "units": None, "cells": {}, "pins": {}, "ports": {},
        "nets": {}, "segments": [],
    }
    lines = read_text(path, "shapes").splitlines()
    if not lines or lines[-1].strip() != "end":
        raise ReportError(f"{path}: no end line, the dump is cut short")
    for number, line in enumerate(lines[:-1], 1):
        where = f"{path}:{number}"
        kind, *fields = line.split() or [""]
        if kind == "via":
            if len(fields) < 7 or (len(fields) - 2) % 5:
                raise ReportError(f"{where}: unparsed line: {line!r}")
        elif kind not in FIELDS or len(fields) != FIELDS[kind]:
            raise ReportError(f"{where}: unparsed line: {line!r}")
        if kind == "units":
            design["units"] = integers(fields, where)[0]
        elif kind == "cell":
            name, master, *box = fields
            design["cells"][name] = {"master": master, "box": integers(box, where)}
        elif kind == "pin":
            instance, pin, net = fields
            design["pins"][(instance, pin)] = {"net": None if net == "-" else net, "shapes": []}
        elif kind == "pin_shape":
            instance, pin, layer, *box = fields
            if (instance, pin) not in design["pins"]:
                raise ReportError(f"{where}: shape of an undeclared pin {instance}/{pin}")
            design["pins"][(instance, pin)]["shapes"].append((layer, integers(box, where)))
        elif kind == "port":
            name, net = fields
            design["ports"][name] = {"net": net, "shapes": []}
        elif kind == "port_shape":
            name, layer, *box = fields
            if name not in design["ports"]:
                raise ReportError(f"{where}: shape of an undeclared port {name}")
            design["ports"][name]["shapes"].append((layer, integers(box, where)))
        elif kind == "net":
            design["nets"][fields[0]] = []
        elif kind == "segment":
            net, layer, *values = fields
            values = integers(values, where)
            if net not in design["nets"]:
                raise ReportError(f"{where}: wire of an undeclared net {net}")
            x0, y0, x1, y1 = values[:4]
            if x0 != x1 and y0 != y1:
                raise ReportError(f"{where}: segment is not horizontal or vertical")
            design["segments"].append({"net": net, "layer": layer, "line": values[:4]})
            design["nets"][net].append([(layer, values[4:])])
        elif kind == "via":
            net, _ = fields[:2]
            if net not in design["nets"]:
                raise ReportError(f"{where}: via of an undeclared net {net}")
            parts = fields[2:]
            design["nets"][net].append([
                (parts[index], integers(parts[index + 1:index + 5], where))
                for index in range(0, len(parts), 5)])
    if design["units"] is None or design["units"] <= 0:
        raise ReportError(f"{path}: no database units")
    if not design["pins"]:
        raise ReportError(f"{path}: no signal pins")
    for (instance, pin), entry in design["pins"].items():
        if instance not in design["cells"]:
            raise ReportError(f"{path}: pin {instance}/{pin} of an undeclared cell")
        if entry["net"] is not None and entry["net"] not in design["nets"]:
            raise ReportError(f"{path}: pin {instance}/{pin} on an undeclared net {entry['net']}")
    for name, entry in design["ports"].items():
        if entry["net"] not in design["nets"]:
            raise ReportError(f"{path}: port {name} on an undeclared net {entry['net']}")
    return design


# connectivity

def touch(first, second):
    return (first[0] <= second[2] and second[0] <= first[2]
            and first[1] <= second[3] and second[1] <= first[3])


def joined(first, second):
    return any(layer == other and touch(box, other_box)
               for layer, box in first for other, other_box in second)


def find_open_pins(design):
    terminals = defaultdict(list)
    for (instance, pin), entry in design["pins"].items():
        terminals[entry["net"]].append((f"{instance}/{pin}", entry["shapes"]))
    for name, entry in design["ports"].items():
        terminals[entry["net"]].append((f"port {name}", entry["shapes"]))

    problems = []
    for (instance, pin), entry in design["pins"].items():
        if entry["net"] is None:
            problems.append((f"{instance}/{pin}", "-", "unconnected"))
    for net, members in terminals.items():
        if net is None:
            continue
        if len(members) < 2:
            problems.extend((name, net, "unconnected, alone on its net") for name, _ in members)
            continue

        # wire shapes, then terminals, as one graph
        nodes = design["nets"][net] + [shapes for _, shapes in members]
        parent = list(range(len(nodes)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                if joined(nodes[first], nodes[second]):
                    parent[root(first)] = root(second)

        wires = len(design["nets"][net])
        groups = defaultdict(list)
        for offset, (name, shapes) in enumerate(members):
            index = wires + offset
            if not any(joined(shapes, design["nets"][net][wire]) for wire in range(wires)):
                problems.append((name, net, "unreached"))
            else:
                groups[root(index)].append(name)
        if len(groups) > 1:
            main = max(groups.values(), key=len)
            for names in groups.values():
                if names is not main:
                    problems.extend((name, net, "not joined to the rest of its net")
                                    for name in names)
    return problems


# lengths

def wire_lengths(design):
    lengths = defaultdict(int)
    for segment in design["segments"]:
        x0, y0, x1, y1 = segment["line"]
        lengths[segment["layer"]] += abs(x1 - x0) + abs(y1 - y0)
    return lengths


def overlap(low, high, box_low, box_high):
    return max(0, min(high, box_high) - max(low, box_low))


def met1_over_cells(design):
    cells = {instance for instance, _ in design["pins"]}
    boxes = [design["cells"][name]["box"] for name in cells]
    total = 0
    for segment in design["segments"]:
        if segment["layer"] != "met1":
            continue
        x0, y0, x1, y1 = segment["line"]
        for left, bottom, right, top in boxes:
            if y0 == y1 and bottom <= y0 < top:
                total += overlap(min(x0, x1), max(x0, x1), left, right)
            elif x0 == x1 and left <= x0 < right:
                total += overlap(min(y0, y1), max(y0, y1), bottom, top)
    return total


# report

def judge(arguments):
    log = parse_log(arguments.log)
    design = parse_shapes(arguments.shapes)
    routed = log["finished"]
    if routed:
        violations = parse_drc(arguments.drc)
        if len(violations) != log["violations"]:
            raise ReportError(
                f"{arguments.drc} lists {len(violations)} violations, "
                f"the router's log counts {log['violations']}")
        problems = find_open_pins(design)
        lengths = wire_lengths(design)

    units = design["units"]
    cells = {instance for instance, _ in design["pins"]}
    no_access = max(log["no_access"] or 0, len(log["no_access_pins"]))

    lines = [f"written by {arguments.command}"]
    if arguments.lef:
        digest = hashlib.sha256(Path(arguments.lef).read_bytes()).hexdigest()[:16]
        lines.append(f"cell abstract        {arguments.lef} (sha256 {digest})")
    lines.append(f"cells                {len(cells)}")
    lines.append(f"signal pins          {len(design['pins'])}")
    lines.append(f"pins without access  {no_access}")
    lines.extend(f"  {pin}" for pin in log["no_access_pins"])
    if not routed:
        lines.append("detailed routing     stopped at pin access")
        lines.append("verdict              fail")
        return lines, False

    lines.append(f"router iterations    {log['iterations']}")
    lines.append(f"drc violations       {len(violations)}")
    kinds = defaultdict(int)
    for violation in violations:
        kinds[(violation["type"], violation["layer"])] += 1
    for (kind, layer), count in sorted(kinds.items()):
        lines.append(f"  {kind} on {layer}: {count}")
    lines.append(f"unreached pins       {len(problems)}")
    lines.extend(f"  {name} ({net}) {reason}" for name, net, reason in problems)
    lines.append(f"wire length          {sum(lengths.values()) / units:.2f} um")
    for layer in sorted(lengths):
        lines.append(f"  {layer}: {lengths[layer] / units:.2f} um")
    lines.append(f"met1 over cells      {met1_over_cells(design) / units:.2f} um")
    passed = not violations and not problems and not no_access
    lines.append(f"verdict              {'pass' if passed else 'fail'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check.py")
    parser.add_argument("--log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--shapes", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--report")
    parser.add_argument("--command", default="benches/route/check.py")
    arguments = parser.parse_args(argv)
    try:
        if arguments.lef and not Path(arguments.lef).is_file():
            raise ReportError(f"cannot read cell abstract {arguments.lef}")
        lines, passed = judge(arguments)
    except ReportError as error:
        print(f"check.py: {error}", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
