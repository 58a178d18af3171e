Cells
=====

Every cell of the library is a wave dynamic differential logic (WDDL) gate built from two CMOS gates. The true rail computes the function and the false rail its dual on the complemented inputs. In the precharge phase every input pair is 0,0 and so is every output pair. In the evaluate phase exactly one rail of each pair rises. A pair named A has the pins A_T and A_F, and legal inputs are those with no pair at 1,1. wddl_and2_1 draws a static current while pair A is 1 and pair B is 0,0, as described under its Balance and drive.

The cells are drawn on the row template of sky130_fd_sc_hs described in the Row template and rules document, from stick files in ``cells/stick`` and hdl21 schematics in ``cells/schematic``.

wddl_and2_1
-----------

Function
~~~~~~~~

The true rail is a NAND2 followed by an inverter and the false rail a NOR2 followed by an inverter. Devices around the two stacks keep the cell's charge the same in every cycle in which both pairs arrive together, as described under Topology.

======  ====================
output  function
======  ====================
X_T     A_T & B_T
X_F     A_F | B_F
======  ====================

Pins
~~~~

Pins are li1 bars on li1 tracks. The false pin of each pair stands one track right of its true pin and has the same shape.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - shape
     - position (um)
   * - A_T
     - input
     - li1 bar on track 8
     - x 4.08, y 1.210 to 1.750
   * - A_F
     - input
     - li1 bar on track 9
     - x 4.56, y 1.210 to 1.750
   * - B_T
     - input
     - li1 bar on track 1
     - x 0.72, y 2.320 to 3.075
   * - B_F
     - input
     - li1 bar on track 2
     - x 1.20, y 2.320 to 3.075
   * - X_T
     - output
     - li1 bar on track 17
     - x 8.40, y 0.620 to 1.750
   * - X_F
     - output
     - li1 bar on track 18
     - x 8.88, y 0.620 to 1.750
   * - VGND
     - inout
     - met1 rail
     - y -0.245 to 0.245
   * - VNB
     - inout
     - p substrate, no port in the LEF
     -
   * - VPB
     - inout
     - n well, no port in the LEF
     -
   * - VPWR
     - inout
     - met1 rail
     - y 3.085 to 3.575

The A pins reach met1 tracks 1.295 and 1.665, the B pins 2.405 and 2.775, and the X pins 0.925 to 1.665. The route of nf takes the track at 2.035 above the X pins.

Topology
~~~~~~~~

The first wddl_and2_1 was a plain NAND2 and NOR2 with inverters. The NAND stack's series node sn floated in precharge and kept the charge of the last evaluate, so that a cycle's energy depended on the cycle before it, and the extracted cell read NED 13.2% at tt. In the present cell every series node swings fully in exactly one kind of cycle. nor_reset empties the NOR stack's series node sp whenever A is 0, and nand_pass recharges sn from nt in every precharge. So sn swings when A is 1 and sp when A is 0, and no node keeps charge from one cycle to the next.

==========  ============================
A, B        nodes that fall in evaluate
==========  ============================
1, 1        nt, sn
1, 0        nf, sn
0, 1        nf, sp
0, 0        nf, sp
==========  ============================

The charge that B_T takes depended on A as well, because nand_nb's source is sn, which is low when A is 1 and high when A is 0. nor_pass puts a second B_T gate between nf and sp, which are low exactly when A is 0, so that B_T takes the same charge whatever A is. With nor_pb it also forms a transmission gate between sp and nf. On the first cell's schematic B_T took 2.85 to 4.56 fJ with the data, and on the first schematic of this topology 8.01 or 8.11 fJ. What remains of the input term is a difference between B_T and B_F, since B_F removes two pfet channels where B_T removes one, and a cell that drives pair B pays it as a dependence on its own data. The difference grows while pair A is 0,0, as in a cell whose A arrives after its B. B_F then forms the channel of nor_nb, whose source is VGND, while B_T's nand_nb and nor_pass have both ends high and stay off.

Devices
~~~~~~~

==========  =====  =====  ================  ===============================
device      type   W      drain, gate,      role
                          source
