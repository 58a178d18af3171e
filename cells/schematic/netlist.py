import argparse
import io
import sys
from pathlib import Path

import hdl21 as h

import spicefix
import wddl


def ports_of(module):
    inputs, outputs, inouts = [], [], []
    for name, signal in module.ports.items():
        if signal.direction == h.PortDir.INPUT:
            inputs.append(name)
        elif signal.direction == h.PortDir.OUTPUT:
            outputs.append(name)
        else:
            inouts.append(name)
    if sorted(inouts) != sorted(spicefix.SUPPLIES):
        expected = list(spicefix.SUPPLIES)
        raise spicefix.NetlistError(f"{module.name} supplies are {inouts}, expected {expected}")
    return spicefix.port_order(inputs, outputs)


def raw_netlist(module):
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def main():
    parser = argparse.ArgumentParser(description="write WDDL cell netlists for LVS and simulation")
    parser.add_argument("cells", nargs="+", metavar="CELL", choices=sorted(wddl.CELLS) + sorted(wddl.STUDIES))
    parser.add_argument("outfile", metavar="OUTFILE", type=Path)
    args = parser.parse_args()
    if len(set(args.cells)) != len(args.cells):
        parser.error("a cell is named twice")

    chosen = [wddl.STUDIES.get(cell, (cell, wddl.CELLS.get(cell))) for cell in args.cells]
    if len({name for name, _ in chosen}) != len(chosen):
        parser.error("a study and the cell it stands in for are named together")

    blocks = [spicefix.subckt_block(raw_netlist(module), name, ports_of(module)) for name, module in chosen]

    args.outfile.parent.mkdir(parents=True, exist_ok=True)
    args.outfile.write_text(spicefix.combine(blocks))


if __name__ == "__main__":
    sys.exit(main())
