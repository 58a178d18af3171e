Cells
=====

Every cell of the library is a wave dynamic differential logic (WDDL) gate built from two static CMOS gates. The true rail computes the function and the false rail its dual on the complemented inputs. In the precharge phase every input pair is 0,0 and so is every output pair. In the evaluate phase exactly one rail of each pair rises. A pair named A has the pins A_T and A_F, and legal inputs are those with no pair at 1,1.

The cells are drawn on the row template of sky130_fd_sc_hs described in the Row template and rules document, from stick files in ``cells/stick`` and hdl21 schematics in ``cells/schematic``.

wddl_and2_1
-----------

Function
~~~~~~~~

The true rail is a NAND2 followed by an inverter and the false rail a NOR2 followed by an inverter.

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
     - li1 bar on track 3
     - x 1.68, y 1.210 to 1.750
   * - A_F
     - input
     - li1 bar on track 4
     - x 2.16, y 1.210 to 1.750
   * - B_T
     - input
     - li1 bar on track 4
     - x 2.16, y 2.320 to 3.075
   * - B_F
     - input
     - li1 bar on track 5
     - x 2.64, y 2.320 to 3.075
   * - X_T
     - output
     - li1 bar on track 8
     - x 4.08, y 0.665 to 2.285
   * - X_F
     - output
     - li1 bar on track 9
     - x 4.56, y 0.665 to 2.285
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

The A pins reach met1 tracks 1.295 and 1.665, the B pins 2.405 and 2.775, and the X pins 0.925 to 1.665. The met1 track at 2.035 crosses the X pins too, but the route of nf takes it.

Devices
~~~~~~~

All nfets are 0.47 um wide and all pfets 0.56 um, with L 0.15, so each true input and its false input drive the same gate area and the two output inverters are equal.

=============  =====  ====================  =======================
device         type   drain, gate, source   role
=============  =====  ====================  =======================
nand_nb        nfet   nt, B_T, sn           NAND2 series, top
nand_na        nfet   sn, A_T, VGND         NAND2 series, bottom
nand_pb        pfet   nt, B_T, VPWR         NAND2 pull-up
nand_pa        pfet   nt, A_T, VPWR         NAND2 pull-up
nor_na         nfet   nf, A_F, VGND         NOR2 pull-down
nor_nb         nfet   nf, B_F, VGND         NOR2 pull-down
nor_pa         pfet   sp, A_F, VPWR         NOR2 series, top
nor_pb         pfet   nf, B_F, sp           NOR2 series, bottom
inv_nt         nfet   X_T, nt, VGND         true output
inv_pt         pfet   X_T, nt, VPWR         true output
inv_nf         nfet   X_F, nf, VGND         false output
inv_pf         pfet   X_F, nf, VPWR         false output
dummy_nx       nfet   X_T, VGND, X_F        between the output drains
dummy_px       pfet   X_T, VPWR, X_F        between the output drains
dummy_pnf      pfet   nf, VPWR, VPWR        between nf and a supply contact
=============  =====  ====================  =======================

Layout
~~~~~~

The cell is 12 sites wide. The n and p strips each hold one diffusion row. NAND2 and NOR2 are interleaved so that A_T and A_F share a VGND node in the n strip and a VPWR node in the p strip, and so that B_T and A_T share the series node sn while A_F and B_F share sp. Pair A takes its poly contacts in the band between the strips. Pair B takes them above the p strip, where its poly runs over the endcaps of pair A's gates.

The output drains lie on adjacent tracks and share one diffusion with a dummy gate between them in each strip, tied to VGND below the n strip and to VPWR above the p strip. The two inverter inputs reach their gates over met1, nt on the track at y 0.925 and nf on the track at y 2.035, because the output bars stand between the NOR2 and the false inverter.

Pair B's true poly runs 1.2 um from its gate to its contact, its false poly 0.24 um. B_F carries a further 0.72 um of poly over the p strip, at y 3.14, so that both pins see the same wiring.

Sign-off
~~~~~~~~

``signoff run signoff/wddl.toml`` passes drc, abutment, lvs, pex, lef, original, rebuilt and logic on the cell. Abutment places it beside itself and beside sky130_fd_sc_hs__nand2_1, dfxtp_1 and fill_1. The logic check drives the extracted netlist at tt and ss through every legal input vector, pairs at 0,0 included, and compares the outputs with the functional model ``verilog/wddl_and2_1.v``. The bench ``wddl_and2_1_balance`` runs ``jaspr bench balance`` on the extracted netlist at tt and ss, and the locked rows judge its figures. They fail, as the next section shows, and stand in ``signoff/pending`` with the checks that need a Liberty or a block.