==========  =====  =====  ================  ===============================
nand_nb     nfet   0.78   nt, B_T, sn       NAND2 series, top
nand_na     nfet   0.90   sn, A_T, VGND     NAND2 series, bottom
nand_pb     pfet   0.42   nt, B_T, VPWR     NAND2 pull-up
nand_pa     pfet   0.42   nt, A_T, VPWR     NAND2 pull-up
nor_na      nfet   0.70   nf, A_F, VGND     NOR2 pull-down
nor_nb      nfet   0.70   nf, B_F, VGND     NOR2 pull-down
nor_pa      pfet   0.715  sp, A_F, VPWR     NOR2 series, top
nor_pb      pfet   0.81   nf, B_F, sp       NOR2 series, bottom
nand_pass   pfet   0.70   nt, B_F, sn       recharges sn in precharge
nor_pass    nfet   0.80   nf, B_T, sp       B_T's charge independent of A
nor_reset   nfet   0.42   sp, A_F, VGND     empties sp when A is 0
inv_nt      nfet   0.72   X_T, nt, VGND     true output
inv_pt      pfet   0.755  X_T, nt, VPWR     true output
inv_pt2     pfet   0.755  X_T, nt, VPWR     true output, second finger
inv_nf      nfet   0.72   X_F, nf, VGND     false output
inv_pf      pfet   0.755  X_F, nf, VPWR     false output
inv_pf2     pfet   0.755  X_F, nf, VPWR     false output, second finger
dummy_nx    nfet   0.72   X_T, VGND, X_F    between the output drains
dummy_pa    pfet   0.86   VPWR, A_T, VPWR   A_T's gate against A_F's
load_nf     nfet   0.50   nf, VGND, VGND    diffusion on nf against nt
==========  =====  =====  ================  ===============================

L is 0.15 throughout. The widths of nand_nb, nor_pa, nor_pb, nand_pass and dummy_pa were set on the extracted cell, whose diffusion and wiring differ from the schematic's estimates, so the schematic alone reads NED 6.6% and 7.4% at tt and ss and its pins up to 10% apart. The output nfets are 0.72 um, against the kit's 0.74, since the VGND tie of dummy_nx below the n strip keeps the n diffusion above y 0.595. Each output pfet is two fingers of 0.755 um, 1.51 um in all against the kit's 1.12.

The two output pfet fingers of a rail stand on either side of its drain, so that extraction makes that output the drain of one finger and the source of the other, alike on both rails. The kit's models give a device's drain and source sides unequal capacitance at zero bias, and the extracted netlist names the right-hand side of each device its drain. The previous output stage mirrored the two rails about one shared p diffusion with a tied pfet dummy between the drains, and its X pair read 5.5% apart at ss.

An off nfet with both sides on sn was dropped from the design. Magic gives such a device the whole diffusion of its node on each side, so the extracted sn came out about 5 fJ a cycle heavier than its layout, and NED read 11.4% with it.

Layout
~~~~~~

The cell is 22 sites wide, 10.56 by 3.33 um. Pair B stands at the left edge with its poly contacts above the p strip, then the NAND stack with nand_pass and dummy_pa, pair A in the band between the strips with the NOR devices to its right, and the output stage at the right end. Each rail's p drain lies two tracks from its pin and reaches it by li1 in the band. The n devices lie in several strips, each step of width at a shared contact. nt reaches its inverter over met1 on the track at 0.925, and nf over met1 on the tracks at 0.555 and 2.035, with its gate contact on the outer track. B_T reaches nor_pass over met1 on the track at 2.035 and B_F reaches nor_nb and nor_pb on the track at 2.775. A_F reaches nor_reset and nor_pa by a poly loop above the p strip, and a poly staple above dummy_pa gives A_T as much wire. load_nf's gate is tied to VGND below the strip.

The routing trial, ``make route`` (``benches/route/report.txt``), places sixteen cells with the platform's taps and power grid and routes them with no violation and every pin reached. It runs 196 um of met1 over the cells, against 192 um for the first cell.

Sign-off
~~~~~~~~

``signoff run signoff/wddl.toml`` passes drc, abutment, lvs, pex, lef, original, rebuilt and logic on the cell. Abutment places it beside itself and beside sky130_fd_sc_hs__nand2_1, dfxtp_1 and fill_1. The logic check drives the extracted netlist at tt and ss through every legal input vector, pairs at 0,0 included, and compares the outputs with the functional model ``verilog/wddl_and2_1.v``. The bench ``wddl_and2_1_balance`` runs ``jaspr bench balance`` on the extracted netlist at tt and ss, and the locked rows judge its figures. The NED and NSD rows pass. The skew rows fail and stand in ``signoff/pending`` with the checks that need a Liberty or a block.

