Stick format
============

A stick file describes one cell as its designer sketches it, with the
transistors in diffusion strips, the poly, li1 and met1 wiring along the
template's tracks, and the cell's pins. It holds no wells, implants, rails,
enclosures or contact sizes. The generator in ``layout/`` adds these from the
specification in ``spec/sky130hs.toml`` (see the Row template and rules
document) and writes the cell's GDS and LEF.

Each cell has its source in ``cells/stick/CELL.stick``. ``make layout`` runs
``python -m layout`` on every cell of the library, which writes
``build/gds/CELL.gds`` and ``build/lef/CELL.lef``. The LEF takes its pin order
from the ``.SUBCKT`` line of ``cells/spice/CELL.spice``, and ``make lef``
copies the built LEF over the committed one in ``lef/``.

Columns and coordinates
-----------------------

Positions across the cell are columns. Column c lies at x = 0.24 + 0.24 c, so
even columns fall on li1 tracks and odd columns fall on site edges. Diffusion
contacts and pins stand on even columns, gates on odd ones. li1 track k is
column 2k.

Positions up the cell are given in um for poly, li1 and contacts, and as a
met1 track index for met1 and vias, counted from the track at the bottom rail
as in Row template and rules, section Tracks.
A value in um must be a whole number of database units, and every shape that
the generator draws must land on the manufacturing grid.

A file is read line by line. Words are separated by blanks, and ``#`` starts a
comment that runs to the end of the line. The first statement is ``cell``.

Statements
----------

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - statement
     - meaning
   * - ``cell NAME SITES``
     - the cell's name and its width in sites, given once
   * - ``diff KIND BOTTOM TOP COLUMN : TOKENS``
     - a diffusion strip of kind ``n`` or ``p`` from y = BOTTOM to TOP,
       starting at the even COLUMN
   * - ``pcon NET COLUMN,Y [wide]``
     - a poly contact of NET centred at the column and height
   * - ``poly NET COLUMN,Y COLUMN,Y ...``
     - a poly route through the points
   * - ``li NET COLUMN,Y COLUMN,Y ...``
     - an li1 route through the points
   * - ``m1 NET COLUMN,TRACK COLUMN,TRACK ...``
     - a met1 route through the points
   * - ``via NET COLUMN,TRACK``
     - an mcon from NET's li1 to met1
   * - ``contact KIND COLUMN BOTTOM TOP``
     - the height range for the diffusion contacts at COLUMN on strips of
       KIND
   * - ``pin NAME input|output TRACK LOW HIGH``
     - a signal pin on li1 track TRACK, spanning met1 tracks LOW to HIGH

The generator draws the template first (boundary, areaid, wells, implants and
rails), then in order the strips with their contacts, the gates, the poly
contacts, the poly, li1 and met1 routes, the vias, the npc, the notch fill and
last the pins.

Diffusion strips
----------------

The tokens of a strip alternate between nodes and gates, one per column,
beginning and ending with a node. Nodes therefore fall on even columns and
gates on odd ones.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - token
     - meaning
   * - ``NET`` on a node
     - a contacted node of NET
   * - ``(NET)`` on a node
     - a node with no contact, such as the inner node of a series stack. The
       name is for the reader and is not checked.
   * - ``NET`` on a gate
     - a transistor whose gate is NET
   * - ``-`` on a gate
     - no gate. The diffusion runs on, so the nodes on either side are one
       node and should carry the same net.

The strip's diffusion runs from the contact enclosure of its first node to that
of its last, and both end nodes must be contacted. Its height TOP minus BOTTOM
is the width W of every transistor in it and must be at least the least device
width. The strip must keep the specification's distance from both side edges,
which rules out a contact on the outermost tracks.

At each contacted node the generator places as many licons as fit between the
diffusion's end enclosures at licon spacing, centres them, and covers them with
an li1 pad. A VGND node on an n strip or a VPWR node on a p strip also gets an
li1 stub from its pad to the rail, so rail contacts need no route of their own.

