Lock across supply
==================

Every current into vf is proportional to the supply, so the lock point of the divider is
ratiometric to first order. Four things break that, and the switches of the divider are sized
against them together:

* The switch resistance is a share of each branch that moves with the supply. Equal shares in both
  branches make the two moves cancel in the difference of the conductances.
* The charge that each pulse edge adds to the packet (switch junction, overlap and channel charge)
  does not scale with the supply, while the substrate capacitance of each resistor does.
* The capacitor switches inject charge that does not scale with the supply either.
* The integrator's residual offset, 4.9 ppm of lock per uV at vf, can move with the supply.

Resistor switches
-----------------

.. list-table::
   :header-rows: 1

   * - switch
     - device
     - Ron at tt, share of its branch
     - off leakage into vf at ff, 1.98 V, 85 C
   * - R_hp, at hp_low
     - nfet_01v8, W 2.2 um, L 0.15 um, two fingers
     - 350 ohm, 0.18%
     - 37.6 pA
   * - R_gp, at gp_high
     - pfet_01v8_hvt, W 10 um, L 0.15 um, two fingers
     - 380 ohm, 0.18%
     - 13.6 pA

A standard-Vt PMOS of the same Ron would leak about 40 nA into vf at ff, 85 C. A longer gate cuts
the leakage too, but for equal Ron the channel charge grows with the square of L, while the high-Vt
device at L 0.15 um carries about the same charge as the standard one. W is held at 10 um, where
the charge per edge scales with the supply (see *Design failures*, section *R_gp switch charge
grows faster than the packet*).

The ``leakage`` bench holds vf and both switched ends at vdd/2, turns every switch off and sums the
leakage of each path into vf by magnitude: both resistor switches, the dump switch with the
capacitor charged, and the charge switch with the capacitor on vf. Its row ``f2v_leakage`` allows
at most 0.2 nA at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - R_gp switch, nA
     - R_hp switch, nA
     - dump switch, nA
     - charge switch, nA
     - sum, nA
   * - tt_1v80_27
     - 0.0009
     - -0.0011
     - 0.00001
     - 0.00001
     - 0.0021
   * - ss_1v62_m40
     - 0.0008
     - -0.0008
     - 0.0000
     - 0.0000
     - 0.0016
   * - ff_1v98_85
     - 0.0136
     - -0.0376
     - 0.0043
     - 0.0043
     - 0.0599

Positive currents flow into vf. The figures are from the schematic, in runs outside CI made by
``signoff sim signoff/nosto.toml leakage --corner NAME``. At ss, -40 C every path reads about
0.8 pA, the simulator's gmin across 0.81 V, so the true leakage is lower still.

Edge charge across supply
-------------------------

``make edge-charge`` runs ``benches/edge_charge.sp`` at each corner. It is a make target and does
not run in CI. The bench clocks five copies of the divider at each end of the supply range, 1.62
and 1.98 V, with vf held at half the supply. The kit's flip-flops (sky130_fd_sc_hd__dfrtp_1 on
transistors) take the bench clock at 32 MHz and drive the nonoverlap generator and the switch
drivers, so every edge follows the supply. One copy runs the switched capacitor alone and gives the
packet. The others pulse one resistor for 4 or 12 sixteenths in every 2 MHz cycle with the
capacitor idle. The charge into vf over four cycles splits each branch into a part per sixteenth and
a part per pulse. The bench predicts the lock at pulses of 8 and 5 sixteenths (codes 32768 and
20480) at each supply, and splits the predicted shift by cause.

.. list-table::
   :header-rows: 1

   * - figure, tt_1v80_27
     - 1.62 V
     - 1.98 V
   * - packet per SC cycle, fC
     - 405.82
     - 496.05
   * - R_hp charge per pulse, fC
     - -14.86
     - -18.12
   * - R_gp charge per pulse, fC
     - 61.77
     - 75.55
   * - predicted lock at codes 32768 and 20480, MHz
     - 31.1874
     - 31.1881

