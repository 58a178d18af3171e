Row template and rules
======================

The WDDL library is drawn on the row template of sky130_fd_sc_hs, so that its
cells abut the kit's cells and route in the sky130hs platform of
OpenROAD-flow-scripts. This document states the template, the devices and the
drawn rules that the layout generator in ``layout/`` builds to and that
``jaspr check`` judges. ``spec/sky130hs.toml`` is the one machine-readable copy
of these values, and the key column of each table names its entry there. The
kit's GDS layer numbers are not part of the template and stand in
``layout/generate.py``. All lengths are in um.

Library and site
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - item
     - value
     - key
   * - platform and kit
     - sky130hs, sky130_fd_sc_hs
     - ``platform.name``, ``platform.kit``
   * - pairs
     - the library has true and false pairs, so the pair and balance checks
       apply
     - ``platform.pairs``
   * - site
     - ``unit``, 0.48 wide and 3.33 high
     - ``site``
   * - manufacturing grid
     - 0.005, in database units of 0.001
     - ``site.grid``, ``site.database_units``
   * - cell width
     - a whole number of sites, at most 28 (13.44)
     - ``site.max_sites``
   * - tap cell
     - sky130_fd_sc_hs__tapvpwrvgnd_1
     - ``platform.tap_cell``
   * - fill cells
     - sky130_fd_sc_hs__fill_1, fill_2, fill_4 and fill_8
     - ``platform.fill_cells``
   * - tap distance
     - at most 15 from any diffusion to a tap of the same well
     - ``taps.distance``

Cells carry no taps. The platform's tapcell script asks for a tap every 14
(``taps.platform_spacing``). On the site grid this puts the taps of the first
and last rows 13.92 apart, and the one-site tap cell leaves room for the widest
cell between two of them. Inner rows take a tap every 27.84 and share it with
their mirrored partner row through the merged nwell. The generator refuses a
wider cell. A cell that needs more sites, as wddl_dff_1 may, can stand only in
inner rows, kept there by the block's floorplan, and needs the limit raised for
it first.

A lone cell is clean in the kit's DRC only between taps, so ``signoff run``
places each cell between the platform's taps.

Every vertex of every shape lies on the manufacturing grid. The generator
works in integer database units and stops on a shape off the grid.

Tracks
------

.. list-table::
   :header-rows: 1
   :widths: 15 20 35 30

   * - layer
     - direction
     - tracks
     - key
   * - li1
     - vertical
     - x = 0.24 + 0.48 k
     - ``tracks.li1``
   * - met1
     - horizontal
     - y = 0.185 + 0.37 k
     - ``tracks.met1``

These are the values of the platform's ``make_tracks.tcl``, and
``tests/test_spec.py`` compares them and the site with the platform. Inside a
cell the seven met1 tracks from y = 0.555 to 2.775 (k = 1 to 7) are free of the
rails (``tracks.met1.free_low``, ``free_high``). The tracks at 0.185 and 3.145
lie under the rails.

Rails
-----

.. list-table::
   :header-rows: 1
   :widths: 12 38 25 25

   * - rail
     - met1, full cell width
     - li1, full cell width
     - key
   * - VGND
     - y from -0.245 to 0.245
     - centred on y = 0
     - ``rails.vgnd_met1``
   * - VPWR
     - y from 3.085 to 3.575
     - centred on y = 3.33
     - ``rails.vpwr_met1``

The li1 rails are of the li1 minimum width (``rails.li1_width``). An mcon
joins each li1 rail to its met1 rail on every li1 track of the cell
(``rails.mcon_offset``, ``rails.mcon_pitch``). A diffusion contact of VGND on
n diffusion, or of VPWR on p diffusion, reaches its rail by li1.

Wells and implants
------------------

Wells and implants are the same for every cell and are not part of a cell's
stick file.

.. list-table::
   :header-rows: 1
   :widths: 22 12 28 18 20

   * - layer
     - GDS
     - x
     - y
     - key
   * - nwell
     - 64/20
     - from -0.19 to width + 0.19
     - 1.66 to 3.52
     - ``wells.nwell_y``, ``wells.nwell_overhang``
   * - nsdm
     - 93/44
     - full width
     - -0.19 to 1.66
     - ``wells.nsdm_y``
   * - psdm
     - 94/20
     - full width
     - 1.66 to 3.52
     - ``wells.psdm_y``
   * - areaid.standardc
     - 81/4
     - the cell box
     - the cell box
     -
   * - prBoundary
     - 236/0
     - the cell box
     - the cell box
     -

