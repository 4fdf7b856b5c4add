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
gp_high and hp_low coupled by 13.2 fF in the layout) with the bench of that commit and the fixes of
commits 859543a, 605b50c and bf04d7c applied to it, on the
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

After the repairs
-----------------

The design of commit 349dd54 with the same bench, on the extracted divider at 27 C, ``make
held-split`` (the same command at every corner): the switches' gate levels come from
``switch_bias`` (``doc/switch_bias.rst``), the switches are W 1.5 and W 5 without dummies, R_gp's
pulse starts half a clk32 period after R_hp's, the SC phases turn at sixteenths 15 and 1, the
charge switch is a PMOS with a half-width dummy, and gp_high and hp_low are drawn 28 um apart.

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
     - -22.9
     - 21.4
     - -622.9
     - 1415.5
     - -132.1
     - 226.0
     - 885.1
   * - ss_1v62_m40
     - 11, 8
     - -1.8
     - 19.4
     - -616.5
     - 1109.8
     - -233.3
     - 118.7
     - 396.3
   * - ff_1v98_85
     - 7, 4
     - -8.2
     - 7.7
     - -625.2
     - 1528.8
     - -4023.6
     - 2702.7
     - -417.8
   * - ss_1v62_85
     - 10, 6
     - -1.5
     - 12.8
     - -616.7
     - 1110.1
     - -233.3
     - 105.0
     - 376.4
   * - ff_1v62_85
     - 8, 5
     - -9.3
     - 9.5
     - -625.2
     - 1528.8
     - -4023.6
     - 2727.4
     - -392.3
   * - ff_1v98_85_passives_high
     - 13, 8
     - -15.6
     - 22.0
     - -536.8
     - 1447.8
     - -114.8
     - -94.7
     - 707.9
   * - ss_1v62_m40_passives_low
     - 6, 4
     - 20.8
     - 14.2
     - -815.7
     - 1374.6
     - -234.0
     - -33.8
     - 326.0

Each switch's Ron now moves the lock by at most 23 ppm. What remains is the charge that each
switch's gate and channel move at its edges, which no longer follows the supply now that the gate
levels are fixed, R_gp's above all, and at ff the packet and the interaction, which largely cancel
each other there. Attempts 4 and 5 below were made on this finding.

After attempts 4 and 5
----------------------