Balance and drive
~~~~~~~~~~~~~~~~~

The table gives the bench's figures for the cell as drawn, from ``make compare`` (``benches/compare.txt``). Delays are the slowest rising delay of each output at the bench's load of one input pin.

=======  =====  =====  ==========  ============  ===========  ============
corner   NED    NSD    energy      rise X_T      rise X_F     skew rise,
                       (fJ)        (ps)          (ps)         fall
=======  =====  =====  ==========  ============  ===========  ============
tt       13.2%  4.8%   35.8        104.2         79.8         28%, 86%
ss       13.8%  5.1%   28.6        166.6         122.6        32%, 87%
=======  =====  =====  ==========  ============  ===========  ============

The NAND stack's series node sn floats in precharge and keeps the charge of the last evaluate, so a cycle's energy depends on the cycle before it. The cell is also 1.34 times slower than sky130_fd_sc_hs__and2_1 on X_T and 1.26 times slower than or2_1 on X_F at tt and the bench load, against the 1.2 that the design allows. The redesign below removes the memory and restores the drive on its schematic.

``benches/study/pin_capacitance.spice`` and ``pin_capacitance_ss.spice`` measure each pin's capacitance on the extracted cell by AC analysis, with every other pin, supply and well at 0 V.

====  ========  ==========  ==========  ==========
pair  corner    true (aF)   false (aF)  difference
====  ========  ==========  ==========  ==========
A     tt        1126        1129        0.2%
B     tt        1405        1409        0.3%
X     tt        1499        1528        1.9%
A     ss        1125        1123        0.2%
B     ss        1407        1406        0.1%
X     ss        1595        1710        6.7%
====  ========  ==========  ==========  ==========

The X pair misses the 2% rule at ss. The same difference appears on the balanced schematic below, and it follows the dummies between the output drains. Exchanging drain and source of dummy_nx and dummy_px on the balanced schematic moves the extra 200 aF from X_F to X_T at ss, where the pair reads 0.6% apart at tt in the first orientation. The output pair of the next layout therefore needs dummies whose drain and source sides are alike in the extracted netlist. Without its stub, B_F read 1253 aF at tt, 10.8% below B_T.

Balanced redesign
-----------------

The redesign of wddl_and2_1 is complete on its schematic and not yet drawn. Its hdl21 module is ``wddl_and2_1_balanced`` in ``cells/schematic/wddl.py``, and ``make study`` writes its netlist under the cell's name to ``benches/study/wddl_and2_1_balanced.spice``, which the bench runs with ``--netlist``. The drawn cell stays as described above until a layout of the redesign passes the drawn checks.

Topology
~~~~~~~~

The NAND2 and NOR2 stacks stay, and every series node now swings fully in exactly one kind of cycle. nor_reset empties the NOR stack's series node sp whenever A is 0, and nand_pass recharges the NAND stack's series node sn from nt in every precharge. So sn swings when A is 1 and sp when A is 0, and no node keeps charge from one cycle to the next.

==========  ============================
A, B        nodes that fall in evaluate
==========  ============================
1, 1        nt, sn
1, 0        nf, sn
0, 1        nf, sp
0, 0        nf, sp
==========  ============================

The charge that B_T took depended on A, because nand_nb's source is sn, which is low when A is 1 and high when A is 0. nor_pass puts a second B_T gate between nf and sp, which are low exactly when A is 0, so that B_T takes the same charge whatever A is. With nor_pb it also forms a transmission gate between sp and nf. On the drawn cell's schematic B_T takes 2.85 to 4.56 fJ with the data, and on the first version of this design 8.01 or 8.11 fJ. What remains of the input term is a difference between pins rather than a dependence on the data, since B_F removes two pfet channels where B_T removes one.

==========  =====  =====  ================  ===============================
device      type   W      drain, gate,      role
                          source