Balance and drive
~~~~~~~~~~~~~~~~~

The figures come from ``make compare`` (``benches/compare.txt``) on the extracted cell. Delays are the slowest rising delay of each output at the bench's load of one wddl_and2_1 input pin and at 10 fF.

=======  =====  =====  ==========  =============  =============  ============
corner   NED    NSD    energy      rise X_T       rise X_F       skew rise,
                       (fJ)        pin, 10 fF     pin, 10 fF     fall
                                   (ps)           (ps)
=======  =====  =====  ==========  =============  =============  ============
tt       3.01%  1.23%  77.0        97.3, 123.6    78.7, 105.4    21%, 70%
ss       3.03%  1.20%  61.6        148.3, 184.7   117.9, 154.3   23%, 67%
=======  =====  =====  ==========  =============  =============  ============

NED and NSD meet the specification's 5% and 1.5% at both corners and miss the targets of 1% and 0.3%. The worse figure is the one without the input term. The cycles with A and B at 0 draw about 1.5 fJ less from the cell's supplies than the others.

The rising delays are 0.99 to 1.12 times those of sky130_fd_sc_hs__and2_1 and or2_1 on the same bench, within the 1.2 that the design allows at both loads and corners. The first cell read 1.34 and 1.26 at tt and the bench load. A layout with one 0.85 um pfet a rail, 20 sites wide, read 1.22 to 1.27, because the extracted met1 of nt, nf and pair B slows the first stage and the tied dummies of that stage held its pfets to 0.85 um. Wider first-stage nfets (nand_nb 0.90, NOR nfets 0.80) gained only 1 to 5 ps there and raised NSD to 1.49% at tt.

The skew rows are not met. The true rail evaluates through two nfets in series and the false rail through one, and the true rail precharges through one of two parallel pfets while the false rail precharges through two in series, with sp to recharge from 0 where A was 0. The kit's own pair reads 22% and 83% on the same bench.

The delays of each arrival pattern at tt and the bench load come from the same run as the table above (``results.json`` of its run folder).

=========  ========  ========  ========  ========
pattern    rise X_T  rise X_F  fall X_T  fall X_F
           (ps)      (ps)      (ps)      (ps)
=========  ========  ========  ========  ========
together   97.3      78.6      106.2     221.3
A last     91.2      78.0      163.5     207.1
B last     68.0      77.6      192.8     178.1
=========  ========  ========  ========  ========

X_F hardly moves with the pattern, since each false input acts through one device of its own. X_T's rise spans a ratio of 1.43 and its fall 1.82, because the series stack's delay depends on which input arrives last. With B last, nt is already part discharged when B_T rises, since nand_pass is on while B_F is low and A_T has pulled sn down. For the skew to stay within 10% in every pattern, X_T's three delays would have to lie within a ratio of 1.22 (1.105 squared) of each other, so no sizing of these stacks meets the rows. The fourth attempt under Attempts removes the dependence on which input arrives last, but not the slower rise when both arrive together.

While B arrives late with A at 1, nand_pb, nand_pass and nand_na also form a path from VPWR to VGND, and nt rests at 1.31 V at tt until B_T rises, in a copy of the bench's tt deck with measures of nt added. The bench's energy cycles move all inputs together and do not see this current. The same path conducts in precharge while A falls after B. In both cases the cycle energy depends on A and grows with the time between the two pairs, so the NED and NSD rows hold only for pairs that arrive together.

Attempts
~~~~~~~~

The topologies tried are listed below with their schematics' figures at tt and pin load, NED and NSD as the rows judge them, the worse of the figures with and without the input term. The first four rows come from a study deck that applied the bench's rules before the bench existed, and whose figures for this topology agreed with the bench's within 0.1 points. The next five come from runs of ``jaspr bench balance --netlist`` on netlists written for the study. Neither set of netlists is kept. The last row is the first schematic of the present topology, before its widths were set on the extracted cell.

======================================  ==============  ============
topology                                NED, NSD        skew rise,
                                                        fall
