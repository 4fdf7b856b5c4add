Layout
======

The drawn core is two cells, ``f2v`` and ``integrator``. Each is drawn by its own Tcl script for
Magic (``layout/f2v.tcl``, ``layout/integrator.tcl``), which places every device of its netlist at
explicit coordinates and wires it with explicit rectangles and vias. ``layout/place.tcl`` holds the
helpers that both scripts use: a device from the PDK's own parameterised cells, a single-finger
MOSFET, a wire, a via, a tap strip, a pin and a set of MIM units on a grid. ``make layout`` writes
``build/layout/CELL.gds``, the netlist that each layout is checked against (the cell's SPICE level
with its xschem leaves inside) and the extracted divider. ``make plots`` writes the pictures below
from the GDS.

Both cells are built around a grid of 30 um MIM units at a pitch of 32 um across and 31 um up. The
units of a capacitor share one metal 3 bottom plate, and their top plates are strapped by metal 4
columns, because each unit carries its bottom-plate via along its right edge. The resistors and
most of the devices stand under the grid. Only metal 1 and metal 2 run under a plate, and a via2
stands only in a gap between units, because the PDK keeps via2 0.1 um away from a MIM top plate.

Divider
-------

The divider's grid has 7 columns and 9 rows on one vss plate. The lowest row holds the switched
capacitor (the 15.6 um unit, at the left) and the six units of C_ref, strapped down to a bar below
the grid. The rows above hold the 54 units of C_filt, strapped up to a bar above it, and the last
two slots of the top row are empty. Each bar reaches its net through a small metal 3 island off the
plate.

The resistors stand under the grid in one field. Each resistor is one run of equal segments between
two dummies whose ends are tied to vss: R_gp (eight 155 um segments of 0.33 um res_generic_po), R_hp
(four 104 um segments) and the reference (sixteen 131.25 um segments). R_hp and the reference use
the 0.69 um res_high_po that Magic extracts as ``sky130_fd_pr__res_high_po_0p69``. The reference's
two arms are drawn in common centroid, A B B A repeated four times with the upper arm as A, and R_hp
stands next to them. Each arm turns alternately at the top and at the bottom of the field, and
where a turn has to pass the other arm's turn it jumps on metal 2. Every run has both ends at the
bottom, facing a band of metal 2 lines (vf, vdd, vref, vss and cs).

The switches stand in one row below the lines, with their gates facing the bottom edge, where every
port is. Each switch is drawn as single-finger copies. The charge switch's dummy stands on its
right in the same well, with its source strapped to its drain over the channel on metal 1.

.. list-table::
   :header-rows: 1

   * - switch
     - device
     - copies x W / L (um)
     - gate
     - terminals
   * - charge
     - pfet_01v8
     - 1 x 1 / 0.3
     - phi1_b
     - vdd, cs
   * - charge dummy
     - pfet_01v8
     - 1 x 0.5 / 0.3
     - phi1
     - cs
   * - dump
     - nfet_01v8_lvt, pfet_01v8
     - 1 x 0.5 / 0.5, 1 x 0.42 / 0.3
     - phi2, phi2_b
     - cs, vf
   * - R_hp
     - nfet_01v8
     - 9 x 0.5 / 0.15
     - sel_hp
     - hp_low, vss
   * - R_gp
     - pfet_01v8
     - 5 x 1 / 0.25
     - sel_gp_b
     - vdd, gp_high

The switched capacitor's switches sit at the left end of the row, above the switched capacitor, with
the charge switch, its dummy and the dump PMOS in one n-well. R_gp's switch stands left of the field
and R_hp's nine fingers under the reference, between the plate's vss drop and the reference's vss
drop, which bound it. The two switched ends lie about 28 um apart under the grounded plate. The
switch sizes, the left edges of the switch groups and the left edge of the resistor field are
variables at the top of ``layout/f2v.tcl``.

The coupling of gp_high to hp_low is read from Magic's extraction (``build/extracted/f2v.spice``) by
``layout/coupling.tcl``, which ``make layout`` runs and which fails above 1 fF. On the present layout
it prints 0.000 fF from 0 capacitors (``make layout`` at commit 82459a5). The extraction
holds no capacitor between the two nets, and the smallest capacitor that it writes is 0.0014 fF, so
the coupling lies below that.

Integrator
----------

The OTA's transistors stand in two rows, NMOS below with their gates up and PMOS above with their
gates down, in groups: bias, tail and input pair, loads, folded cascode with its mirror, second
stage, and the three choppers. Each device has its own x coordinate in the script. Every terminal
runs on metal 1 to a metal 2 line of its net below, between or above the rows, at a height listed in
the script. A net that uses more than one of these bands, or leaves the cell, has a metal 3 column
right of the rows. Each row has a tap strip tied to its supply line at both ends.

The input pair is split into four copies a side in common centroid (A B B A A B B A) between the
halves of the input chopper, which pairs its switches the same way. Between the rows, the pair's
gate lines run inside two bias lines (nbias and ncas), and a vss shield runs between them and the
chopper clocks.

The integrator's grid has 11 columns and 12 rows. C_int's 110 units fill the top ten rows on the
ninv plate, with their top plates strapped to vctl. The two lowest rows leave the OTA uncovered, so
that no chopper clock runs under ninv, and hold the Miller capacitor at their right end on a plate
of its own, whose top plates share the vctl straps. R_in (ten 149 um segments of 0.35 um
res_high_po between two dummies) stands under C_int with both ends at the bottom. Its ninv end joins
the plate through the OTA's ninv column, and its vf end runs down beside the OTA to the bottom
edge. The nulling resistor stands between the OTA and the Miller capacitor. Every port is at the
bottom edge.

Extraction
----------

Magic gives a resistor body no capacitance, and the PDK's res_generic_po model has none either.
``layout/body_capacitance.tcl`` adds each R_gp segment's body capacitance to the substrate, half at
either end, to Magic's extraction of the divider, and every configuration simulates that netlist.

Area
----

The areas are signoff's LVS figure ``CELL.area_um2`` from ``signoff run signoff/f2v.toml --only
faults,drc,lvs,pex`` and ``signoff run signoff/integrator.toml``, on the layouts drawn by the
scripts.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - picture
   * - f2v
     - 0.064 mm2
     - ``doc/f2v_layout.png``
   * - integrator
     - 0.133 mm2
     - ``doc/integrator_layout.png``

Together the two cells take 0.197 mm2. The MIM units alone cover 0.156 mm2 (173 units of 900 um2),
so a smaller core needs the PDK's second MIM layer (``sky130_fd_pr__cap_mim_m3_2``, between metal 4
and metal 5). It is not used, for two reasons. The cells' netlists name only
``sky130_fd_pr__cap_mim_m3_1``, and LVS counts the two as different devices. The PDK's cells also
cannot be stacked as they are drawn, because each carries a contact array over its whole top plate,
and a cap_mim_m3_2 contact over a cap_mim_m3_1 contact breaks the rule cap2m.8 (MiM2 cap contact
must not cross MiM cap contact). A cap_mim_m3_2 array could still cover the integrator's OTA, which
has no MIM above it, with its vctl plate on metal 4 below the ninv plate.