Two strips of one kind join when the second starts at the column where the
first ends, with the same contacted node there and heights that meet. They
are drawn as one diffusion, so a strip can change its width at a shared node,
as the kit's cells do where a NAND pfet shares VPWR with a wider output pfet.
The shared node is contacted once, inside the height that both strips cover.
Where one strip reaches above or below the other, its end at the shared node
stands back from the gate on the far side of the node, end cap included, to
the field poly spacing (Row template and rules, section Drawn rules). Either
strip may be the wider, and the step may lie at its top edge, its bottom edge
or both.

.. code-block:: text

   diff p 1.84 2.40 2 : Y A VPWR
   diff p 1.84 2.96 4 : VPWR Y X

Between the two gates beside a shared node there is 0.005 more room than the
field poly spacing and the diffusion past a gate need together, so on the
stock rules every step can be drawn. The generator stops on a strip that meets
a strip of the other kind at its first column, on a shared node whose nets
differ or that has no contact, on a step that cannot keep both distances, and
on any other poly nearer to a step than the field poly spacing, such as a route
just above it. A fault of the join names the line of the strip that starts at
the shared node, and a fault of the step names the line of the strip that
stands back.

Gates
-----

Each gate column gets a poly line of the poly width over its strip, with the end
cap beyond the diffusion on both sides. When every gate in a column belongs to
one net, as in an inverter's n and p devices, the generator draws one line from
the lowest strip to the highest, joined across the band between them. When the
column holds different nets, such as a dummy tied to VGND in the n strip and to
VPWR in the p strip, each strip gets its own piece.

Poly contacts
-------------

``pcon`` places a licon with a poly pad and an li1 pad around it. A plain
contact is tall, with poly and li1 pads longer in y, which suits a contact on
a pin's track. With ``wide`` both pads are longer in x, which suits a contact
on a gate column or a short horizontal stub. Each contact also carries
npc, which the generator merges as described below. The contact's distance to
diffusion is the author's to keep (Row template and rules, section Poly
contacts).

Routes
------

``poly``, ``li`` and ``m1`` draw centre-line paths through their points. Each
segment must be horizontal or vertical. A segment is drawn as a rectangle of the
layer's width, extended by half the width past both of its points, so that
joined segments meet without a notch and a route ending on a contact covers its
centre. Points of poly and li routes give y in um, points of m1 routes give a
met1 track.

A route carries its net, so a poly route from a gate to a contact joins them,
and an li route joins contact pads.

Vias
----

``via`` places an mcon at the column and met1 track, with a met1 pad of the
technology LEF's L1M1_PR size. The mcon must lie wholly inside li1 of the same
net drawn by contacts, poly contacts or li routes. Pins are drawn after the
vias, so a pin's bar alone does not hold a via.

Contact ranges
--------------

By default a node's contacts fill the strip's height inside the diffusion's end
enclosures. ``contact`` narrows them at one column to the range BOTTOM to TOP,
for instance to keep the contact's li1 pad clear of a poly contact or a route.
The range must stay inside the diffusion's contact enclosure and hold at least
one licon. It applies to every strip of that kind at that column.

Pins
----

``pin`` draws the pin's access bar on li1 track TRACK, of li1 width, from half
an mcon below met1 track LOW to half an mcon above met1 track HIGH. The
generator then grows the bar along its track over every piece of the same net's
li1 that overlaps it and covers the bar's full width, repeating until nothing
more is added. A poly contact, a drain's contact pad or an li route that lies on
the pin's track therefore becomes part of the pin. The net's li1 elsewhere stays
plain li1 and goes into the LEF's OBS.

The bar is drawn on li1 and on li1 pin purpose and labelled with the pin's name
at its centre. ``input`` or ``output`` becomes its LEF direction. Every signal
port of the cell's schematic netlist needs a pin, and the LEF writer stops on a
port that has none, and on a pin whose name is no port.

The generator checks that a pin spans two met1 tracks or more, all of them
free of the rails, and that an L1M1_PR pad at each crossing of the span keeps
the met1 spacing from every other met1 shape of the cell. It does not check
that a pair's pins have the same shape, which is a rule of the pins (Row
template and rules, section Pins).

npc
---

Each poly contact's npc is the licon grown by the npc enclosure. The generator
merges pieces that stand closer than the npc spacing into one, so that no npc
spacing fault arises inside the cell. Every merged piece must keep half the npc
spacing from the top and bottom edges. A piece that comes within the side-edge
distance of either side edge must lie inside the side band, and it is then
widened to the full band and run to that edge. A piece that breaks either rule
stops the build.