The design of commit 82459a5, with the nine-finger R_hp switch and the gate-level loops at four
times the signal, with the same bench, ``make held-split`` on the tree of commit ce75d17 (extracted divider,
27 C, 32 MHz bench clock, each corner's own widths):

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
     - 8.5
     - -9.1
     - -1112.4
     - 1384.0
     - -131.3
     - 384.2
     - 523.8
   * - ss_1v62_m40
     - 11, 8
     - 17.4
     - -21.4
     - -1136.2
     - 1334.9
     - -226.3
     - -60.7
     - -92.3
   * - ff_1v98_85
     - 7, 4
     - -20.6
     - -17.2
     - -1101.3
     - 1589.7
     - -3770.1
     - 2205.4
     - -1114.0
   * - ss_1v62_85
     - 9, 6
     - 15.6
     - -17.6
     - -1136.5
     - 1335.3
     - -226.4
     - -15.9
     - -45.6
   * - ff_1v62_85
     - 7, 5
     - -29.6
     - -30.9
     - -1101.3
     - 1589.7
     - -3770.1
     - 2243.6
     - -1098.5
   * - ff_1v98_85_passives_high
     - 12, 8
     - 131.3
     - -24.9
     - -1041.4
     - 1514.4
     - -118.4
     - -77.7
     - 383.3
   * - ss_1v62_m40_passives_low
     - 6, 3
     - -51.8
     - -2.9
     - -1365.0
     - 1394.1
     - -247.9
     - 332.7
     - 59.2


R_hp's edges now pull the lock down by 1101 to 1136 ppm at the three corners, against 617 to 625
before, and offset most of R_gp's 1335 to 1590 ppm. At ff the packet and the interaction are again
large and of opposite sign (-3770 and +2205 ppm). The figures are at a 32 MHz bench clock and
each corner's own widths; at the lock's own clock the split reads higher (next sections), so the
open-loop lock of ``lock_supply``, not this table, judges the row.

Attempts against the row
------------------------

The row is ``lock_point_supply``: the open-loop lock across supply at 27 C, at most 1000 ppm, on
``lock_supply`` with the drawn divider and integrator.

1. Replica gate levels with the switches of W 6 and W 20 and half-width dummies (commit f1c7c2e
   of the switch cells, in the tree of commit bf04d7c). Held-vf split at ff, 27 C on the
   schematic divider: -665 ppm, of which R_hp's edges -2860 and R_gp's +2403 ppm. Without the
   dummies at a quarter of the size the same run gave -124 ppm, so the dummies were removed
   (``doc/design_failures.rst``). ``lock_supply`` was not run on this design.
2. Quarter-size switches without dummies (commit 349dd54). Held-vf split above, 885 ppm at tt.
   ``signoff sim signoff/f2v.toml lock_supply --corner tt_1v80_27`` gave 1265.3 ppm (bench
   sources for the logic and the phase cells, the real drivers and gate levels, extracted divider
   and integrator), and 1262.7 ppm with the integrator replaced by a virtual ground held at vdd/2
   (``LOCK_SUPPLY_VIRTUAL_GROUND=half``), so the integrator and vref do not cause it.
3. The R_gp switch cut to two fingers (W 2, about 3% of R_gp), the largest cause of attempt 2's
   split, on a copy of commit d185201 with the layout redrawn to match: ``signoff sim
   signoff/f2v.toml lock_supply --corner tt_1v80_27`` gave 1277.5 ppm, no better. The held-vf
   split of this attempt was stopped before it finished.

4. The R_hp switch enlarged from three to nine fingers of 0.5 um (W 4.5, 0.23% of R_hp), whose
   gate and channel charge pull the lock the other way from R_gp's, with the group moved right of
   the plate's vss drop in the layout (DRC and LVS clean in ``signoff run signoff/f2v.toml --only
   drawn``). The cancellation rests on the two switches' edge charges, which the held-vf split
   after the repairs found nearly the same at every corner (R_hp's -617 to -625 ppm, R_gp's +1110
   to +1529 ppm at the three corners). On the extracted divider, ``signoff sim signoff/f2v.toml
   lock_supply --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85``, six fingers gave 1086.3, 1109.8 and
   1087.6 ppm, and nine fingers, with the gate levels of attempt 5, gave 864.9, 864.6 and 937.1
   ppm. Nine fingers is as many as fit between the plate's vss drop and the reference's. On the
   schematic divider, with no wiring or body capacitance, three, six and nine fingers gave 854.8,
   295.4 and 467.2 ppm at tt: the schematic alone is no guide to the drawn divider here.
5. The gate-level loops of ``switch_bias`` run four times the signal (the poly piece of R_hp four
   segments instead of one, that of R_gp eight instead of two, the mirror ratios and the Miller
   capacitors four times), because under mismatch one of five samples put vg_hp at the rail (next
   section). With nine fingers the five mismatch samples of ``signoff sim signoff/nosto.toml
   lock_supply --corner tt_1v80_27 --samples 5`` (extracted divider and integrator, outside CI) gave 575.4, 698.9, 816.0, 699.8 and 711.0 ppm.

Attempts 4 and 5 meet the row in these runs, outside CI, and in the clean-clone CI of commit
b1c87ec: 864.9, 864.6 and 937.1 ppm at tt, ss and ff in ``signoff/f2v.toml``, where signoff keeps
the row open on the schematic while the switch drivers and their gate levels are not drawn, and
575.4, 698.9, 816.0, 699.8 and 711.0 ppm over the five samples in ``signoff/nosto.toml``. At the
four crossings, each with its own trim and temperature, ``make crossings`` gave 467.9, 848.4,
422.9 and 1918.3 ppm (``doc/crossings.rst``); the cold, slow, passives-low crossing stays open.

The drive path under mismatch
-----------------------------

Each mismatch sample draws its devices' deviations from its own seed in the order of the devices in
the deck, so the 1.62 and 1.98 V runs of a sample hold the same circuit. The diagnosis runs of
``lock_supply`` take one block at a time out of the path and keep its cell in the deck with its
outputs unloaded, so that every other device draws the same deviation:

* ``LOCK_SUPPLY_IDEAL_DRIVE=1``: the switches' gates take the logic's pulses scaled between each
  rail and its gate level, with no delay, in place of the driver's outputs;
