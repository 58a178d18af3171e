import os
import shutil
import subprocess
import tempfile
from pathlib import Path

GDS = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
FOLDER = Path("build/kit")
TCL = Path(__file__).with_name("kit_extract.tcl")


class KitError(RuntimeError):
    pass


def platform_gds():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise KitError("FLOW_HOME is not set, so the platform's GDS cannot be found")
    path = Path(flow) / GDS
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    return path


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    return path


def ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KitError(f"{path} has no .subckt {cell}")


def netlist(cell, folder=FOLDER):
    """The kit cell's netlist, extracted with Magic from the platform's GDS on first use."""
    folder = Path(folder)
    target = folder / f"{cell}.spice"
    if target.is_file():
        return target

    magic = shutil.which("magic")
    if not magic:
        raise KitError("magic is not on PATH, so the kit's cells cannot be extracted")
    folder.mkdir(parents=True, exist_ok=True)

    # extract into a folder of its own and rename, since two corners may ask at once
    with tempfile.TemporaryDirectory(dir=folder) as work:
        out = Path(work).resolve() / f"{cell}.spice"
        environment = os.environ | {"JASPR_GDS": str(platform_gds()), "JASPR_CELL": cell, "JASPR_OUT": str(out)}
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(TCL)],
                              cwd=work, env=environment, capture_output=True, text=True)
        (folder / f"{cell}.magic.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not out.is_file():
            reason = "has no such cell" if "has no cell" in done.stdout else f"exited {done.returncode}"
            raise KitError(f"Magic could not extract {cell}: it {reason}; see {folder / (cell + '.magic.log')}")
        ports(out, cell)
        os.replace(out, target)
    return target