======================================  ==============  ============
first cell, junctions estimated         19.6%, 8.1%     not run
resets on sn and sp as in the plan      4.7%, 1.9%      not run
resets, 0.42 um loads on nf and sn      4.3%, 1.8%      not run
resets with nand_pass and nor_pass      4.6%, 1.7%      not run
reset pfet on sn in place of nand_pass  6.2%, 2.3%      22%, 82%
always-on header pfet over the NAND     12.0%, 5.0%     34%, 15%
pull-up, pfets of 1.12 um
header design after a 22-step search    20.4%, 8.6%     15%, 15%
on its widths
same, with loads and pin dummies for    3.7%, 1.4%      37%, 47%
balance
NAND pull-up in series, reset pfet on   7.4%, 2.8%      25%, 57%
sn
present topology, first widths          2.87%, 1.16%    20%, 72%
stacks in both orders, pull-up chains   3.04%, 1.24%    13%, 13%
that wait for both inputs, keepers
======================================  ==============  ============

The header design came within 15% on both edges, but its cycle energies spread over 20% of the largest. Restoring the balance with node loads pushed X_T's rise past its drive limit and the skews back up. The reset pfet on sn, the header and the series NAND pull-up are the first three recorded attempts on the skew rows. The fourth is described below. The rows stay in ``signoff/pending`` with the figures above.

The fourth attempt is the study ``wddl_and2_1_keeper`` in ``cells/schematic/wddl.py``, drawn in 28 sites from ``benches/study/keeper/wddl_and2_1.stick``. The true rail evaluates through two stacks in opposite orders, so that A and B arriving last give the same delay. Each rail pulls up through two series chains in opposite orders, so that nt, like nf, rises only once both of its inputs have fallen and the two rails precharge alike. A keeper gated by each output holds nt while one of A_T and B_T is high, since neither its stacks nor its chains conduct then. nf has a keeper of the same size, so that both rising edges fight the same device and cost the same energy. Pfets gated by the bottom input recharge s1 and s2 from nt. A set from VPWR raised nt early in precharge through the other stack's top device and delayed X_T's fall to 326 ps on the schematic. Resets gated by the input of the pfet between each false chain node and VPWR empty v1 and v2, so that in every evaluate s1 or v1 and s2 or v2 fall once.

The layout passed drc, abutment, lvs, lef and original in a working copy with the study's stick file and netlist in place of the cell's, and every pair lay within 2% at tt and ss. The figures below come from ``jaspr bench balance wddl_and2_1 --netlist`` on that copy's extracted netlist, and the kit's from ``--pair`` on the same netlist, whose load pin is heavier than the present cell's. The schematic reads NED 3.04% and 2.96%, NSD 1.24% and 1.19%, and skews of 13% and 13% at tt, 14% and 12% at ss.

=======  =====  =====  ======  =============  =============  ==========  ============
corner   NED    NSD    energy  rise X_T       rise X_F       kit rise    skew rise,
                       (fJ)    pin, 10 fF     pin, 10 fF     pin (ps)    fall
                               (ps)           (ps)
=======  =====  =====  ======  =============  =============  ==========  ============
tt       4.42%  1.95%  112.2   109.0, 130.5   100.0, 119.5   93.1, 80.5  9.5%, 6.7%
ss       4.00%  1.83%  89.7    165.4, 195.1   148.9, 175.9   141.4,      11.3%, 7.3%
                                                             118.0
=======  =====  =====  ======  =============  =============  ==========  ============

Both skews come within 10% at tt, and the rising skew misses by 1.3 points at ss. X_T still rises 1.14 to 1.16 times more slowly at tt, and 1.13 to 1.15 times at ss, when A and B arrive together than when either arrives last, since both series devices then turn on along the inputs' edges. The kit's and2_1 shows the same on this load, 93.1 ps together against 82.6 and 84.9 ps at tt. So X_F must lie between X_T's two delays, which puts it at 1.24 and 1.26 times or2_1's delay at the pin load, past the 1.2 that the design allows. NSD misses 1.5% too. The true pins take more charge when both are 1, because both stacks' inner nodes fall along their gates' edges. A_T took 9.32 fC with B at 0 and 10.38 fC with B at 1, and B_T 9.25 and 10.76 fC. An nfet gated by A_T between nf and v2 and one gated by B_T between nf and v1, which fall together exactly when the other true input is 0, brought A_T to 11.21 and 11.24 fC and B_T to 11.62 and 11.82 fC when added to the extracted netlist at 0.6 and 0.75 um, with the A_F and B_F dummies widened to match. They loaded nf, and X_F's rise slowed to 108.6 ps while the supply energy of the cycles with A and B at 1 came out 6 to 9 fJ below the others. The cell also draws 46% more energy than the present one, in 6 more sites. The study therefore stays a study.

