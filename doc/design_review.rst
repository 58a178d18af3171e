Design review
=============

The plan, JASPR architecture, had a design review before design work began.
The findings, their failing cases and the fixes made to the plan are set out in
Design review of the architecture. This document keeps them as a table with
what covers each finding in the project today. Where nothing covers a finding
yet, the table names the step of JASPR architecture, section Order of work,
that will add the cover.

Findings
--------

The last column names a pytest file with the tests that apply, or a drawn check
of ``signoff run signoff/wddl.toml`` by its name alone. The drawn checks drc,
abutment (against sky130_fd_sc_hs__nand2_1, dfxtp_1 and fill_1), lvs, pex, lef,
original and rebuilt run on wddl_and2_1 and wddl_pre_1.

.. list-table::
   :header-rows: 1
   :widths: 6 26 13 28 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - input capacitance of a pair read 7 to 30% apart at operating bias with
       equal devices
     - blocks the mission
     - judge the AC capacitance with every node at 0 V, report the operating
       figures without judging them
     - plan step 7
   * - R2
     - stick contacts on site edges, and outer-track diffusion 0.23 from a
       mirrored neighbour
     - costs a day or more
     - columns at x = 0.24 + 0.24 c, no contact on outer tracks, shared
       diffusion for adjacent drains
     - ``tests/test_generate.py`` (contacts on tracks, diffusion edge
       distance), drc and abutment
   * - R3
     - evaluate phases with a pair at 0,0 switch nothing, NED near 100%
     - blocks the mission
     - complementary assignments only in evaluate, 0,0 only in precharge
     - ``tests/test_balance.py`` (no evaluate with a pair at 0,0)
   * - R4
     - every side state at 5 by 5 takes about 5,000 simulations
     - breaks the CI limit
     - 4 by 4 tables for the slowest side state, scalar constraints by
       bisection
     - plan step 8
   * - R5
     - a planted fault caught by ``jaspr check`` reads as a failed build
     - blocks the mission
     - fast ``make layout`` and ``make extract``, check selector, fault command
       with ``says``
     - plan steps 6 and 7
   * - R6
     - npc 0.20 from the edge meets the kit nand2_1's npc band
     - breaks a requirement
     - npc near a side edge only in one band, run to the edge
     - abutment
   * - R7
     - the implant band rule flags about a third of the kit's cells
     - breaks a requirement
     - breaks fail everywhere, steps off the template fail only in our own
       library
     - plan step 7
   * - R8
     - one pass over the vectors misses energy carried from the previous cycle
     - breaks a requirement
     - every ordered pair up to 3 input pairs, de Bruijn order, warm-up cycle
       left out
     - ``tests/test_balance.py`` (sequences), de Bruijn data for sequential
       cells in plan step 5
   * - R9
     - an nfet of W 0.36 extracts as a device with no schematic or model
     - costs a day or more
     - W 0.42 at least
     - lvs; ``tests/test_generate.py`` (a strip under 0.42 fails, 0.42 passes)
   * - R10
     - the block flow cannot place every row cell
     - breaks a requirement
     - kept gate netlist for the S-box, substitution inserts pre, chk and
       buffers
     - plan steps 4 and 10
   * - R11
     - the plan misstated the kit's VPB and VNB ports
     - minor
     - wording corrected, with the reason for giving them no port
     - ``tests/test_generate.py`` (well pins in the LEF), lef
   * - R12
     - a layout-only pin swap leaves no netlist to characterise
     - breaks a requirement
     - two fault entries, one for lvs and one for logic
     - plan steps 3 and 8
   * - R13
     - a neighbour's nwell overhang hides a notch at the shared edge
     - breaks a requirement
     - notch fault in the generator's template step, each cell's own bands
       judged near its edges
     - plan step 7
   * - R14
     - planted faults that snap away, hide under other shapes or match a
       traceback
     - breaks a requirement
     - each fault confirms its damage, ``says`` matches a finding line, no
       editable install
     - plan steps 6 and 7
   * - R15
     - a value exactly at a limit fails in floating point
     - breaks a requirement
     - integer database units and attofarads, ties pass
     - integer database units in the generator, with cases at and just past
       each of its limits in ``tests/test_generate.py``; the checks' own in
       plan steps 6 and 7
   * - R16
     - nothing times the evaluate wave or the precharge hold race
     - breaks a requirement
     - OpenSTA on the routed block at tt and ss once Liberty exists
     - plan step 8
   * - R17
     - a same-row tap rule fails inner rows, a wide flop misses the edge-row
       gaps
     - breaks a requirement
     - taps judged through merged nwell, cells at most 28 sites
     - ``tests/test_generate.py`` (width), taps in plan step 7
   * - R18
     - kit labels off the grid would give hundreds of false grid findings
     - breaks a requirement
     - labels reported apart from shapes, kit implant steps as notes
     - plan steps 6 and 11
   * - R19
     - bad inputs and failed tools exit like a clean run or a finding
     - breaks a requirement
     - exit status 2 with a message for every bad input, every figure printed
     - ``tests/test_balance.py`` for the bench (a missing, garbled or
       truncated figure and an unsettled output exit 1), ``jaspr check`` in
       plan step 6
   * - R20
     - the precharge key's polarity and pre's legal inputs
     - breaks a requirement
     - ``precharge = "CLK"``, pre's ``legal`` admits 0,0
     - ``signoff run`` logic on wddl_and2_1 with its legal inputs, 0,0
       included; the precharge key with the clocked cells in plan steps 5 and 8
   * - R21
     - a pin taken as its whole net breaks the pair rule
     - blocks the mission
     - a pin is its access bar on a track, the rest of the net is OBS
     - ``tests/test_generate.py`` (pair shapes), pairs check in plan step 6,
       routing in plan step 4
   * - R22
     - clock-gated flop outputs hide setup and hold from the sign-off
     - breaks a requirement
     - two ff groups, own setup and hold bench
     - plan step 9
   * - R23
     - any kit logic cell in the block stops the routed LVS
     - breaks a requirement
     - only WDDL cells, taps and fills, each ERR a port
     - plan step 4
   * - R24
     - block GDS merged with routing on the wrong layers
     - costs a day or more
     - explicit LEF/DEF layer map
     - plan step 4
   * - R25
     - measured characterisation, venv and model-load costs exceed the budgets
     - breaks the CI limit
     - own characteriser at 5 ps, venvs outside ``build/``, few tests with
       models
     - the bench at 5 ps and its tests without the kit's models
       (``tests/test_balance.py``), the characteriser in plan step 8
   * - R26
     - a flop drawn like two kit flops needs about 34 sites
     - costs a day or more
     - wider cells kept to inner rows by the floorplan
     - plan steps 4 and 5
   * - R27
     - a hold clamped to 0 is never disturbed 30% short of it
     - breaks a requirement
     - holds stated as measured, negative ones included
     - plan steps 8 and 9