* ``LOCK_SUPPLY_IDEAL_PHASES=1``: the SC and chopper phases come from bench sources, in place of
  the phase cells, timed by ``openloop::bench_sources`` and not checked against the logic's own
  edges in these runs;
* ``LOCK_SUPPLY_IDEAL_INTEGRATOR=1``: R_in runs into a node held at vdd/2;
* ``LOCK_SUPPLY_IDEAL_LEVELS="VG_HP VSG_GP"``: sources hold the gate levels, in place of
  ``switch_bias``'s outputs (built, not run for this table).

Every run also prints each switch's pulse width where its gate crosses 0.5 V from its source's
rail, the logic's pulse width at mid-supply and the mean gate levels. The same five samples at tt,
``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 5`` with each setting,
on the extracted divider with the R_hp switch at six fingers and the first gate-level loops, in ppm:

.. list-table::
   :header-rows: 1

   * - sample
     - as built
     - ideal phases
     - ideal phases and drive
     - ideal integrator input
     - vg_hp at 1.62 / 1.98 V
   * - 1
     - 2280.3
     - 2085.0
     - 1777.8
     - 2124.5
     - 1.615 / 1.974
   * - 2
     - 1054.9
     - 997.1
     - 1097.6
     - 1077.9
     - 1.042 / 1.046
   * - 3
     - 657.8
     - 690.1
     - 718.5
     - 683.4
     - 1.135 / 1.131
   * - 4
     - 847.4
     - 794.7
     - 598.6
     - 880.7
     - 1.356 / 1.341
   * - 5
     - 891.9
     - 883.5
     - 932.3
     - 991.4
     - 0.952 / 0.957

An earlier placement of the same switch (whose extraction lists the devices in another order, so
the samples differ) gave 2059.7, 1016.0, 862.2, 1067.8 and 961.6 ppm as built and 1704.7, 1110.4,
857.2, 861.0 and 1022.6 with the ideal drive alone.

What the runs show:

* Sample 1 held vg_hp at the rail at both supplies: its gate-level loop had run out of range, so
  the R_hp switch's gate swung rail to rail and its Ron followed the supply. With every drive
  block ideal it still read 1777.8 ppm. The levels of the other samples spread from 0.95 to
  1.36 V against 1.157 V without mismatch: the loop held the replica at 9 mV, where the amplifier's
  offset under mismatch, a few mV, is a large share. That is the phase that moved with the supply,
  and attempt 5 is its mend: at four times the signal the five samples' levels lie from 1.09 to
  1.46 V, none at the rail, and each moves by at most 19 mV across supply.
* The phase cells and the driver together moved the samples by -61 to +502 ppm, most in sample 1;
  the integrator's input by -99 to +156 ppm.
* Every sample's pulses narrow from 1.62 to 1.98 V, by 6 to 31 ps at R_hp's gate and 9 to 23 ps
  at R_gp's, against the logic's pulses. The driver's output stage runs from the gate level while
  its input swings the whole supply, so the device that turns the switch on meets a longer edge at
  1.98 V. At about 9 ppm of lock per ps for R_hp and 8 for R_gp, the two narrow pulses move the
  lock by about -130 ppm, against the rest of the shift, so they are left as they are.
Why the held-vf split reads under the open-loop lock
----------------------------------------------------

The split's runs clock the divider at 32 MHz and take each corner's own widths (9 and 5 sixteenths
at tt), while ``lock_supply`` runs 8 and 5 sixteenths, which lock near 29.1 MHz at tt. With the
row's widths (``SPLIT_WIDTHS="8 5"``) the split read 910 ppm at 32 MHz, and with the bench clock at
29.1 MHz as well (``SPLIT_CLOCK_HZ=29.1e6``) it read 1411.6 ppm, against 1265.3 ppm from
``lock_supply`` on the same design (three-finger R_hp switch, extracted, tt, 27 C). Between the two
clocks the packet's share moved from -132.1 to -908.5 ppm, R_gp's edges from +1415.4 to +2162.6 and
the interaction from +248.1 to +693.8: the charges that the split takes as charges per pulse still
depend on the clock period, so a split at 32 MHz does not describe a lock at 29 MHz, and the split
is best read at the lock's own clock. What is left between the split at 29.1 MHz and the open-loop
lock, about 150 ppm, has not been isolated: the open-loop run has vf's ripple, which the held
source removes, and bench sources where the split has the kit's flip-flops and the phase cell.