==========  =====  =====  ================  ===============================
nand_nb     nfet   0.90   nt, B_T, sn       NAND2 series, top
nand_na     nfet   0.90   sn, A_T, VGND     NAND2 series, bottom
nand_pb     pfet   0.42   nt, B_T, VPWR     NAND2 pull-up
nand_pa     pfet   0.42   nt, A_T, VPWR     NAND2 pull-up
nor_na      nfet   0.70   nf, A_F, VGND     NOR2 pull-down
nor_nb      nfet   0.70   nf, B_F, VGND     NOR2 pull-down
nor_pa      pfet   0.84   sp, A_F, VPWR     NOR2 series, top
nor_pb      pfet   0.84   nf, B_F, sp       NOR2 series, bottom
nand_pass   pfet   0.77   nt, B_F, sn       recharges sn in precharge
nor_pass    nfet   0.80   nf, B_T, sp       B_T's charge independent of A
nor_reset   nfet   0.42   sp, A_F, VGND     empties sp when A is 0
inv_nt      nfet   0.72   X_T, nt, VGND     true output
inv_pt      pfet   0.85   X_T, nt, VPWR     true output
inv_nf      nfet   0.72   X_F, nf, VGND     false output
inv_pf      pfet   0.85   X_F, nf, VPWR     false output
dummy_nx    nfet   0.72   X_T, VGND, X_F    between the output drains
dummy_px    pfet   0.85   X_T, VPWR, X_F    between the output drains
dummy_pa    pfet   0.75   VPWR, A_T, VPWR   A_T's gate area against A_F's
load_sn     nfet   0.53   sn, VGND, sn      diffusion on sn against sp
load_nf     nfet   0.50   nf, VGND, VGND    diffusion on nf against nt
==========  =====  =====  ================  ===============================

The output stage is 0.72 and 0.85 um, not the kit's 0.74 and 1.12. With the tied dummies between the output drains, the VGND tie below the n strip keeps the n diffusion above y 0.595, and the VPWR tie above the p strip keeps the p diffusion below about y 2.69. The first stage is wider to make up for it, with 0.90 um NAND nfets and 0.70 um NOR nfets.

Figures
~~~~~~~

All figures in this section are of the schematic, with junctions estimated by the netlist writer, and come from ``make compare`` (``benches/compare.txt``) unless a row says otherwise.

=======  ======  ======  =========  ===========  ===========  =============
corner   NED     NSD     energy     rise X_T     rise X_F     skew rise,
                         (fJ)       pin, 10 fF   pin, 10 fF   fall
=======  ======  ======  =========  ===========  ===========  =============
tt       2.87%   1.16%   60.4       91.2, 140.8  74.8, 125.9  20%, 72%
ss       3.35%   1.27%   49.2       138.2, 203.8 112.9, 180.1 20%, 68%
=======  ======  ======  =========  ===========  ===========  =============

