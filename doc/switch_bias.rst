Resistor switch gate levels
===========================

Each resistor of the divider is switched at its rail end: R_hp by an NMOS from hp_low to vss, and
R_gp by a PMOS from vdd to gp_high. The switch's Ron sits in series with its resistor, so whatever
Ron does that the resistor does not, the lock does too. A switch whose gate swings to the rail has
a Ron that moves by 20 to 35% between 1.62 and 1.98 V, which moves the open-loop lock by thousands
of ppm. The ``switch_bias`` cell therefore sets the on-level of each switch's gate, vg_hp for the
NMOS and vg_gp for the PMOS, so that Ron is a fixed fraction of a segment of the switch's own poly.
Ron then follows its resistor through process and temperature and does not follow the supply. The
``driver`` cell swings each gate between its rail and that level.

How the loops work
------------------

A self-biased reference makes a unit current of 0.16 to 0.21 uA across the corners. Four NMOS units
against one diode put about n Ut ln 4 across a 300 kohm res_high_po (RB), so the unit does not
follow the supply. A five-device PMOS pull-up and two NMOS (MS1 to MS7) pull pbias down while nbias
is low, and let go once the reference carries current.

Each switch type has a replica loop of the same form:

* The replica is a few fingers of the switch in series, at the switch's finger width and length,
  with its gate on the loop's output. The R_hp replica is three 0.5 um fingers (27 times the
  switch's Ron), and the R_gp replica two 1 um fingers (10 times).
* A mirror drives several units into the replica and one unit into a piece of the branch's own
  poly: four 104 um segments of res_high_po_0p69 in one piece for R_hp (sixteen units against
  one), eight 155 um segments of res_generic_po W 0.33 in two pieces for R_gp (eight against one).
  The pieces sit at about 35 mV (R_hp, above vss) and 39 mV (R_gp, below vdd), so that the
  amplifier's offset under mismatch, a few mV, moves Ron by a tenth at most. The first cut ran
  one and two segments at 9 and 10 mV, and under mismatch its levels spread by 0.4 V across five
  samples, one of which put vg_hp at the rail (``doc/supply_split.rst``, the drive path under
  mismatch).
* A two-stage amplifier holds the replica's drain at the voltage of the poly piece. The mirror's
  outputs then sit at the same voltage, so their ratio holds at any supply, and the replica's Ron
  is the poly piece divided by the mirror ratio.

With R_hp at four segments and R_gp at eight, one finger of the R_hp switch is 1/48 of R_hp and one
finger of the R_gp switch 1/16 of R_gp, so the switches of nine and five fingers are 1/432 of R_hp
(0.23%) and 1/80 of R_gp (1.25%). The R_hp amplifier has a PMOS input pair, because
both inputs sit about 35 mV above vss, and the R_gp amplifier an NMOS pair with low-Vt PMOS loads,
because its inputs sit about 39 mV below vdd. Each second stage has the current density of the
mirror load, so the pair sees no systematic offset, and four units of output current, because the
gates that the driver charges from each level draw up to about 0.2 uA at 2 MHz. A Miller
capacitor (2 pF for R_hp, 4 pF for R_gp, four times the first cut's, as the replica's current and
so its loop gain are) makes the amplifier's first stage the dominant pole.
vg_hp is held by 9 pF of MIM to vss and vg_gp by 18 pF to vdd, so that vg_gp follows a step of
the supply.

What remains of the supply is the replica's drain voltage. The replica runs at 35 to 39 mV where the
switch runs at 1 to 3 mV, and its Ron differs from the switch's by the curvature of the triode
region. Because the unit current barely follows the supply (3.54 and 3.77 uA for the whole block at
tt, 1.62 and 1.98 V), that difference stays nearly fixed and the trim absorbs it.

Drivers and switches
--------------------

The driver buffers each input on vdd and drives one output inverter. For R_hp it runs between vss
and vg_hp, and for R_gp between vg_gp and vdd. The output device whose gate sees the whole supply
(the NMOS pull-down for R_hp, the PMOS pull-up for R_gp) is made wide, so that the part of each edge
that follows the supply is short. The device that turns each switch on (the PMOS pull-up from vg_hp,
the NMOS pull-down to vg_gp) is low-Vt. Its gate starts at the far rail, and a low threshold lets it
turn on early in that edge, whose length follows the supply.

Once the gate levels are fixed, the charge that each switch's gate and channel move at an edge does
not follow the supply, and every other charge into vf does. That charge is the largest cause of the
lock's move across supply that is left (``doc/supply_split.rst``), so the switches are small and
carry no dummy. A half-width dummy driven from a complementary output was tried and made it worse,
because the switched node sits behind its resistor and most of the switch's channel charge leaves
through the source, so the dummy's own channel charge is not cancelled (``doc/design_failures.rst``).

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - R_hp switch
     - nfet_01v8, W 4.5 (9 fingers of 0.5 um), L 0.15
     - about 0.23% of R_hp at vg_hp of 1.05 to 1.34 V. Its gate and channel charge pull the
       lock down across supply where R_gp's switch pushes it up, so it is three times the size of
       its first cut (``doc/supply_split.rst``, attempt 4)
   * - R_gp switch
     - pfet_01v8, W 5 (5 fingers of 1 um), L 0.25
     - about 1.3% of R_gp, small for its gate charge. Standard Vt at L 0.25 leaks little at
       ff, 85 C, and its ff model is stronger than its tt
   * - replica and amplifier devices
     - L 4 for mirrors, pairs and loads
     - gain and matching, since 0.1 mV of offset is about 1% of the replica's Ron

