# JASPR

JASPR is a quality kit for standard-cell libraries whose cells carry true and false output pairs. It is proven on its own wave dynamic differential logic (WDDL) library for SKY130, drawn on the row template of sky130_fd_sc_hs so that its cells abut the kit's cells and route in the sky130hs platform of OpenROAD-flow-scripts.

The library holds two cells so far, wddl_and2_1 and wddl_pre_1. What the plan holds and is not built yet is listed in `signoff/pending`.

## Setting up a machine

Two commands, from the repository root:

    make          # virtual environments, schematic netlists, GDS, LEF and Magic views under build/
    make test     # pytest, the routing trial, then signoff run signoff/wddl.toml

`make test` builds what `make` builds first. `.ci/run` installs what is missing and runs `make test`. Once `jaspr check` exists (plan steps 6 and 7), `make test` runs it with every check on the freshly built library, and its tap check on the routed DEF, and fails on any non-zero exit status; until then this stands in `signoff/pending` as `plan:check:ci`.

## Tools

The project needs these on PATH, with `PDK_ROOT` pointing at the process kits (sky130A) and `FLOW_HOME` at OpenROAD-flow-scripts' `flow` folder:

| tool | used for |
|---|---|
| python3 (3.11) | the virtual environments `.venv/jaspr` and `.venv/hdl21` |
| magic | the `.mag` view of each cell, the kit's cells for the balance bench, and DRC, extraction and LVS under `signoff` |
| klayout, netgen, ngspice | DRC, LVS and simulation under `signoff`, the balance bench `jaspr bench balance`, and the studies in `benches/study` |
| openroad | the routing trial of sixteen cells, `make route` |
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF and the rest |
| make, rsync | the build, and `make lock` |

`signoff` judges what the project has built and builds nothing itself. Its last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, which is the state of this library until every cell, check and bench of the plan is built.

## Views

| view | source | built | committed |
|---|---|---|---|
| schematic netlist | `cells/schematic/wddl.py` (hdl21) | `build/spice/CELL.spice` | `cells/spice/CELL.spice` |
| layout | `cells/stick/CELL.stick` | `build/gds/CELL.gds`, `build/mag/CELL.mag` | no |
| abstract | the generator's geometry | `build/lef/CELL.lef` | `lef/CELL.lef` |

`make spice` and `make lef` copy freshly built netlists and abstracts over the committed ones; `signoff run` compares the two (`rebuilt`). `make lock` refreshes `signoff/wddl.limits.toml` from the shared lock.

## Documents

## Benches

`jaspr bench balance CELL` runs the charge-balance bench on a cell. Under `signoff run` it is the bench `CELL_balance` of each cell, whose figures the locked rows judge at tt and ss. `make compare` runs it on every cell of the library and on the kit's matching cells and writes `benches/compare.txt`. `make -C benches/study pins` measures the pin capacitance of every cell at tt and ss. `make route` places and routes sixteen wddl_and2_1 with the platform's taps and power grid and writes `benches/route/report.txt`.

## Documents

The reference manual is in `doc/`: the specification of the row template and rules (`spec.rst`), the stick format (`stick.rst`), the command reference (`jaspr.rst`), the cells (`cells.rst`) and the design review (`design_review.rst`).
