import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import balance, kit, library


def signoff_corner(requested):
    name = os.environ["SIGNOFF_CORNER"]
    if requested and requested != name:
        raise balance.BenchError(f"--corner {requested} differs from SIGNOFF_CORNER {name}")
    try:
        return balance.Corner(name, os.environ.get("SIGNOFF_PROCESS", name), float(os.environ["SIGNOFF_VDD"]),
                              float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise balance.BenchError(f"signoff gave corner {name} without a usable SIGNOFF_VDD and SIGNOFF_TEMP ({error})") from None


def own_header(corner, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise balance.BenchError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise balance.BenchError(f"{models} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f'.lib "{models}" {corner.process}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n')
    return header


def extract(cells):
    program = shutil.which("signoff")
    if not program:
        raise balance.BenchError("signoff is not on PATH, so the cells cannot be extracted")
    done = subprocess.run([program, "extract", str(balance.CONFIG), *cells], capture_output=True, text=True)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()
        raise balance.BenchError(f"signoff extract {' '.join(cells)} failed" + (f": {last[-1]}" if last else ""))
    paths = {cell: Path("build/extracted") / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise balance.BenchError(f"signoff extract wrote no {path}")
    return paths


def cell_netlists(cells, arguments):
    """Netlists of the library's cells: signoff's, one given, the schematics, or fresh extractions."""
    given = os.environ.get("SIGNOFF_NETLIST") or arguments.netlist
    if given:
        path = Path(given)
        if not path.is_file():
            raise balance.BenchError(f"netlist {path} does not exist")
        for cell in cells:
            balance.subckt_ports(path, cell)
        return {cell: path for cell in cells}
    if arguments.schematic:
        return {cell: Path("cells/spice") / f"{cell}.spice" for cell in cells}
    return extract(list(dict.fromkeys(cells)))


def kit_netlists(cells, arguments):
    if arguments.kit:
        paths = {cell: Path(arguments.kit) / f"{cell}.spice" for cell in cells}
        for cell, path in paths.items():
            if not path.is_file():
                raise balance.BenchError(f"kit netlist {path} does not exist")
        return paths
    return {cell: kit.netlist(cell) for cell in cells}


def label(arguments):
    parts = [arguments.cell]
    if arguments.pair:
        parts.append("pair_" + arguments.pair + ("_swapped" if arguments.swap else ""))
    if arguments.single:
        parts.append("single")
    if arguments.load_ff:
        parts.append(f"{arguments.load_ff:g}fF")
    if arguments.schematic:
        parts.append("schematic")
    return "_".join(parts)


def bench_balance(arguments):
    if os.environ.get("SIGNOFF_CORNER"):
        corner = signoff_corner(arguments.corner)
    else:
        known = balance.corners()
        name = arguments.corner or "tt"
        if name not in known:
            raise balance.BenchError(f"corner {name} is not in {balance.LIMITS}")
        corner = known[name]

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "balance"
    else:
        folder = Path(arguments.out or "build/bench/balance") / label(arguments) / corner.name
    header = Path(os.environ.get("SIGNOFF_HEADER") or arguments.header or own_header(corner, folder))
    if not header.is_file():
        raise balance.BenchError(f"header {header} does not exist")

    if not (arguments.pair or arguments.single) and arguments.cell not in library.WDDL:
        raise balance.BenchError(f"{arguments.cell} is not a cell of the library; the bench knows {', '.join(library.WDDL)}")
    kit_cells = [library.DRIVER]
    if arguments.pair or arguments.single:
        kit_cells += [arguments.cell] + ([arguments.pair] if arguments.pair else [])
        wddl_cells = [library.LOAD_CELL]
    else:
        wddl_cells = [arguments.cell, library.LOAD_CELL]
    netlists = cell_netlists(list(dict.fromkeys(wddl_cells)), arguments)
    netlists |= kit_netlists(list(dict.fromkeys(kit_cells)), arguments)

    if arguments.pair:
        setups = [balance.pair_setup(arguments.cell, arguments.pair, arguments.swap, netlists)]
    elif arguments.single:
        setups = [balance.single_setup(arguments.cell, netlists)]
    else:
        setups = balance.wddl_setups(arguments.cell, netlists[arguments.cell])
    for each in setups:
        each.load_ff = arguments.load_ff or 0.0

    resolved = {cell: path.resolve() for cell, path in netlists.items()}
    found = balance.run_uses(setups, corner, header.resolve(), resolved, folder)
    uses = [each.use for each in setups] if len(setups) > 1 else []
    print(balance.format_figures(found, uses))
    return 0


def parser():
    top = argparse.ArgumentParser(prog="jaspr", description="quality kit for dual-rail standard-cell libraries")
    commands = top.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="simulation benches")
    benches = bench.add_subparsers(dest="bench", required=True)

    balance_parser = benches.add_parser("balance", help="charge balance, energy and delay of a cell")
    balance_parser.add_argument("cell", metavar="CELL")
    balance_parser.add_argument("--corner", choices=sorted(balance.PHASE_NS))
    balance_parser.add_argument("--schematic", action="store_true", help="simulate the schematic netlists")
    balance_parser.add_argument("--pair", metavar="CELL", help="kit cell on the false rails of the kit cell CELL")
    balance_parser.add_argument("--swap", action="store_true", help="the false cell's inputs in reverse order")
    balance_parser.add_argument("--single", action="store_true", help="the kit cell CELL in single-ended operation")
    balance_parser.add_argument("--load-ff", type=float, metavar="FF", help="a capacitor on each output in place of the load cell")
    balance_parser.add_argument("--netlist", help="netlist holding the library's cells, in place of extraction")
    balance_parser.add_argument("--header", help="models, temperature and vdd, in place of the corner's")
    balance_parser.add_argument("--kit", metavar="DIR", help="folder of the kit's netlists, in place of extraction")
    balance_parser.add_argument("--out", metavar="DIR", help="run folder")
    return top


def main(argv=None):
    top = parser()
    arguments = top.parse_args(argv)
    if arguments.swap and not arguments.pair:
        top.error("--swap needs --pair")
    if arguments.pair and arguments.single:
        top.error("--pair and --single exclude each other")
    if arguments.load_ff is not None and arguments.load_ff <= 0:
        top.error("--load-ff must be positive")
    try:
        return bench_balance(arguments)
    except (balance.BenchError, kit.KitError) as error:
        print(f"jaspr bench balance: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