The loops set the resistance of one finger, so each switch's share of its branch is set by its number
of fingers alone.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports, in order
     - use
   * - ``switch_bias``
     - vdd vss vg_hp vg_gp
     - vg_hp is the on-level of the R_hp switch's gate, referred to vss. vg_gp is the on-level
       of the R_gp switch's gate, referred to vdd.
   * - ``driver``
     - vdd vss vg_hp vg_gp hp gp sel_hp sel_gp_b
     - hp high makes R_hp conduct (sel_hp at vg_hp, else vss). gp high makes R_gp conduct
       (sel_gp_b at vg_gp, else vdd).
   * - ``rswitch``
     - vdd vss sel_hp sel_gp_b hp_low gp_high
     - The two switches.

Results
-------

Every figure below comes from the schematics of ``switch_bias``, ``driver`` and ``rswitch`` with
no wire loads, with the nine-finger R_hp switch and the loops at four times the signal (commit
82459a5; ``make switch-ron`` and ``make switch-bias`` outside CI). The corners are those of the
limits file and the four crossings of ``benches/crossings.toml``.

Branch resistance across supply
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make switch-ron`` runs ``benches/switch_ron.sp`` at the three corners and the four crossings. The
deck holds two copies of both branches, one at 1.62 V and one at 1.98 V, each with its switches
turned on through the driver from its own ``switch_bias``, and vf held at vdd/2. Each branch's
resistance is vf over its current. The switch's share is the branch less the resistor alone. The
move is the change of branch resistance from 1.62 to 1.98 V, in ppm of the branch, and the target
is at most 50 ppm. Note that ff_1v62_85 and ff_1v98_85 differ only in the supply, which the deck
sets itself, so their figures are the same run. The table is ``make switch-ron`` at commit 82459a5, with the
R_hp switch of nine fingers (attempt 4 of ``doc/supply_split.rst``) and the loops at four times the signal.

.. list-table::
   :header-rows: 1

   * - corner
     - R_hp switch at 1.62 V, ohm (share)
     - R_hp move, ppm
     - R_gp switch at 1.62 V, ohm (share)
     - R_gp move, ppm
   * - tt_1v80_27
     - 437.7 (0.221%)
     - -1.77
     - 2614.3 (1.184%)
     - -4.50
   * - ss_1v62_m40
     - 431.3 (0.200%)
     - -2.04
     - 2812.8 (1.077%)
     - -3.85
   * - ff_1v98_85
     - 420.9 (0.237%)
     - -1.49
     - 2392.7 (1.270%)
     - -10.01
   * - ss_1v62_85
     - 476.1 (0.207%)
     - -1.29
     - 3155.3 (1.082%)
     - -5.44
   * - ff_1v62_85
     - 420.9 (0.237%)
     - -1.49
     - 2392.7 (1.270%)
     - -10.01
   * - ff_1v98_85_passives_high
     - 569.2 (0.240%)
     - -2.43
     - 3145.7 (1.265%)
     - -11.34
   * - ss_1v62_m40_passives_low
     - 337.1 (0.208%)
     - -1.30
     - 2175.1 (1.100%)
     - -0.56

Both branches meet the 50 ppm target at every corner and crossing, with the switches held still.

The same deck also weakens each gate of the 1.62 V copy by 1 mV from the level that its loop sets
and prints the change of the branch. R_hp moves by 2.5 to 6.1 ppm per mV and R_gp by 23.7 to
34.5 ppm per mV across the corners and crossings.

Start-up, stability and current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make switch-bias`` runs ``benches/switch_bias.sp`` at the three corners and the four crossings.
The supply ramps from 0 to the corner's vdd in 10 us through 1 ohm, with the driver, the switches
and both resistors to vf at vdd/2 as the load. The settling time runs from the start of the ramp to
the last time that the level leaves 1 mV of its value at 545 us. At 550 us, 20 nA steps into
each level. The table gives the peak move, the move left 100 us later, and any swing past that
final level as a share of the peak (ringing). The block current is the mean from 540 to 545 us.

