import argparse
import sys
from pathlib import Path

from .generate import LayoutError, build
from .gds import write_gds
from .lef import write_lef
from .stick import StickError, parse
from .template import SPEC, Template, TemplateError


def ports_of(netlist, cell):
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise LayoutError(f"{netlist}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            return words[2:]
    raise LayoutError(f"{netlist}: no .SUBCKT {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout",
                                     description="stick diagrams to GDS and LEF")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--sticks", default="cells/stick")
    parser.add_argument("--netlists", default="cells/spice")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    try:
        template = Template(args.spec)
        for name in args.cells:
            stick = parse(Path(args.sticks) / f"{name}.stick")
            if stick.name != name:
                raise LayoutError(f"{args.sticks}/{name}.stick: describes cell {stick.name}")
            layout = build(stick, template)
            Path(args.gds).mkdir(parents=True, exist_ok=True)
            Path(args.lef).mkdir(parents=True, exist_ok=True)
            write_gds(layout, Path(args.gds) / f"{name}.gds", template.units)
            ports = ports_of(Path(args.netlists) / f"{name}.spice", name)
            write_lef(layout, ports, template, Path(args.lef) / f"{name}.lef",
                      f"layout/ from {args.sticks}/{name}.stick")
            print(f"{name}: {stick.sites} sites, {args.gds}/{name}.gds, {args.lef}/{name}.lef")
    except (StickError, LayoutError, TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