NED and NSD are within the specification's 5% and 1.5% at both corners and miss the targets of 1% and 0.3%. The worse figure is the one without the input term. Every rising delay lies within 1.2 times the kit's on the same bench (table in Beside the kit's cells), the closest being X_F at 1.18 times or2_1 at both loads and both corners.

The skew rows are not met. The true rail evaluates through two nfets in series and the false rail through one, and the true rail precharges through one of two parallel pfets while the false rail precharges through two in series, with sp to recharge from 0 where A was 0. The delay of the series stack also depends on which input arrives last: X_T rises in 59 ps when B arrives last, because A_T has already emptied sn, and in 90 ps when both arrive together. The kit's own pair reads 21% and 85% on the same bench.

The topologies tried are listed below with their schematics' figures at tt and pin load, NED and NSD as the rows judge them, the worse of the figures with and without the input term. The first four rows come from a study deck that applied the bench's rules before the bench existed, and whose figures for the first version of this design agreed with the bench's within 0.1 points. The next five come from runs of ``jaspr bench balance --netlist`` on netlists written for the study. Neither set of netlists is kept.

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
this design                             2.87%, 1.16%    20%, 72%
======================================  ==============  ============

The header design came within 15% on both edges, but its cycle energies spread over 20% of the largest. Restoring the balance with node loads pushed X_T's rise past its drive limit and the skews back up. The reset pfet on sn, the header and the series NAND pull-up are the three recorded attempts on the skew rows, which stay in ``signoff/pending`` with the figures above.

Pin capacitance
~~~~~~~~~~~~~~~

``benches/study/schematic_pin_capacitance.spice`` and ``schematic_pin_capacitance_ss.spice`` measure the schematic's pins as the extracted cell's are measured above.

====  ========  ==========  ==========  ==========
pair  corner    true (aF)   false (aF)  difference
====  ========  ==========  ==========  ==========
A     tt        1542        1537        0.3%
B     tt        1690        1692        0.1%
X     tt        2582        2566        0.6%
A     ss        1514        1507        0.5%
B     ss        1657        1659        0.1%
X     ss        2923        3130        6.6%
====  ========  ==========  ==========  ==========

dummy_pa gives A_T a pfet gate to set against nor_reset's nfet gate on A_F. The X pair at ss is the dummies' orientation described under the drawn cell.

Layout
~~~~~~

Four attempts at a stick file found no floorplan in the time they had, and the findings bind the next one. Each input drives three gates, one of them in the other rail for B_T and B_F, so that a single column joined across the band cannot serve an input. A poly contact on a pin's track needs both neighbouring gate columns to carry its own net or no poly near it, since a gate line of another net comes 0.03 um from the pad against a spacing of 0.21. The p devices form no single chain and need one diffusion break, and the output dummies' ties fix the output stage at 0.72 and 0.85 um. One n strip holds all eleven n devices in one order, which helps, and a layout of 15 to 20 sites with met1 for nt, nf and the two pass gates appears to be what the rules allow.

Beside the kit's cells
----------------------

The bench runs the kit's sky130_fd_sc_hs__and2_1 with or2_1 as a WDDL pair, with or2_1's inputs in order and swapped, and and2_1 alone through every change of its inputs. The figures come from ``make compare`` (``benches/compare.txt``), the kit's cells extracted from the platform's GDS by the bench. Delays are the slowest rising delay of each output, true and false, at the bench's load of one wddl_and2_1 input pin and at 10 fF. Areas are the cell boxes of the LEF files.

==============================  ======  ======  ======  =========  ==============  ==============  ===========
cell                            corner  NED     NSD     energy     rise at pin     rise at 10 fF   area (um2)
                                                        (fJ)       (ps)            (ps)
==============================  ======  ======  ======  =========  ==============  ==============  ===========
wddl_and2_1 as drawn            tt      13.2%   4.8%    35.8       104.2 / 79.8    189.6 / 164.2   19.181
wddl_and2_1 as drawn            ss      13.8%   5.1%    28.6       166.6 / 122.6   284.7 / 238.2   19.181
balanced schematic              tt      2.9%    1.2%    60.4       91.2 / 74.8     140.8 / 125.9   not drawn
balanced schematic              ss      3.4%    1.3%    49.2       138.2 / 112.9   203.8 / 180.1   not drawn
and2_1 with or2_1               tt      10.4%   2.8%    44.3       77.5 / 63.4     122.1 / 106.8   15.984
and2_1 with or2_1               ss      10.8%   2.9%    35.4       120.7 / 96.0    179.7 / 152.6   15.984
and2_1 with or2_1, swapped      tt      15.2%   5.6%    44.3       77.5 / 63.4     122.1 / 106.8   15.984
and2_1 with or2_1, swapped      ss      16.1%   5.9%    35.4       120.7 / 96.0    179.7 / 152.6   15.984
and2_1 single-ended             tt      119%    126%    9.5        74.2            118.8           7.992
and2_1 single-ended             ss      119%    125%    7.5        115.1           174.2           7.992
==============================  ======  ======  ======  =========  ==============  ==============  ===========

The kit's pair is no more balanced than the first wddl_and2_1, and swapping or2_1's inputs moves its NED from 10% to 15%, since the stack order decides which series node swings. In single-ended operation and2_1 draws almost nothing when its inputs repeat and gives some charge back in a few cycles, so its NED lies above 100%. The balanced schematic draws 60 fJ a cycle against the pair's 44 fJ.

Area
----

==========================================  =====  ==========
cell                                        sites  area (um2)
==========================================  =====  ==========
wddl_and2_1                                 12     19.181
sky130_fd_sc_hs__and2_1 plus or2_1          10     15.984
==========================================  =====  ==========

The area of wddl_and2_1 is the figure ``wddl_and2_1.area_um2`` of ``signoff run signoff/wddl.toml``. The kit's figure is the sum of the two cells' SIZE in the platform's merged LEF. The stretch row ``wddl_and2_1_area_target`` is missed by 2 sites and stands in ``signoff/pending``. ``signoff run`` judges that row on the bounding box of the GDS, 23.45 um2, which takes in the nwell overhang and the rails below and above the cell box, so it reads higher than the kit's cell boxes that the row compares with.