Four attempts at the present cell's layout before the one drawn found no floorplan in the time they had, and their findings shaped it. Each input drives three gates, one of them in the other rail for B_T and B_F, so that one column joined across the band cannot serve an input. A poly contact on a pin's track needs both neighbouring gate columns to carry its own net or no poly near it, since a gate line of another net comes 0.03 um from the pad against a spacing of 0.21. The p devices form no single chain and need a diffusion break. A compact floorplan with shorter nt and nf routes is the way to the drive limit.

Pin capacitance
~~~~~~~~~~~~~~~

``benches/study/pin_capacitance.py`` measures each pin's capacitance on the extracted cell by AC analysis at 1 MHz, with every other pin, supply and well at 0 V. ``make -C benches/study pins`` runs it on every cell of the library at tt and ss, and ``tests/test_schematic.py`` holds every pair within 2%.

====  ========  ==========  ==========  ==========
pair  corner    true (aF)   false (aF)  difference
====  ========  ==========  ==========  ==========
A     tt        2340        2345        0.2%
B     tt        3303        3284        0.6%
X     tt        2169        2144        1.2%
A     ss        2309        2330        0.9%
B     ss        3273        3257        0.5%
X     ss        2409        2414        0.2%
====  ========  ==========  ==========  ==========

Every pair is within the 2% rule at both corners. The output stage with both rails mirrored about a tied pfet dummy read the X pair 0.1% apart at tt and 5.5% at ss, and 0.6% with the ss models at 25 C. ``benches/study/drain_source.spice`` shows why. At ss and 100 C, with every node at 0 V, a 0.72 um nfet reads 611 aF on its drain and 568 aF on its source, and a 0.755 um pfet 368 aF and 513 aF. In the mirrored stage X_T was the drain of more output pfet width than X_F, because extraction names the right-hand side of each device its drain. With each p drain between its own two fingers, both outputs are the drain of one finger and the source of the other. The X pins now carry 730 aF less at tt than before, since each rail has one p drain in place of two.

wddl_pre_1
----------

Function
~~~~~~~~

wddl_pre_1 takes a statically complementary pair from a block's ports and inserts the precharge wave. PRE is single-ended and its high level is the precharge. A changes only while PRE is high.

======  ====================
output  function
======  ====================
X_T     A_T & !PRE
X_F     A_F & !PRE
======  ====================

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - shape
     - position (um)
   * - A_T
     - input
     - li1 bar on track 7
     - x 3.60, y 1.210 to 1.750
   * - A_F
     - input
     - li1 bar on track 8
     - x 4.08, y 1.210 to 1.750
   * - PRE
     - input, single-ended
     - li1 bar on track 11
     - x 5.52, y 1.210 to 1.750
   * - X_T
     - output
     - li1 bar on track 15
     - x 7.44, y 0.620 to 1.750
   * - X_F
     - output
     - li1 bar on track 16
     - x 7.92, y 0.620 to 1.750

VGND, VNB, VPB and VPWR are as in wddl_and2_1.

Topology
~~~~~~~~

An inverter turns PRE into enable, shared by both rails. Each rail is a NAND2 of its A rail and enable followed by the output stage of wddl_and2_1. The A nfet stands at the bottom of each stack and the enable nfet at the top, so the series node of a rail whose A is 1 is already low when enable rises. A reset nfet gated by PRE empties each series node in every precharge, so the rail whose A is 0 charges its series node in every evaluate, whatever A was before. Each evaluate therefore holds the same events, one output rising and both series nodes swinging, and a change of A while PRE is high moves no internal node, since both stacks' nodes then sit at VPWR or at 0 on both sides of the A devices.

The input inverters of the stand-in in ``benches/study/pre_stand_in.spice`` switched only when A changed, so that it drew 6.0 fJ on repeats and 11.8 fJ on changes. wddl_pre_1 needs no inverter on A, because the NAND2 of A and enable is the inversion.

Devices
~~~~~~~

