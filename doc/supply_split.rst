Lock shift across supply by cause
=================================

The open-loop lock point must move by at most 1000 ppm between 1.62 and 1.98 V at 27 C. Every
current into vf is proportional to the supply when each switch adds a fixed fraction of its
resistor and each edge a charge proportional to the supply, so the lock shift measures how far the
divider and its drive path are from that. ``make held-split`` splits the shift into its causes with
vf held at half the supply, which takes the integrator and vref out of it.

How the split is made
---------------------

``benches/supply_split.tcl`` (``signoff sim benches/crossings.toml supply_split --corner NAME``)
builds one divider path for each run, with the kit's flip-flops, the SC phase cell, the switch
drivers and their gate levels in transistors between a 32 MHz bench clock and the divider, and vf
held by a source at vdd/2. The divider is the extracted layout wherever the configuration names
it. Each path's charge into vf is integrated over four SC cycles after two cycles of settling, at
1.62 and 1.98 V:

* the switched capacitor alone, which gives the packet;
* each resistor alone at pulses of 4 and 12 sixteenths, which give its charge per sixteenth (its
  conductance with Ron) and its charge per pulse (its edges);
* everything at the trim's widths, whose excess over the sum of the parts is the interaction of the
  two branches and the packet.

The lock at held vf is then 32 MHz times the resistors' charge over the fixed charge (packet, edges
and interaction). Each cause's share of the shift is the change of its charge over the supply,
divided by the mean, weighted by its part of the resistors' or of the fixed charge
(``scripts/split.tcl``, tested in ``tests/test_split.tcl``). The shares add up to the shift to
within a few ppm.

The widths are each corner's own trim rounded to sixteenths: the model's trims of the CI run of
252deb2 at tt (35925, 22388), ss (44701, 31320) and ff (28604, 16975). No model trim exists at the
crossings, so there the bench solves the widths that put its own held-vf lock at 32 MHz with the
typical trim's ratio of codes, and rounds them. A width of one sixteenth more or less moves the
held-vf lock by several percent, because the lock is the difference of the two branches, and the
shares are in ppm of that lock.

Each corner runs at its own temperature, as ``lock_supply`` does.

Before the repairs
------------------

The design of commit 26dbdcc (rail-to-rail switch gates, no dummies, R_gp's pulse on the same clk32
edge as R_hp's, the SC phases on sixteenths 0 and 8, a transmission gate as the charge switch,
gp_high and hp_low coupled by 13.2 fF in the layout) with the bench of commit 859543a, on the
extracted divider. The runs are ``signoff sim benches/crossings.toml supply_split --corner NAME
--samples 0`` at that design. Shares in ppm of the lock, 1.62 to 1.98 V.

.. list-table::
   :header-rows: 1

   * - corner
     - widths
     - R_hp Ron
     - R_gp Ron
     - R_hp edges
     - R_gp edges
     - packet
     - interaction
     - shift
   * - tt_1v80_27
     - 9, 5
     - 739.2
     - -449.3
     - 15.9
     - -277.1
     - -67.4
     - -127.9
     - -166.6
   * - ss_1v62_m40
     - 11, 8
     - 773.9
     - -848.5
     - -0.6
     - -595.4
     - -940.6
     - 19.6
     - -1591.7
   * - ff_1v98_85
     - 7, 4
     - 849.0
     - -1395.0
     - 14.9
     - -618.0
     - -778.6
     - -809.0
     - -2736.8
   * - ss_1v62_85
     - 9, 6
     - 903.5
     - -439.1
     - 219.8
     - -107.8
     - -80.5
     - 0.6
     - 496.5
   * - ff_1v62_85
     - 7, 5
     - 1208.7
     - -2482.6
     - 14.9
     - -618.0
     - -778.5
     - -191.9
     - -2847.5
   * - ff_1v98_85_passives_high
     - 12, 8
     - 804.7
     - -1590.7
     - 10.1
     - -382.1
     - -23.7
     - -353.4
     - -1535.0
   * - ss_1v62_m40_passives_low
     - 6, 4
     - 934.8
     - -894.2
     - 22.4
     - -841.9
     - -250.9
     - -260.1
     - -1290.0

Both switches' Ron moved by hundreds of ppm at every corner, with opposite signs, and only at tt
did they nearly cancel. R_gp's edges, the packet at ss and ff, and the interaction through the
coupling of gp_high and hp_low came next. These are the findings E1 to E4 of the design review.