.. list-table::
   :header-rows: 1

   * - cause, tt_1v80_27
     - move of the lock from 1.62 to 1.98 V, ppm
   * - packet (capacitor switches)
     - -82
   * - R_hp charge per pulse
     - -84
   * - R_gp charge per pulse
     - -107
   * - R_hp switch resistance
     - +848
   * - R_gp switch resistance
     - -583
   * - all, predicted
     - +21

The figures are from the schematic, in a run outside CI made by
``signoff sim signoff/nosto.toml edge_charge --corner tt_1v80_27`` (the first corner of
``make edge-charge``); the three corners on the extracted divider follow below. Positive charge
flows into vf. The R_gp charge per pulse is mostly the substrate capacitance of R_gp, about a third
of its 178 fF times the supply, and so scales with the supply. Each switch resistance moves its
branch by several hundred ppm because Ron falls as the supply rises, and the two moves cancel to
+265 ppm because the two Ron shares are equal and the branches subtract.

The same bench at the three corners, with the divider extracted, in runs outside CI made by
``signoff sim signoff/nosto.toml edge_charge --corner NAME`` for each corner of
``make edge-charge`` (at commit 81f42d6, each corner at its own temperature). The bench predicts
the lock at codes 32768 and 20480 with vf held at half the supply, and prints each cause's move of
that lock from 1.62 to 1.98 V:

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_85
   * - packet at 1.62 / 1.98 V, fC
     - 431.13 / 526.98
     - 482.31 / 590.12
     - 383.17 / 467.11
   * - packet (capacitor switches), ppm
     - -86.8
     - -1051.0
     - +2576.1
   * - R_hp charge per pulse, ppm
     - +13.4
     - -27.9
     - +33.9
   * - R_gp charge per pulse, ppm
     - -309.7
     - -641.6
     - -705.1
   * - R_hp switch resistance, ppm
     - +849.6
     - +652.3
     - +945.3
   * - R_gp switch resistance, ppm
     - -583.4
     - -615.4
     - -1722.5
   * - all, predicted, ppm
     - -81.2
     - -1544.9
     - +919.9

The packet follows the supply to 0.01% at tt but falls 0.26% short of it at ff and overshoots it by
0.11% at ss, and that, with R_gp's switch at ff, is where the divider's own move across supply
comes from at the corners (``doc/design_failures.rst``, *Lock across supply beyond the divider's
own edges*). The cause of the packet's departure is not isolated.

Open-loop lock across supply
----------------------------

The ``lock_supply`` bench (row ``lock_point_supply``, at most 1000 ppm) finds the open-loop lock
at 1.62 and 1.98 V, 27 C, with codes 32768 and 20480. The logic's outputs are taken again by the
kit's flip-flops on transistors before the nonoverlap generator and the drivers, so the pulse edges
follow the supply.

.. list-table::
   :header-rows: 1

   * - corner
     - lock at 1.62 V, MHz
     - lock at 1.98 V, MHz
     - shift, ppm
   * - tt_1v80_27, no mismatch
     - 31.198329
     - 31.164971
     - 1070

The figure is from the schematic, in a run outside CI made by
``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 0``. It misses the row.
The edge charge run above predicts +21 ppm for the divider alone with vf held at half the supply,
so about -1090 ppm comes from what that run leaves out: the integrator, whose residual offset
moves the lock by 4.9 ppm per uV at vf (about 220 uV across supply would explain it), and the
ripple on vf. It was not isolated. The five mismatch samples of the row were not run on this
circuit, and they depend on the integrator's chopper offset too.

Other pulse widths
------------------

``make selections`` finds the open-loop lock at 1.62 and 1.98 V, tt, 27 C, for the pairs 24576
and 12288 and 40960 and 28672, and with both resistors on in every cycle (code 65535 leaves one
cycle in 4096 short by a sixteenth, so no edge falls in a window). It has not been run on the
switches and resistors above. A run outside CI on the first cut, made by ``make selections``, whose
R_gp switch was a 30 um pfet_01v8 and whose resistors were 225 and 245 kohm, gave +30 and -44 ppm at
the two pulsed pairs and -881 ppm with both resistors on, where the net conductance is about 11 times smaller than
either branch, so any supply-dependent error of one branch is amplified about 11 times.