The track and site values that R2 and R17 rest on are compared with the
platform's ``make_tracks.tcl`` and technology LEF by ``tests/test_spec.py``.
The schematic netlists that lvs reads come from the netlist writer that
``tests/test_schematic.py`` exercises. Errors in stick files, which no finding
concerns, are tested in ``tests/test_stick.py``.

Second review
-------------

The issue "Cases from a second review of the plan" raised five further cases.
The rule for each is stated in the Row template and rules document, section
Charge-balance benches, or is left to a step of the plan. The balance bench
now follows the first two rules, and the other three stand in
``signoff/pending`` under the row named. The first four were
each shown by a short study at tt in ``benches/study`` (``make -C
benches/study``), with ideal 50 ps input ramps, 2 ns phases, a 1 ps step and 16
cycles after one warm-up cycle. The fifth needs no simulation.

.. list-table::
   :header-rows: 1
   :widths: 24 36 22 18

   * - case
     - rule or step
     - pending row
     - shown by
   * - output load of the balance benches
     - one wddl_and2_1 input pin on each output, no added capacitor, NED and
       NSD judged at that load only
     - built, ``jaspr bench balance``
     - ``output_load.spice`` on the extracted wddl_and2_1: NED 17.2% and NSD
       6.7% with no load, 3.4% and 1.2% with 25 fF on each output, 13.2% and
       5.0% with one wddl_and2_1 input pin on each output. The spread is about
       3.5 fJ under every load
   * - input charge at operating bias
     - the rising input charge times VDD is added to each cycle, and the worse
       of the figures with and without it is reported
     - built, ``jaspr bench balance``
     - ``input_charge.spice``, pin load: the inputs draw 10.5 to 12.0 fJ a
       cycle with the data, and NED moves from 13.2% to 6.5% when that term is
       added, so the two figures differ
   * - wddl_dff_1 as two ordinary flops
     - storage that returns to 0,0 before each new pair, or a matched dummy
       for repeats, with the bench run on the schematic in plan step 5
     - ``plan:bench:wddl_dff_1_schematic``
     - ``two_flops.spice``, two sky130_fd_sc_hd__dfxtp_1 as a stand-in: 35.0 fJ
       in cycles that repeat the data against 78.0 fJ in cycles that change
       it, NED 55% and NSD 38%
   * - the wddl_pre_1 bench precharging its inputs
     - A stays complementary and changes only while PRE is high, so PRE alone
       precharges, with repeated and changed values
     - ``plan:bench:wddl_pre_1``
     - ``pre_stand_in.spice``, an inverter and a NOR2 with PRE on each rail:
       NED 0.09% with A precharged to 0,0, against 49% with A complementary
       throughout (6.0 fJ on repeats, 11.8 fJ on changes)
   * - CI not running ``jaspr check`` on the built library
     - ``make test`` runs ``jaspr check`` on the library and the routed DEF
       once the checks exist, plan steps 6 and 7
     - ``plan:check:ci``
     - no simulation, a gap in what CI runs