.. list-table::
   :header-rows: 1

   * - corner
     - vg_hp, V
     - vdd - vg_gp, V
     - settling hp / gp, us
     - step hp: peak / left / ringing
     - step gp: peak / left / ringing
     - current, uA
   * - tt_1v80_27
     - 1.179
     - 1.232
     - 157.2 / 154.5
     - 1.56 / 0.18 mV / 0%
     - 1.68 / 0.14 mV / 0%
     - 6.89
   * - ss_1v62_m40
     - 1.183
     - 1.303
     - 180.8 / 211.7
     - 1.61 / 0.16 mV / 0%
     - 1.64 / 0.16 mV / 0%
     - 5.59
   * - ff_1v98_85
     - 1.210
     - 1.172
     - 130.7 / 87.9
     - 1.46 / 0.19 mV / 0%
     - 1.63 / 0.22 mV / 0%
     - 8.53
   * - ss_1v62_85
     - 1.295
     - 1.153
     - 190.9 / 134.5
     - 1.71 / 0.27 mV / 0%
     - 1.62 / 0.10 mV / 0%
     - 7.30
   * - ff_1v62_85
     - 1.209
     - 1.170
     - 139.6 / 91.8
     - 1.50 / 0.21 mV / 0%
     - 1.70 / 0.25 mV / 0%
     - 8.16
   * - ff_1v98_85_passives_high
     - 1.052
     - 1.058
     - 156.0 / 129.2
     - 1.82 / 0.16 mV / 0%
     - 2.02 / 0.24 mV / 0%
     - 6.22
   * - ss_1v62_m40_passives_low
     - 1.337
     - 1.406
     - 149.8 / 157.2
     - 1.29 / 0.19 mV / 0%
     - 1.28 / 0.17 mV / 0%
     - 7.79

The same target then runs the deck with a 400 us ramp (``--at ramp=400u``) at the three corners
and the four crossings. Every level settles within 1 mV by 308 to 512 us, that is at most 112 us
after the ramp ends.

Under switching
^^^^^^^^^^^^^^^

From 650 us the deck drives hp and gp with 2 MHz pulses of 250 ns through 2 kohm, the gp pulse
15.6 ns after the hp pulse. It reports the mean move of each level between 680 and 700 us against
its level before switching, and the pulse width at each switch gate against the input's. The third
run of ``make switch-bias`` gives both supply ends of each corner (``--at vdd=1.62,1.98``).

.. list-table::
   :header-rows: 1

   * - corner, supply
     - vg_hp move, mV
     - vg_gp move, mV
     - width hp / gp, ps
   * - tt_1v80_27, 1.62 V
     - -0.63
     - +0.69
     - +7.0 / -30.0
   * - tt_1v80_27, 1.98 V
     - -0.59
     - +0.57
     - +3.2 / -43.3
   * - ss_1v62_m40, 1.62 V
     - -0.54
     - +0.68
     - -5.8 / -24.4
   * - ss_1v62_m40, 1.98 V
     - -0.48
     - +0.49
     - -37.5 / -38.3
   * - ff_1v98_85, 1.62 V
     - -0.64
     - +1.45
     - -8.9 / -34.9
   * - ff_1v98_85, 1.98 V
     - -0.60
     - +1.24
     - -22.9 / -44.2

The ripple on vg_hp is 2.1 to 3.0 mV and on vg_gp 1.4 to 2.0 mV peak to peak at the three corners.
The levels move under switching by under 1.5 mV, and by at most 0.21 mV more at 1.62 V than at
1.98 V, which with the gate sensitivities above is under 7 ppm of either branch. The pulses narrow
from 1.62 to 1.98 V by 4 to 32 ps (R_hp) and 9 to 14 ps (R_gp), as in the divider's own runs
(``doc/supply_split.rst``).

Leakage
^^^^^^^

``benches/leakage.sp`` drives the switches off through the driver from ``switch_bias`` and reads
the leakage into vf from the divider's switches, the row ``f2v_leakage`` of ``signoff/nosto.toml``:
0.0030, 0.0024 and 0.0338 nA at tt, ss and ff against at most 0.2 nA (bench log of the clean-clone
CI of ce75d17, schematic; the spec check does not reach the row, ``nosto:spec:run``).

Under mismatch
^^^^^^^^^^^^^^

The first cut held each replica at one unit of current across one or two poly segments, 9 to 10 mV,
and under mismatch its levels spread by 0.4 V over five samples, one of which put vg_hp at the rail
(``doc/supply_split.rst``, the drive path under mismatch). At four times the signal the five
samples' levels lie from 1.09 to 1.46 V (vg_hp) and 1.15 to 1.24 V (vdd - vg_gp), none at a rail,
and each moves by at most 19 mV from 1.62 to 1.98 V (the gate-level measures of ``lock_supply``,
six-finger R_hp switch, outside CI).

What is not met
---------------

* ``switch_ron`` holds the switches still. The effect of the gate charge under switching on the
  branch is only estimated above, from the level's move and the gate sensitivity; the lock across
  supply with the divider (``lock_supply``) is the figure that judges it.
* vg_hp reaches 1.46 V at 1.62 V in one mismatch sample, 0.16 V under the supply, where the
  output pull-up starts to leave saturation; that sample's level moves by 19 mV across supply.
* The levels settle in about 90 to 210 us after a 10 us supply ramp, which is short against the
  loop's settling from power-up but not against the start-up row's 5 us to a running SC clock.
  That row does not depend on the switch resistance.
* The block draws 5.6 to 8.5 uA at the three corners, inside ``supply_current``.
* The cells are not drawn, so ``signoff/f2v.toml`` keeps its supply row open on the schematic.