================  =====  =====  ===================  ===============================
device            type   W      drain, gate, source  role
================  =====  =====  ===================  ===============================
pre_n             nfet   0.74   enable, PRE, VGND    precharge inverter
pre_p, pre_p2     pfet   1.12   enable, PRE, VPWR    precharge inverter, two fingers
nand_t_enable     nfet   0.90   nt, enable, st       true NAND2, top
nand_t_a          nfet   0.90   st, A_T, VGND        true NAND2, bottom
nand_t_pa         pfet   0.42   nt, A_T, VPWR        true NAND2 pull-up
nand_t_penable    pfet   0.42   nt, enable, VPWR     true NAND2 pull-up
reset_t           nfet   0.42   st, PRE, VGND        empties st in precharge
nand_f_enable     nfet   0.90   nf, enable, sf       false NAND2, top
nand_f_a          nfet   0.90   sf, A_F, VGND        false NAND2, bottom
nand_f_pa         pfet   0.42   nf, A_F, VPWR        false NAND2 pull-up
nand_f_penable    pfet   0.42   nf, enable, VPWR     false NAND2 pull-up
reset_f           nfet   0.42   sf, PRE, VGND        empties sf in precharge
inv_nt, inv_nf    nfet   0.72   X_T, X_F             output stage of wddl_and2_1
inv_pt, inv_pt2,  pfet   0.755  X_T, X_F             output stage of wddl_and2_1
inv_pf, inv_pf2
dummy_nx          nfet   0.72   X_T, VGND, X_F       between the output drains
================  =====  =====  ===================  ===============================

Layout
~~~~~~

The cell is 20 sites wide, 9.60 by 3.33 um. pre_n and reset_t share a VGND node at the left edge. The two NAND2 stacks are mirrored about column 15 with pair A in the band between them. The two pre_p fingers stand on a tall p strip joined to the stacks' p strip at the VPWR node of column 10, and their shared drain at column 8 is three columns from the enable gate of the true stack. A poly contact below that drain feeds the true stack's enable gate, and a poly lane above the stacks' p strip carries enable on to the false stack. reset_f shares the output stage's n diffusion through an ungated piece at column 26. The output stage of wddl_and2_1 follows the stacks, with its X_T and X_F bars on tracks 15 and 16. nt reaches its inverter over met1 on the track at 0.925, and nf over met1 on the track at 2.035. PRE comes from its pin on track 11 and reaches pre_n, reset_t and the pre_p gates by a poly lane above the p strips.

Balance and drive
~~~~~~~~~~~~~~~~~

The figures come from ``jaspr bench balance wddl_pre_1`` on the extracted cell at tt and ss, run alone. Delays are the slowest of each output at the bench's load of one wddl_and2_1 input pin.

=======  =====  =====  ==========  ==========  =============  =============  ============
corner   NED    NSD    energy      A change    rise X_T,      fall X_T,      skew rise,
                       (fJ)        (fJ)        X_F (ps)       X_F (ps)       fall
=======  =====  =====  ==========  ==========  =============  =============  ============
tt       0.60%  0.29%  85.9        7.23        99.0, 97.9     188.2, 189.8   1.2%, 0.8%
ss       0.69%  0.33%  68.0        5.55        147.8, 146.3   288.4, 290.4   1.0%, 0.7%
=======  =====  =====  ==========  ==========  =============  =============  ============

The balance and skew rows pass at both corners. At the bench load the rising delays are 1.13 and 1.10 times sky130_fd_sc_hs__and2_1's 87.5 ps and 133.9 ps at tt and ss, inside the 1.2 that the design allows. At 10 fF they are 124.7 and 125.1 ps at tt and 183.0 and 183.7 ps at ss, 1.02 times and2_1's 122.1 ps and 179.7 ps, from ``make compare`` (``benches/compare.txt``). The schematic reads 80.5 ps at tt.

The rising delay is set by enable, which pre_p pulls up against four gates, the inverter's drains and the wiring. In a copy of the extracted 22-site netlist, doubling pre_p brought X_T's rise from 119.4 to 99.6 ps at tt, while enable nfets of 1.2 um moved it by less than 1 ps. The second finger raises PRE's pin capacitance by about a quarter and adds 5 fJ of input charge to each cycle. With one finger, the first layout in 22 sites read 119.4 and 117.8 ps at tt, and a 20-site layout with the output stage beside the stacks 118.8 and 116.6 ps with NED 1.67%. The layouts tried with both fingers read as follows at tt, each from ``jaspr bench balance wddl_pre_1`` on its extracted netlist. Only the last layout is kept.

.. list-table::
   :header-rows: 1
   :widths: 64 20 16

   * - layout
     - rise X_T, X_F (ps)
     - NED
   * - one pre_p finger at each end of the stacks' p strip, enable fed at both ends
     - 103.4, 101.8
     - 1.03%
   * - both fingers on one drain beside the true stack
     - 99.6, 97.2
     - 1.89%
   * - the same with a matching enable contact beside nf
     - 101.1, 99.6
     - 0.95%
   * - nt and nf fed across the enable gates, PRE on track 11, no matching contact
     - 99.0, 97.2
     - 1.22%
   * - the same with nf's met1 run on to column 14
     - 99.0, 97.9
     - 0.60%