VPB is labelled on nwell (64/5) and VNB on pwell (64/59). No lvtn is drawn,
since the cells use the standard-threshold devices below.

The nwell encloses p diffusion by 0.18 and keeps 0.34 from n diffusion
(``rules.nwell_pdiffusion_enclosure``, ``rules.nwell_ndiffusion_space``).
Together these keep n diffusion below y = 1.32 and p diffusion above y = 1.84.
The implants enclose diffusion by 0.125 (``rules.implant_enclosure``).

npc
---

The generator draws npc only around poly contacts, enclosing each by 0.10
(``rules.npc_enclosure``). Its minimum width and spacing are both 0.27
(``rules.npc_width``, ``rules.npc_space``), and it keeps 0.09 from a diffusion
contact (``rules.npc_licon_space``).

Within 0.27 of a side edge (``wells.npc_edge``) npc may stand only in the band
from y = 1.20 to 1.70 (``wells.npc_band``), and there it runs to the edge. The
kit's nand2_1, or2_1 and a32o_1 carry the same band, so npc spacing holds
beside any neighbour. Away from the side edges npc keeps at least 0.135 from
the top and bottom edges. Rows mirror about the rails, so the neighbour across
a rail holds its npc at the same distance, and the two are the npc spacing
apart.

Diffusion
---------

Diffusion keeps at least 0.135 from a side edge (``wells.diffusion_edge``), as
in the kit's cells. Diffusion spacing is 0.27 (``rules.diffusion_space``).
Diffusion is at least 0.15 wide (``rules.diffusion_width``), the kit's rule
diff/tap.1 as Magic's full rule set checks it.

Diffusion around a contact reaches 0.125 beyond the contact's track. Two rules
follow from this.

* The outermost li1 tracks of a cell carry no diffusion contact. Diffusion
  there would sit 0.115 from the edge and 0.23 from a mirrored neighbour's.
* Separate diffusions ending on adjacent tracks would be 0.23 apart. Drains on
  adjacent tracks therefore share one diffusion with a gate between them. Where
  that gate is a dummy it is tied off, an nfet gate to VGND and a pfet gate to
  VPWR, and it loads both drains alike. Between two pin bars on adjacent
  tracks there is no room for li1, so the dummy's tie contacts stand beyond
  the ends of the bars.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 12 38 15 35

   * - device
     - model
     - L
     - W
   * - nfet
     - sky130_fd_pr__nfet_01v8
     - 0.15
     - 0.42 or more
   * - pfet
     - sky130_fd_pr__pfet_01v8
     - 0.15
     - 0.42 or more

Keys are ``devices.nfet``, ``devices.pfet``, ``devices.length`` and
``devices.width_min``. The gate length is drawn as the poly width. W is the
height of the diffusion strip that the device sits in.

The kit allows an nfet of W 0.36 under areaid.standardc, but the library does
not use it. Magic extracts such a device as special_nfet_01v8, which hdl21 does
not offer, and nfet_01v8 has no model below W 0.42, so the cell could be
neither matched in LVS nor simulated from its schematic.

Drawn rules
-----------

The generator builds to these rules. Rules stated in the other sections are not
repeated here.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - rule
     - value
     - key
   * - poly spacing
     - 0.21
     - ``rules.poly_space``
   * - poly end cap past diffusion
     - 0.13
     - ``rules.poly_endcap``
   * - field poly to diffusion
     - 0.075
     - ``rules.poly_diffusion_space``
   * - diffusion past a gate
     - 0.25
     - ``rules.diffusion_extension``
   * - licon size and spacing
     - 0.17
     - ``rules.licon``, ``rules.licon_space``
   * - diffusion enclosure of licon, sides and ends
     - 0.04, 0.06
     - ``rules.licon_diffusion_enclosure``, ``rules.licon_diffusion_end``
   * - diffusion licon to gate
     - 0.055
     - ``rules.licon_gate_space``
   * - poly enclosure of licon, sides and ends
     - 0.05, 0.08
     - ``rules.licon_poly_enclosure``, ``rules.licon_poly_end``
   * - li1 width and spacing
     - 0.17
     - ``rules.li1_width``, ``rules.li1_space``
   * - li1 enclosure of licon at the ends
     - 0.08
     - ``rules.li1_licon_end``
   * - li1 minimum area
     - 0.0561
     - ``rules.li1_area``
   * - mcon size
     - 0.17
     - ``rules.mcon``
   * - mcon spacing
     - 0.19
     - ``rules.mcon_space``
   * - met1 width and spacing
     - 0.14
     - ``rules.met1_width``, ``rules.met1_space``
   * - met1 enclosure of mcon, sides and ends
     - 0.03, 0.06
     - ``rules.met1_mcon_enclosure``, ``rules.met1_mcon_end``
   * - met1 minimum area
     - 0.083
     - ``rules.met1_area``