After the first cell
--------------------

The first cell's results moved the balance bench ahead of every other cell, and
a further review of the plan's new steps 2 to 4 raised R28 to R35. Step
numbers in this document follow the current Order of work.

.. list-table::
   :header-rows: 1
   :widths: 6 26 13 28 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - the NAND stack's series node floats in precharge and keeps the last
       evaluate's charge, so the first wddl_and2_1 read NED 13.2% with one pin
       load
     - blocks the mission
     - every series node is set in precharge and swings on one rail of one
       pair only, and diffusion loads match what remains
     - the rows ``wddl_and2_1_ned`` and ``wddl_and2_1_nsd``, which the
       redrawn cell passes at tt and ss through ``[[bench]]
       wddl_and2_1_balance``, and the sequence tests of
       ``tests/test_balance.py``
   * - R29
     - the first wddl_and2_1 was 1.3 to 1.8 times slower than the kit's
       and2_1 and or2_1
     - breaks a requirement
     - rising delay within 1.2 times the matching kit cell at the bench load
       and at 10 fF
     - ``make compare`` (``benches/compare.txt``) and the tables of Cells,
       where the redrawn cell is 0.99 to 1.12 times the kit's cells
   * - R30
     - wddl_pre_1 cannot meet its rows if the charge of its static A pair
       counts
     - blocks the mission
     - A's charge is printed apart as ``a_change_fj``, and the cell draws the
       same from VPWR and PRE on a repeat and on a change
     - ``tests/test_balance.py`` (the precharge sequence and the static
       pair's charge against C V^2) and ``[[bench]] wddl_pre_1_balance``,
       whose rows pass at tt and ss
   * - R31
     - wddl_ao22_1 as XOR and as MUX2 was printed but judged by no row
     - breaks a requirement
     - a cell used several ways is judged on the worst of its runs, and the
       XOR and MUX2 runs cover every ordered pair
     - ``tests/test_balance.py`` (the uses' wiring, the worst over uses in
       either order, and a stand-in run through every use). wddl_ao22_1's
       bench follows in plan step 3
   * - R32
     - the tolerance cases left out NSD inside its limit and the skew, and a
       bench that judged limits would void its own figures
     - breaks a requirement
     - figure cases inside and past NED, NSD and skew in both orders,
       asserted to the last printed digit, and only simulation and
       measurement failures exit non-zero
     - ``tests/test_balance.py``
   * - R33
     - the bench would read a stale ``build/extracted``, and the routed check
       would fail on a clean clone
     - breaks a requirement
     - the bench takes signoff's netlist, header and corner, and extracts
       first when run alone. ``make test`` builds the block before
       ``signoff run``
     - ``jaspr/cli.py`` under ``[[bench]] wddl_and2_1_balance`` and CI on a
       clean clone for the bench, plan step 4 for the block
   * - R34
     - the 2% pin-capacitance rule goes unmeasured while the cells gain new
       devices
     - costs a day or more
     - the pin-capacitance study at tt and ss in steps 2 and 3
     - ``benches/study/pin_capacitance.py`` on each extracted cell at tt and
       ss, run by ``tests/test_schematic.py``, with the
       table in Cells. Every pair of wddl_and2_1 is within 2% at both
       corners. The AO cells follow in plan step 3
   * - R35
     - a locked row cannot carry the attempts of ``out_of_reach``
     - breaks a requirement
     - an unmet row stays pending with its figures, and the cell's document
       records the attempts
     - ``signoff/pending`` and Cells, section wddl_and2_1

Findings of the cell work
-------------------------

Work on the cells found the following, each with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - shown by
     - what the project does
   * - C1
     - The kit's models give a device's drain and source sides unequal
       capacitance at zero bias. At ss and 100 C a 0.72 um nfet reads 611 aF
       on its drain and 568 aF on its source, and a 0.755 um pfet 368 aF and
       513 aF. Extraction names the right-hand side of each device its drain,
       so a pair whose rails are mirrored in the layout reads apart in the
       pin-capacitance rule.
     - ``benches/study/drain_source.spice``, and the X pair of wddl_and2_1 at
       5.5% with a mirrored output stage
     - each output's drain lies between two fingers of its own, so that both
       outputs are the drain of one finger and the source of the other
       (Cells, section wddl_and2_1)
   * - C2
     - With an AND true rail, the delay of the series stack depends on which
       input arrives last, while the OR false rail evaluates through one
       device whatever the order. The skew rows compare the rails pattern by
       pattern, and X_T's delays over the patterns span a wider ratio than a
       10% skew allows in each.
     - the arrival-pattern table in Cells, section wddl_and2_1, Balance and
       drive
     - the skew rows of wddl_and2_1 stay in ``signoff/pending`` with the
       figures
   * - C3
     - While B arrives late with A at 1, wddl_and2_1's nand_pb, nand_pass and
       nand_na conduct from VPWR to VGND until B_T rises, and nt rests at
       1.31 V at tt. The energy cycles of the bench move every input together
       and do not see this current.
     - a copy of the bench's tt deck for the extracted cell with measures of
       nt added, not kept. The trial of nand_pass gated by A_T ran on copies
       of the extracted netlist with the device's gate and widths edited,
       also not kept
     - recorded in Cells, section wddl_and2_1. Gating nand_pass by A_T in
       place of B_F opens the path and keeps every evaluate's events. On the
       extracted cell it read NED 2.79% and NSD 1.15% at tt with the A pair
       5.9% apart. Widening nand_pa and adding a B_F dummy brought the pins
       within 2% but NED to 4.0% to 4.9%, NSD to 1.6% to 1.9% and X_T's rise
       to 1.20 and 1.21 times and2_1's, so the present cell keeps nand_pass on B_F
   * - C4
     - wddl_ao22_1's first balanced schematic, an AOI22 and an OAI22 with
       pass pfets that set s1, s2 and nm from their output node in every
       precharge, had no memory but read NED 18.3% and NSD 5.1% at tt, the
       worst of its uses, and let VPWR reach VGND while A1 arrived late with
       A2 at 1. A series node also follows nt whenever its top nfet is on,
       so a dummy node paired with s1 by a count of events brought NED only
       to 15.4%, and a fit of added loads left 13%. A module of 34 devices
       joined each series node to its output node while the input at its
       supply end is 0, so that s1 and q1, and s2 and q2, swing in
       complementary cycles, and paired pm and nm by a stack gated by B1_T
       and B2_T that empties pm and one gated by B1_F and B2_F that holds nm
       high. It read NED 9.5% and NSD 2.2% at tt. The present study module
       of 39 devices adds a set on the inner node of each of those stacks,
       an nfet gated by X_T that ties s1 to s2, and four pairing nfets
       across pull-up pfets that are already on, so that each input draws
       the same channel charge whatever X is. The devices with both ends
       inside a stack had drawn more when their input agreed with X. It
       reads NED 5.1% and NSD 1.8% at tt, 5.2% and 1.8% at ss, the
       complementary use being the worst (XOR 1.7%, MUX2 4.3% at tt), with
       X_F's rise 0.4 ps inside 1.1 times o22a_1's. A second study module
       of 34 devices, wddl_ao22_1_paired, joins s1 and s2 to nt through
       transmission gates open while A2 and B2 are 0, so that both fall
       fully with nt and the join on X_T goes. Their nfets, gated by A2_F and
       B2_F, turn on over low nodes only when X is 1 and pair those inputs'
       channel charge. It reads NED 5.1% and NSD 1.9% at tt, 5.1% and 1.7%
       at ss, with both rising delays within 1.1 times a22o_1's and
       o22a_1's, but two of its pull-up pfets are 1.84 um and need two
       fingers each. Four top nfets, aoi_na1, aoi_nb1, oai_na1 and oai_na2,
       take channel charge that depends on X and each needs a pairing
       device, which with the restores, the follows, the hold of nm and the
       drain of pm comes to 36 or 37 devices.
     - ``jaspr bench balance wddl_ao22_1 --netlist`` at tt on the netlist
       that ``cells/schematic/netlist.py wddl_ao22_1 wddl_and2_1`` writes
       from the study module in ``cells/schematic/wddl.py``, and at tt and
       ss on the two earlier modules in the repository's history. The
       present module's ss figures and the other variants come from the
       same bench in study copies, and a check of the settled supply
       current in all 81 legal input states, which found only leakage in
       the present module, from study scripts. None of these is kept. The
       34-device module's figures come from the same bench at tt and ss on
       the netlist that ``netlist.py wddl_ao22_1_paired wddl_and2_1``
       writes, and the kit's from ``--pair`` on it. Its widths were fitted,
       its variants run, and its 81 legal states settled with no current
       past 16 nA, from study scripts that are not kept
     - wddl_ao22_1 and wddl_ao32_1 stay in ``signoff/pending`` until a
       topology meets the rows on the schematic, within what 28 sites hold.
       39 devices are past the 32 or so that 28 sites are expected to hold
   * - C5
     - wddl_ao32_1's first study schematic of 41 devices read NED 12.2% and
       NSD 4.0% at tt, 12.7% and 4.1% at ss. The present study module of 42
       devices carries the structure of C4 over to the three-high A stack.
       Each true series node joins nt while the input just below it is 0,
       and each node of the OAI32 A chain joins nf while the false input
       just above it is 1, so that each dual pair swings in complementary
       cycles. It reads NED 11.5% and NSD 3.0% at tt, with no static path
       in any of the 243 legal input states. A3_F and B2_F each draw about
       2 fJ more than their true pins, since each false pin has one more
       gate, and sb against qb, qa1 against sa2 and nm against pm differ by
       2 to 3 fJ. Resizing that moves these loads puts X_T's or X_F's rise
       past 1.1 times the kit's. At ss it reads NED 11.5% and NSD 2.9%, with rising and falling skews of 28% and 78%.
     - ``jaspr bench balance wddl_ao32_1 --netlist`` at tt on the netlist
       that ``cells/schematic/netlist.py wddl_ao32_1 wddl_and2_1`` writes
       from the study module in ``cells/schematic/wddl.py``, at ss on the
       same netlist, and at tt and ss on the first study's module, kept in
       the repository's history. The
       variants and the check of the settled supply current in the legal
       input states ran from study decks that are not kept
     - as for C4
   * - C6
     - ngspice stopped near 1.96 us with "Timestep too small" at a driver's
       sense source in every five-pair run at ss, the kit's a32o_1 with
       o32a_1 included, and the same inputs moved to the start of a short
       transient ran clean. The default maximum step, the gear method, 100
       iterations a time point and the deck without ngspice's hsa
       compatibility mode stopped at the same time.
     - the five-pair runs of ``jaspr bench balance`` at ss before the bench
       cut its sequences
     - the bench runs a sequence longer than 1 us as several transients cut
       at warm-ups (Row template and rules, section Charge-balance benches),
       and the runs at ss complete. wddl_ao22_1's study read the same figures
       at ss cut and uncut
   * - C7
     - A series stack rises more slowly when both of its inputs arrive
       together than when one arrives last, because both devices then turn on
       along the inputs' edges. The kit's and2_1 reads 93.1 ps together
       against 82.6 and 84.9 ps with A or B last at tt. The study
       wddl_and2_1_keeper removes the dependence on which input is last and
       precharges both rails alike, and its extracted X_T still spans 1.14
       to 1.16 at tt. The skew rows then hold only with X_F between X_T's
       together and late delays, and X_F came out at 1.24 and 1.26 times
       or2_1's at tt and ss, past the drive rule of 1.2, with the rising
       skew at 9.5% and 11.3%. The true pins also take more charge when
       both are 1.
     - ``jaspr bench balance wddl_and2_1 --netlist`` at tt and ss, on the
       schematic that ``cells/schematic/netlist.py wddl_and2_1_keeper``
       writes and on the extraction of the layout that ``python -m layout
       wddl_and2_1 --sticks benches/study/keeper`` draws from it, in a
       working copy. The sweeps that set its widths, and the trial of pass
       nfets on the extracted netlist, ran from study scripts that are not
       kept
     - the skew rows of wddl_and2_1 stay in ``signoff/pending``, and the
       figures and the remaining misses are in Cells, section wddl_and2_1,
       Attempts
   * - C8
     - On pair B of a load whose A is 0,0, B_F takes more charge than B_T,
       and both cells fail both rows.
     - the bench, in a copy with that load, at tt and ss
     - the load row names the pair