With one drain beside the true stack, enable's feed couples to nt about 0.04 fF more than to nf. In a copy of the netlist, setting that coupling equal to nf's brought NED from 1.89% to 0.94%. The longer nf met1 restores the balance without loading enable, and it brings X_F's rise closer to X_T's.

Pin capacitance
~~~~~~~~~~~~~~~

``benches/study/pin_capacitance.py`` on the extracted cell, with every other pin, supply and well at 0 V. PRE reads 4809 aF at tt and 4740 aF at ss.

====  ========  ==========  ==========  ==========
pair  corner    true (aF)   false (aF)  difference
====  ========  ==========  ==========  ==========
A     tt        1395        1399        0.3%
X     tt        2165        2138        1.3%
A     ss        1371        1374        0.3%
X     ss        2403        2406        0.1%
====  ========  ==========  ==========  ==========

Beside the kit's cells
----------------------

The bench runs the kit's sky130_fd_sc_hs__and2_1 with or2_1 as a WDDL pair, with or2_1's inputs in order and swapped, and and2_1 alone through every change of its inputs. The figures come from ``make compare`` (``benches/compare.txt``), the kit's cells extracted from the platform's GDS by the bench. Delays are the slowest rising delay of each output, true and false, at the bench's load of one wddl_and2_1 input pin and at 10 fF. The load pin is the present cell's, so the kit's figures at the pin load differ from those taken with the first cell. Areas are the cell boxes of the LEF files.

==============================  ======  ======  ======  =========  ==============  ==============  ===========
cell                            corner  NED     NSD     energy     rise at pin     rise at 10 fF   area (um2)
                                                        (fJ)       (ps)            (ps)
==============================  ======  ======  ======  =========  ==============  ==============  ===========
wddl_and2_1                     tt      3.0%    1.2%    77.0       97.3 / 78.7     123.6 / 105.4   35.165
wddl_and2_1                     ss      3.0%    1.2%    61.6       148.3 / 117.9   184.7 / 154.3   35.165
and2_1 with or2_1               tt      8.7%    2.6%    50.3       87.5 / 70.8     122.1 / 106.8   15.984
and2_1 with or2_1               ss      9.1%    2.5%    40.1       133.9 / 105.7   179.7 / 152.6   15.984
and2_1 with or2_1, swapped      tt      12.9%   4.6%    50.3       87.5 / 70.8     122.1 / 106.8   15.984
and2_1 with or2_1, swapped      ss      13.7%   4.9%    40.1       133.9 / 105.7   179.7 / 152.6   15.984
and2_1 single-ended             tt      119%    124%    10.6       84.1            118.8           7.992
and2_1 single-ended             ss      118%    123%    8.5        128.4           174.2           7.992
==============================  ======  ======  ======  =========  ==============  ==============  ===========

The kit's pair reads NED 8.7% and, with or2_1's inputs swapped, 12.9%, since the stack order decides which series node swings. In single-ended operation and2_1 draws almost nothing when its inputs repeat and gives some charge back in a few cycles, so its NED lies above 100%. wddl_and2_1 draws 77 fJ a cycle against the pair's 50 fJ, and takes 2.2 times the pair's area.

Area
----

==========================================  =====  ==========
cell                                        sites  area (um2)
==========================================  =====  ==========
wddl_and2_1                                 22     35.165
sky130_fd_sc_hs__and2_1 plus or2_1          10     15.984
wddl_pre_1                                  20     31.968
two sky130_fd_sc_hs__and2b_1                14     22.378
==========================================  =====  ==========

The area of each cell is its figure ``CELL.area_um2`` of ``signoff run signoff/wddl.toml``. The kit's figure is the sum of the two cells' SIZE in the platform's merged LEF. The stretch row ``wddl_and2_1_area_target`` is missed by 12 sites, and ``wddl_pre_1_area_target``, which compares with two of the kit's and2b_1, by 6 sites. Both stand in ``signoff/pending``. ``signoff run`` judges that row on the bounding box of the GDS, which takes in the nwell overhang and the rails below and above the cell box, so it reads higher than the kit's cell boxes that the row compares with.
