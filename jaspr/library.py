from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class Logic:
    inputs: tuple
    outputs: tuple
    function: Callable


# true-rail functions of the library's cells
WDDL = {
    "wddl_and2_1": Logic(("A", "B"), ("X",), lambda v: {"X": v["A"] and v["B"]}),
}

# single-ended kit cells that the bench drives or compares
KIT = {
    "sky130_fd_sc_hs__inv_1": Logic(("A",), ("Y",), lambda v: {"Y": not v["A"]}),
    "sky130_fd_sc_hs__and2_1": Logic(("A", "B"), ("X",), lambda v: {"X": v["A"] and v["B"]}),
    "sky130_fd_sc_hs__or2_1": Logic(("A", "B"), ("X",), lambda v: {"X": v["A"] or v["B"]}),
}

DRIVER = "sky130_fd_sc_hs__inv_1"

# each output of a pair drives this pin of this cell, whose other pairs hold these values
LOAD_CELL = "wddl_and2_1"
LOAD_PIN = "A"
LOAD_SIDE = {"B": True}