Poly contacts
-------------

A poly contact keeps 0.19 from any diffusion and 0.235 from p diffusion
(``rules.poly_licon_diffusion_space``, ``rules.poly_licon_pdiffusion_space``).
These are the distances that Magic's full rule set requires. The generator
does not check them. The author of the stick file places each contact to meet
them, and the drc check of ``signoff run`` judges the result.

A tall poly contact pad is 0.27 wide, so tall contacts on adjacent tracks may
stand at the same height with their pads exactly the poly spacing apart. Wide
pads on adjacent tracks at one height are too close.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - rule
     - statement
   * - shape
     - A signal pin is a vertical li1 bar of li1 width, centred on an li1
       track. It is drawn on li1 (67/20) and on li1 pin purpose (67/16) and
       carries its name as a label on li1 label purpose (67/5).
   * - access
     - The bar crosses at least two free met1 tracks at which the technology
       LEF's L1M1_PR via has its li1 part inside the bar and its met1 pad,
       0.29 by 0.23, clear of every other met1 shape of the cell by the met1
       spacing rule for that shape's width.
   * - net
     - An input's poly contact and an output's drains lie on the pin's own
       track, so the bar is most or all of its net. Any further li1 of the net
       is drawn on li1 alone and is OBS in the LEF.
   * - pair
     - The true and false pins of a pair are the same shape at the same height
       on adjacent li1 tracks, the false pin one track to the right of the true
       pin in the cell's own frame.
   * - balance
     - The extracted input or output capacitance of a pair's true and false
       pins differs by at most 2% of the larger value
       (``balance.capacitance_tolerance_pct``). It is measured by AC analysis
       at each pin with every supply, well and other pin at 0 V, so that only
       gate area, drain area and wiring differ.

The pair rule lets the next release merge each pair into one fat pin two tracks
wide, for the fat-wire routing of Tiri and Verbauwhede, "A VLSI Design Flow for
Secure Side-Channel Attack Resistant ICs", section 2.2.

LEF abstract
------------

The generator writes each cell's LEF from the same geometry as its GDS.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - convention
   * - macro
     - CLASS CORE, SITE unit, SYMMETRY X Y, ORIGIN 0 0, and SIZE equal to the
       prBoundary
   * - signal pins
     - each pin's li1 bar, DIRECTION INPUT or OUTPUT, USE SIGNAL
   * - VPWR, VGND
     - their met1 rails, USE POWER and USE GROUND
   * - VPB, VNB
     - USE POWER and USE GROUND, with no PORT
   * - OBS
     - every other li1, mcon and met1 shape
   * - order
     - pins in the port order of the cell's schematic netlist, which holds the
       input pairs with the true pin first, then the outputs, then VGND, VNB,
       VPB and VPWR

The kit's own LEF gives VPB and VNB small met1 ports. The library gives them
none, because a port drawn on a rail would short it in the router's view, and
``signoff run`` accepts a well pin with no shape. Magic's ``lef write`` is not
used, since it puts VPB and VNB on the wells with no USE, orders the pins its
own way and writes CLASS BLOCK.

Charge-balance benches
----------------------

