import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wddl.limits.toml"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
FREQUENCY = 1e6
DONE = "pin capacitance finished"

DECK = """* {cell} pin capacitance by AC with every pin, supply and well at 0 V, {corner}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp:g}
{instances}
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
{prints}
echo "{done}"
.endc
.end
"""

VALUE = re.compile(r"^(\w+)_af = (\S+)$")


class StudyError(RuntimeError):
    pass


def corner(name):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table.get("corner", []):
        if entry["name"] == name:
            return entry["process"], float(entry["temp"])
    raise StudyError(f"corner {name} is not in {LIMITS.name}")


def ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise StudyError(f"{netlist} has no .subckt {cell}")


def pairs(signals):
    found = []
    for pin in signals:
        if pin.endswith("_T") and pin[:-2] + "_F" in signals:
            found.append(pin[:-2])
    return found


def deck(cell, netlist, corner_name):
    process, temp = corner(corner_name)
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise StudyError(f"{models} does not exist; set PDK_ROOT")
    order = ports(netlist, cell)
    signals = [port for port in order if port not in SUPPLIES]

    # one copy a pin, that pin driven and the rest grounded
    instances, prints = [], []
    for pin in signals:
        node = pin.lower()
        instances.append(f"X{node} " + " ".join(node if port == pin else "0" for port in order) + f" {cell}")
        instances.append(f"V{node} {node} 0 dc 0 ac 1")
        prints.append(f"let c_{node} = -imag(i(v{node}))/(2*pi*{FREQUENCY:g})*1e18")
        prints.append(f"echo {node}_af = $&c_{node}")
    return DECK.format(cell=cell, corner=corner_name, models=models, process=process, netlist=Path(netlist).resolve(),
                       temp=temp, instances="\n".join(instances), frequency=FREQUENCY, prints="\n".join(prints),
                       done=DONE), signals


def capacitances(text, signals):
    if DONE not in text:
        raise StudyError("ngspice output is truncated: it never reached the end of the control block")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise StudyError(f"ngspice printed {match[1]}_af = {match[2]}, which is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise StudyError(f"ngspice printed {match[1]}_af = {match[2]}, which is no capacitance")
            found[match[1].upper()] = value
    missing = [pin for pin in signals if pin not in found]
    if missing:
        raise StudyError(f"no capacitance for {', '.join(missing)} in the ngspice output")
    return found


def spread_pct(true, false):
    return 100 * abs(true - false) / max(true, false)


def report(found, signals):
    lines = [f"{pin.lower()}_af = {found[pin]:.1f}" for pin in signals]
    for pair in pairs(signals):
        lines.append(f"{pair.lower()}_spread_pct = {spread_pct(found[pair + '_T'], found[pair + '_F']):.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin capacitance of an extracted cell at zero bias")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="netlist holding the cell, in place of build/extracted/CELL.spice")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist or ROOT / "build" / "extracted" / f"{arguments.cell}.spice")
    try:
        if not netlist.is_file():
            raise StudyError(f"{netlist} does not exist; run signoff extract first")
        text, signals = deck(arguments.cell, netlist, arguments.corner)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "pins.spice").write_text(text)
            done = subprocess.run(["ngspice", "-b", "pins.spice"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise StudyError(f"ngspice exited {done.returncode}")
        print(report(capacitances(done.stdout, signals), signals))
    except (StudyError, OSError, KeyError) as error:
        print(f"pin_capacitance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
