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
    "wddl_ao22_1": Logic(("A1", "A2", "B1", "B2"), ("X",),
                         lambda v: {"X": v["A1"] and v["A2"] or v["B1"] and v["B2"]}),
    "wddl_ao32_1": Logic(("A1", "A2", "A3", "B1", "B2"), ("X",),
                         lambda v: {"X": v["A1"] and v["A2"] and v["A3"] or v["B1"] and v["B2"]}),
    "wddl_pre_1": Logic(("A",), ("X",), lambda v: {"X": v["A"]}),
}

# single-ended pin whose high level is a cell's precharge; its pairs are static and change only then
PRECHARGE = {"wddl_pre_1": "PRE"}

# further assignments in which the block uses a cell: the pairs of the use and the cell
# pin that each drives, "!" where the false rail drives the true pin
USES = {
    "wddl_ao22_1": {
        "xor": (("A", "B"), {"A1": "A", "A2": "!B", "B1": "!A", "B2": "B"}),
        "mux2": (("S", "D0", "D1"), {"A1": "S", "A2": "D1", "B1": "!S", "B2": "D0"}),
    },
}

# single-ended kit cells that the bench drives or compares
KIT = {
    "sky130_fd_sc_hs__inv_1": Logic(("A",), ("Y",), lambda v: {"Y": not v["A"]}),
    "sky130_fd_sc_hs__and2_1": Logic(("A", "B"), ("X",), lambda v: {"X": v["A"] and v["B"]}),
    "sky130_fd_sc_hs__or2_1": Logic(("A", "B"), ("X",), lambda v: {"X": v["A"] or v["B"]}),
    "sky130_fd_sc_hs__a22o_1": Logic(("A1", "A2", "B1", "B2"), ("X",),
                                     lambda v: {"X": v["A1"] and v["A2"] or v["B1"] and v["B2"]}),
    "sky130_fd_sc_hs__o22a_1": Logic(("A1", "A2", "B1", "B2"), ("X",),
                                     lambda v: {"X": (v["A1"] or v["A2"]) and (v["B1"] or v["B2"])}),
    "sky130_fd_sc_hs__a32o_1": Logic(("A1", "A2", "A3", "B1", "B2"), ("X",),
                                     lambda v: {"X": v["A1"] and v["A2"] and v["A3"] or v["B1"] and v["B2"]}),
    "sky130_fd_sc_hs__o32a_1": Logic(("A1", "A2", "A3", "B1", "B2"), ("X",),
                                     lambda v: {"X": (v["A1"] or v["A2"] or v["A3"]) and (v["B1"] or v["B2"])}),
}

DRIVER = "sky130_fd_sc_hs__inv_1"

# each output of a pair drives this pin of this cell, whose other pairs hold these values
LOAD_CELL = "wddl_and2_1"
LOAD_PIN = "A"
LOAD_SIDE = {"B": True}
