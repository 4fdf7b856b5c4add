Layout
======

The drawn core is two cells, ``f2v`` and ``integrator``. Each is written by a short Tcl script for
Magic (``layout/f2v.tcl``, ``layout/integrator.tcl``) that places the PDK's own device cells and
wires them with explicit rectangles and vias. ``layout/place.tcl`` holds the few procedures they
share. ``make layout`` writes ``build/layout/CELL.gds`` and the netlist that each layout is checked
against, which is the cell's SPICE level with its xschem leaves inside. ``make plots`` writes the
pictures below from the GDS.

Transistors
-----------

The transistors of each cell stand in two rows, NMOS below and PMOS above, with their gates facing a
middle channel and their sources and drains facing an outer channel each. Every net of a channel
has a metal 2 track of its own, every terminal runs to its track on metal 1, and a net that uses
more than one channel, or leaves the block, gets a metal 3 column right of the rows. Each row has a
tap strip along it, under the drops, stitched to its supply track at both ends. Devices with
several fingers at L 0.15 um are drawn as single-finger copies, because the PDK cell staggers their
gate contacts on both sides of the channel.

In the integrator, the input pair is split into four copies a side in common centroid
(A B B A A B B A) between the halves of the input chopper. The pair's gate tracks take the middle
channel's first tracks between two bias lines, and a vss shield runs along the row between them
and the chopper clocks.

Passives
--------

R_hp, R_gp and the reference divider stand in one field, each run of equal segments with a dummy
at both ends. The reference's two arms are interdigitated in pairs (A A B B). Dummies are tied to
vss by metal. R_hp and the reference use the 0.69 um res_high_po that Magic extracts as
``sky130_fd_pr__res_high_po_0p69``, and R_in and the nulling resistor the 0.35 um one.

The MIM capacitors are arrays of 30 um units. The units of an array share one metal 3 bottom plate,
and their top plates are strapped by columns on metal 4, joined by bars above and below the array,
because each unit carries its bottom-plate via along its right edge. In the divider the lowest row
is the reference capacitor and the rows above it the filter capacitor. In the integrator the array
is C_int, and the Miller capacitor is a column of three units.

Extraction
----------

Magic gives a resistor body no capacitance, and the PDK's res_generic_po model has none either.
``layout/body_capacitance.tcl`` adds each R_gp segment's body capacitance to the substrate, half at
either end, to Magic's extraction of the divider, and every configuration simulates that netlist.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - picture
   * - f2v
     - 0.099 mm2
     - ``doc/f2v_layout.png``
   * - integrator
     - 0.207 mm2
     - ``doc/integrator_layout.png``