The charge-balance bench ``jaspr bench balance`` simulates a cell through
every evaluate and precharge that its inputs allow and reports how much the
energy of a cycle varies with the data. It runs on the cell's extracted netlist
at both corners of the specification, tt (1.80 V, 25 C) and ss (1.60 V,
100 C). Its command line is described in JASPR command reference, section
Balance bench.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - rule
   * - cycle
     - 2 ns of evaluate then 2 ns of precharge at tt, 3 ns of each at ss,
       simulated with a time step of 5 ps or finer
   * - evaluate
     - only the complementary assignments of the input pairs, 2^n of them for
       n pairs
   * - precharge
     - every input pair at 0,0, which occurs nowhere else
   * - order
     - with up to 3 input pairs, every assignment follows every assignment,
       itself included. With more pairs, every assignment follows the
       all-true and the all-false assignment.
   * - sequential cells
     - data values in de Bruijn order, so that every change and every repeat
       occurs
   * - warm-up
     - one cycle from the operating point leads each sequence and is left out
       of the figures
   * - drivers
     - every input rail through two sky130_fd_sc_hs__inv_1 in series from an
       ideal 50 ps ramp, as in Tiri and Verbauwhede, section 3. The inputs
       move 0.1 ns after the start of each phase.
   * - load
     - each output of a pair drives pair A of a wddl_and2_1 on a supply of its
       own, the true output A_T and the false output A_F, with the load's B_T
       high and B_F low and no added capacitor. The NED and NSD rows are
       judged at this load only. With pair B as the load while the load's
       pair A is at 0,0, both rows fail, because B_F then takes more charge
       than B_T.
   * - energy
     - the energy that the cell's own VPWR and VPB deliver over the cycle,
       plus VDD times the charge that each rising input pin takes during the
       evaluate phase
   * - figures
     - NED and NSD are computed both with and without the input term, and the
       bench reports the worse of the two
   * - skew
     - inputs arriving together, and each input pair arriving alone a quarter
       of a phase after the others, since an OR rail evaluates on its first
       input. With more than two pairs, each pair also arrives alone a quarter
       of a phase before the others.
   * - failures
     - an output more than 10% of VDD away from its rail at the end of a
       phase fails the run, and a figure that is not printed is an error

Two cells need their own sequence.

* wddl_pre_1 keeps A complementary throughout and changes it a quarter phase
  after PRE rises, so that PRE alone makes the precharge. Every repeat and
  every change of A occurs twice. The input term counts PRE, and the charge
  that the rising rail of A takes on a change belongs to the block's static
  port, so it is reported apart as the largest over the changes.
* wddl_dff_1 must either hold storage that returns to 0,0 before it takes each
  new pair, or carry a matched dummy that switches when the data repeats. Its
  balance bench runs on the schematic before the cell is laid out, in plan
  step 5.

A cell that the block uses in more than one assignment runs once in each, and
is judged on the worst of its uses, figure by figure. wddl_ao22_1 runs over its
complementary assignments, as XOR with A1 = A, A2 = not B, B1 = not A and
B2 = B over every ordered pair of the four values of A and B, and as MUX2 with
A1 = S, B1 = not S, A2 = D1 and B2 = D0 over every ordered pair of the eight
values of S, D0 and D1. One pair of drivers serves all the pins that a pair of
the use drives.

The energy figures come from the cycles of the order above, in which all
inputs move together. The cycles with a late pair follow them and serve the
skew alone. A sequence longer than 1 us runs as several transients, each cut
where a warm-up cycle begins, because ngspice stopped near 1.96 us with a 5 ps
maximum step on every cell of five pairs tried, the kit's own pair included.

A delay runs from the 50% crossing of the latest input that moved before the
output to the 50% crossing of the output, both at the cell's pins. Within one
arrival pattern, the delay of each output rail is its slowest over the
assignments, as a Liberty arc takes its slowest side state.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - ``ned_pct``
     - (E_max - E_min) / E_max over the cycles, in percent
   * - ``nsd_pct``
     - the standard deviation of the cycle energy over its mean, in percent
   * - ``energy_fj``
     - the mean energy of a cycle
   * - ``rise_skew_pct``, ``fall_skew_pct``
     - the difference between the true and false output delays of the same
       edge over their mean, in percent, worst over the arrival patterns

The locked specification rows judge these figures at every corner. The
stretch targets are rows of their own and are not limits.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 14 22

   * - cells
     - NED
     - NSD
     - rise and fall skew
     - target NED, NSD
   * - wddl_and2_1, wddl_ao22_1, wddl_ao32_1, wddl_pre_1, wddl_mux2_1,
       wddl_buf_2, wddl_buf_4
     - 5%
     - 1.5%
     - 10%
     - 1%, 0.3%
   * - wddl_dff_1
     - 10%
     - 3%
     - 10%
     - 2%, 0.6%
   * - wddl_chk_1
     - 10%
     - 3%
     - none, its output is single-ended
     - 2%, 0.6%

The kit's cells are run on the same bench for comparison. The pair
sky130_fd_sc_hs__and2_1 and sky130_fd_sc_hs__or2_1 runs in the same precharge
and evaluate operation, with the or2_1's inputs in order and swapped, and
sky130_fd_sc_hs__and2_1 runs alone in single-ended operation through every
change of its inputs. The kit ships no SPICE for its hs cells, so the bench
extracts them and the driver inverter with Magic from the platform's GDS.
