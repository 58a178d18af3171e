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

``signoff run signoff/wddl.toml`` passes drc, abutment, lvs, pex, lef, original, rebuilt and logic on the cell. Abutment places it beside itself and beside sky130_fd_sc_hs__nand2_1, dfxtp_1 and fill_1. The logic check drives the extracted netlist at tt and ss through every legal input vector, pairs at 0,0 included, and compares the outputs with the functional model ``verilog/wddl_and2_1.v``. The checks that need a Liberty, a block or a bench stand in ``signoff/pending``.

Balance
~~~~~~~

``benches/study/pin_capacitance.spice`` measures each pin's capacitance on the extracted cell by AC analysis at tt, with every other pin, supply and well at 0 V.

====  ==========  ==========  ==========
pair  true (aF)   false (aF)  difference
====  ==========  ==========  ==========
A     1126        1129        0.2%
B     1405        1409        0.3%
X     1499        1528        1.9%
====  ==========  ==========  ==========

Without its stub, B_F read 1253 aF, 10.8% below B_T. The difference of the X pair lies in the devices, since the wiring capacitance of X_T and X_F, summed from the capacitors of ``build/extracted/wddl_and2_1.spice``, is 278 and 280 aF. Two things still load the internal nodes unequally. The node nf carries the drain of dummy_pnf, and the met1 route of nt is 0.96 um longer than that of nf.

The charge-balance bench of plan step 2 is not built. A study at tt on the extracted cell, ``benches/study/output_load.spice``, reads a cycle energy of 24.1 fJ with NED 13.2% and NSD 5.0% when each output drives one wddl_and2_1 input pin, against the specification's 5% and 1.5%. In the same deck's run with no load, a cycle with A at 0 and B at 1 draws 20.3 to 20.5 fJ after another assignment and 19.1 fJ after itself, against 17.0 to 18.0 fJ for the other assignments. Both series nodes move in that assignment. sn charges through B_T's nfet when it was low, and sp discharges through B_F's pfet and charges again in precharge. Both nodes sit next to pair A's devices, which the layout puts at the supply end of each stack so that A_T and A_F can share their supply nodes. A different stack order on one rail, or series nodes that reset in precharge, are the remedies to try in plan step 2. The cell is not balanced yet, and its rows stand in ``signoff/pending``.

Area
~~~~

==========================================  =====  ==========
cell                                        sites  area (um2)
==========================================  =====  ==========
wddl_and2_1                                 12     19.181
sky130_fd_sc_hs__and2_1 plus or2_1          10     15.984
==========================================  =====  ==========

The area of wddl_and2_1 is the figure ``wddl_and2_1.area_um2`` of ``signoff run signoff/wddl.toml``. The kit's figure is the sum of the two cells' SIZE in the platform's merged LEF. The stretch row ``wddl_and2_1_area_target`` is missed by 2 sites and stands in ``signoff/pending``. ``signoff run`` judges that row on the bounding box of the GDS, 23.45 um2, which takes in the nwell overhang and the rails below and above the cell box, so it reads higher than the kit's cell boxes that the row compares with.
