JASPR command reference
=======================

The kit installs one command, ``jaspr``, into ``.venv/jaspr`` with the
package. Each subcommand reads the library from the project's root and writes
only under ``build/``.

Balance bench
-------------

``jaspr bench balance CELL`` writes one ngspice deck for each use of the cell
at one corner, runs each with one thread, and prints the figures as
``name = value`` lines. The rules of the bench and the meaning of its main figures are those of
Row template and rules, section Charge-balance benches.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - option
     - meaning
   * - ``--corner tt|ss``
     - the corner of ``signoff/wddl.limits.toml`` to simulate, tt by default
   * - ``--schematic``
     - simulate the schematic netlists in ``cells/spice/`` in place of
       extracted ones
   * - ``--pair CELL``
     - join the kit cell named as CELL on the true rails with this kit cell on
       the false rails, and run the pair as one WDDL cell
   * - ``--swap``
     - with ``--pair``, connect the false cell's inputs in reverse order
   * - ``--single``
     - run the kit cell named as CELL alone in single-ended operation
   * - ``--load-ff FF``
     - load each output with a capacitor of FF femtofarads in place of the
       load cell
   * - ``--netlist``, ``--header``, ``--kit``, ``--out``
     - the netlist of the library's cells, the models and corner, the folder of
       kit netlists and the run folder, in place of the defaults

Run on its own, the bench first runs ``signoff extract`` for the cell and for
the load cell, so that it never reads a stale netlist, and writes its own
header with the kit's models for the corner. The kit's cells come from
``build/kit/``, where the bench extracts each one with Magic from the
platform's GDS the first time it is needed. The deck, its log and
``results.json`` (every cycle's energy and every delay) go to
``build/bench/balance/LABEL/CORNER/``. A sequence that runs as several
transients keeps each deck and log in a folder ``partN`` there.

A cell with further uses, such as wddl_ao22_1 as XOR and MUX2, runs its decks
side by side in run folders named after each use. The figures without a prefix
are then the worst over the uses, and the energies those of the cell's own
complementary assignments. Each use's figures follow under its name, as
``complementary_ned_pct``, ``xor_ned_pct`` and ``mux2_ned_pct``.

Under ``signoff run`` each cell's bench is its ``[[bench]] CELL_balance`` of
``signoff/wddl.toml``. It then takes the netlist, header, corner and run folder
that signoff hands it in ``SIGNOFF_NETLIST``, ``SIGNOFF_HEADER``,
``SIGNOFF_CORNER``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP`` and ``SIGNOFF_DIR``, and
extracts nothing of the library itself.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - printed figure
     - meaning
   * - ``ned_pct``, ``nsd_pct``
     - NED and NSD, each the worse of the two below
   * - ``ned_supply_pct``, ``nsd_supply_pct``
     - NED and NSD of the energy from the cell's own supplies alone
   * - ``ned_with_input_pct``, ``nsd_with_input_pct``
     - NED and NSD with the input term added
   * - ``energy_fj``
     - mean energy of a cycle, input term included
   * - ``supply_energy_fj``, ``input_energy_fj``
     - the two parts of ``energy_fj``
   * - ``a_change_fj``
     - wddl_pre_1 only, the largest energy that the rising rail of A takes
       from its driver on a change
   * - ``rise_skew_pct``, ``fall_skew_pct``
     - skew of the evaluate and precharge edges between the rails
   * - ``rise_spread_pct``, ``fall_spread_pct``
     - the slowest against the fastest delay of the edge over every case and
       both rails, reported and not judged
   * - ``OUT_rise_ps``, ``OUT_fall_ps``
     - the slowest rising and falling delay of each output at the bench's load

Percentages are rounded up at the last printed digit and delays at the
tenth of a picosecond, so that a printed figure is never below the simulated
one. A kit cell in single-ended operation has no skew figures.

The bench reports figures and never judges them. It exits with status 1 when
ngspice fails or prints an error, when its output stops before the end of the
control block, when a measure is missing or not a number, or when an output
does not settle within its phase, and prints one line naming the cause. A
wrong command line exits with status 2.
