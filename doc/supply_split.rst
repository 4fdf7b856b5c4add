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

Every corner runs at 27 C, the row's temperature, as ``lock_supply`` does.

Before the repairs
------------------

The design of commit 26dbdcc (rail-to-rail switch gates, no dummies, R_gp's pulse on the same clk32
edge as R_hp's, the SC phases on sixteenths 0 and 8, a transmission gate as the charge switch,
gp_high and hp_low coupled by 13.2 fF in the layout) with the bench of commit 4887836, on the
extracted divider at 27 C: ``signoff sim benches/crossings.toml supply_split --corner NAME --at
temp=27 --samples 0`` at that design. Shares in ppm of the lock, 1.62 to 1.98 V.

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
     - 730.2
     - -448.8
     - 86.5
     - -197.6
     - -90.3
     - -245.2
     - -165.2
   * - ss_1v62_m40
     - 11, 8
     - 1091.2
     - -642.5
     - -156.6
     - -307.8
     - -206.8
     - -14.7
     - -237.3
   * - ff_1v98_85
     - 7, 4
     - 666.9
     - -1842.4
     - 129.7
     - -1148.6
     - 602.0
     - -1041.3
     - -2633.6
   * - ss_1v62_85
     - 9, 6
     - 974.7
     - -526.1
     - -156.6
     - -308.0
     - -206.9
     - 365.5
     - 142.6
   * - ff_1v62_85
     - 7, 5
     - 967.7
     - -3341.7
     - 129.8
     - -1149.2
     - 602.3
     - -3185.9
     - -5976.9
   * - ff_1v98_85_passives_high
     - 12, 8
     - 424.7
     - -2135.9
     - 128.9
     - -783.9
     - -82.1
     - -52.8
     - -2501.1
   * - ss_1v62_m40_passives_low
     - 6, 4
     - 1235.6
     - -664.8
     - -184.3
     - -511.4
     - -154.9
     - 62.3
     - -217.5

Both switches' Ron moved by hundreds of ppm at every corner, with opposite signs, and only at tt
did they nearly cancel. R_gp's edges, the packet at ff, and the interaction through the coupling of
gp_high and hp_low came next. These are the findings E1 to E4 of the design review.