Notch fill
----------

A designer merges nearby shapes of one net by hand. The generator does the same
for poly, li1 and met1, closing each net's shapes by half the layer's spacing.
This fills every gap and notch narrower than the spacing between shapes of the
same net. Shapes of different nets are left as drawn, and their spacing is left
to DRC. The pin bars are drawn after the fill.

Filling poly over diffusion would make a new transistor. The generator compares
the gate areas before and after the fill and stops if they differ.

Errors
------

A fault in a stick file stops the run at the first error. ``python -m layout``
prints the error to standard error as ``error: FILE:LINE: message``, or as
``error: FILE: message`` where no line applies, and exits with status 1. Cells
listed before the faulty one have already been written. The table gives the
LINE that each error names.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - LINE
     - error
   * - the statement's line, while parsing
     - an unknown statement, a missing or malformed field, a number or name
       that does not read, a strip of the wrong shape, a slanted route segment,
       a pin that spans fewer than two met1 tracks
   * - the statement's line, while drawing
     - a strip narrower than the least device width or too near a side edge,
       an end node with no contact, a contact with no room for a licon, a
       contact range outside its diffusion, a height off the database grid, a
       faulty join or step of strips, a via outside its net's li1, a column
       with no gate between two nets, a
       pin on met1 tracks that are not free or with no room for an L1M1_PR pad
       on one of them, a cell wider than the site limit
       (at its ``cell`` line)
   * - 0, the file as a whole
     - an unreadable file, a file with no ``cell`` or no strip
   * - none, the file alone
     - an npc piece that breaks its edge rules, a notch fill that would add a
       gate, a shape off the manufacturing grid, a ``cell`` that names another
       cell than the file's name, a schematic netlist with no ``.SUBCKT`` for
       the cell, a schematic port with no pin, a pin that is no schematic port

Example
-------

From ``cells/stick/wddl_and2_1.stick``:

.. code-block:: text

   cell wddl_and2_1 22

   diff n 0.24 1.14 14 : sn A_T VGND
   diff n 0.44 1.02 16 : VGND - VGND
   diff n 0.44 1.14 18 : VGND A_F nf

   pcon A_T 16,1.42
   poly A_T 11,1.71 11,1.42 16,1.42
   pcon A_F 18,1.42
   poly A_F 18,1.42 19,1.42
   pin A_T input 8 3 4
   pin A_F input 9 3 4

   diff n 0.595 1.315 32 : VGND nt X_T VGND X_F nf VGND
   diff p 1.84 2.595 30 : VPWR nt X_T nt VPWR - VPWR nf X_F nf VPWR
   contact p 34 2.06 2.53
   contact p 36 2.06 2.53
   li X_T 34,0.79 34,1.55
   li X_F 36,0.79 36,1.55
   li X_T 32,2.10 32,1.55 34,1.55
   li X_F 38,2.10 38,1.55 36,1.55
   pin X_T output 17 2 4
   pin X_F output 18 2 4

   pcon VGND 35,0.32 wide
   poly VGND 35,0.32 35,0.60
   li VGND 35,0.32 35,0

The cell is 22 sites wide. The three n strips shown join at the VGND nodes of
columns 16 and 18 into one diffusion that narrows around the ``-`` column, which
carries no gate and joins the two VGND nodes through the diffusion. nand_na at
column 15 and nor_na at column 19 stand on either side.

Pair A takes tall poly contacts in the band on tracks 8 and 9, the pins' own
tracks. A_T's contact reaches the A_T gates at columns 11, 13 and 15 by a poly
route at y 1.42, and A_F's reaches column 19 by a short stub. Both pins span
met1 tracks 3 and 4, and A_F is A_T moved one track right.

The n drains of X_T and X_F stand on adjacent tracks 17 and 18 and share one
diffusion with the dummy gate at column 35 between them. The dummy is tied to
VGND by a wide contact below the ends of the output bars. Each output has two
pfet fingers with its drain between them, at column 32 for X_T and 38 for X_F,
and an li route from there joins the pin bar in the band. The p strip carries
no gate at column 35, and its VPWR contacts at columns 34 and 36 are held above
the bars by their contact ranges.
