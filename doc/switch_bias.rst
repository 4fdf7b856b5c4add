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
no wire loads. The branch resistances are those of the present switches. The gate level, start-up,
load step and switching figures further down were made with the earlier switches (W 6 and W 20 with
their dummies, at commit f1c7c2e), whose gates load the levels four times as much, and have not
been run again. The corners are those of the limits file and the four crossings of
``benches/crossings.toml``.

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
     - 1.157
     - 1.214
     - 156.8 / 159.1
     - 1.75 / 0.68 mV / 0%
     - 2.06 / 0.58 mV / 0%
     - 3.65
   * - ss_1v62_m40
     - 1.161
     - 1.276
     - 177.8 / 211.6
     - 1.79 / 0.62 mV / 0%
     - 1.95 / 0.77 mV / 0%
     - 2.92
   * - ff_1v98_85
     - 1.187
     - 1.160
     - 131.5 / 86.6
     - 1.66 / 0.74 mV / 0%
     - 2.15 / 0.95 mV / 0%
     - 4.55
   * - ss_1v62_85
     - 1.262
     - 1.121
     - 187.8 / 137.4
     - 1.90 / 0.90 mV / 0%
     - 1.94 / 0.43 mV / 0%
     - 3.83
   * - ff_1v62_85
     - 1.187
     - 1.159
     - 139.9 / 87.3
     - 1.71 / 0.81 mV / 0%
     - 2.26 / 1.06 mV / 0%
     - 4.30
   * - ff_1v98_85_passives_high
     - 1.033
     - 1.045
     - 159.1 / 126.6
     - 2.01 / 0.63 mV / 0%
     - 2.54 / 1.02 mV / 0%
     - 3.34
   * - ss_1v62_m40_passives_low
     - 1.308
     - 1.374
     - 144.5 / 154.3
     - 1.48 / 0.71 mV / 0%
     - 1.62 / 0.85 mV / 0%
     - 4.05

The same target then runs the deck with a 400 us ramp (``--at ramp=400u``) at the three corners
and the four crossings. Every level starts and settles within 1 mV by 305 to 497 us, that is at
most 97 us after the ramp ends.

Under switching
^^^^^^^^^^^^^^^

From 650 us the deck drives hp and gp with 2 MHz pulses of 250 ns through 2 kohm, the gp pulse
15.6 ns after the hp pulse. It reports the mean move of each level between 680 and 700 us against
its level before switching, the pulse width at each switch gate against the input's, and the
skew between the switch turning off and its dummy turning on (negative when the switch goes
first). The third run of ``make switch-bias`` gives both supply ends of each corner
(``--at vdd=1.62,1.98``).

.. list-table::
   :header-rows: 1

   * - corner, supply
     - vg_hp move, mV
     - vg_gp move, mV
     - width hp / gp, ps
     - turn-off skew hp / gp, ps
   * - tt_1v80_27, 1.62 V
     - -1.96
     - +4.80
     - -34.6 / -129.4
     - -3.0 / -89.0
   * - tt_1v80_27, 1.98 V
     - -1.82
     - +4.07
     - -43.1 / -141.5
     - -36.8 / -111.7
   * - ss_1v62_m40, 1.62 V
     - -1.68
     - +5.07
     - -37.6 / -156.6
     - -3.8 / -97.3
   * - ss_1v62_m40, 1.98 V
     - -1.53
     - +3.61
     - -50.4 / -147.3
     - -49.2 / -115.3
   * - ff_1v98_85, 1.62 V
     - -2.22
     - +7.76
     - -29.7 / -125.6
     - +6.4 / -89.3
   * - ff_1v98_85, 1.98 V
     - -2.06
     - +6.88
     - -40.7 / -135.3
     - -23.8 / -109.5

The ripple on vg_hp is 2.2 to 3.1 mV and on vg_gp 3.2 to 4.0 mV peak to peak at every corner and
crossing.

The move of vg_gp under switching is larger at 1.62 V than at 1.98 V by 0.73 mV at tt, 1.46 mV at
ss and 0.88 mV at ff, and that of vg_hp by 0.14 to 0.16 mV. With the gate sensitivities above,
that adds about 5.7, 13.7 and 5.7 ppm to the R_gp move and about 0.5 ppm to the R_hp move, each
raising the branch at 1.62 V. This is an estimate from the two benches, not a run of a switching
branch. Added to the held figures, it gives about -8, -17 and -12 ppm for R_gp at tt, ss and ff.

Leakage
^^^^^^^

``benches/leakage.sp`` now drives the switches off through the driver from ``switch_bias``, and
instantiates the divider with its four select ports (sel_hp sel_hp_b sel_gp sel_gp_b). The divider
in ``spice/f2v.spice`` still has the two select ports of the earlier switches, so the deck cannot
run on the committed netlists. With a working copy of the divider given the four ports (run with
``--schematic``), it read 0.0058, 0.0049 and 0.071 nA at tt, ss and ff against the limit of
0.2 nA. The switch paths were 0.028 nA (R_hp) and 0.034 nA (R_gp) at ff, 85 C, 1.98 V.

What is not met
---------------

* The divider (``spice/f2v.spice``), the top level (``spice/nosto_analog.spice``) and the benches
  that instantiate the driver or the switches still use the earlier ports. Until they take the
  ports above and an instance of ``switch_bias``, every bench that runs the divider fails, and
  the leakage row cannot run. The drawn divider must follow, with its extraction.
* ``switch_ron`` holds the switches still. The effect of the gate charge under switching on the
  branch is only estimated above, from the level's move and the gate sensitivity.
* The pulse width at the switch gates changes across supply by 8.5, 12.8 and 11.0 ps for R_hp and
  12.1, 9.3 and 9.7 ps for R_gp (tt, ss, ff). The lock across supply with the divider is the
  figure that judges this, and it has not been run with these cells.
* The R_gp dummy turns on 73 to 155 ps after its switch turns off. The R_hp dummy stays within
  50 ps of its switch.
* No mismatch run has been made. An amplifier offset of 0.1 mV moves Ron by about 1%, which the
  trim absorbs, but how that offset moves with the supply under mismatch is not known.
* The levels settle 87 to 212 us after a 10 us supply ramp, which is short against the loop's
  settling from power-up but not against the start-up row's 5 us to a running SC clock. That row
  does not depend on the switch resistance.
* The block draws 2.9 to 4.6 uA, which the supply-current bench must include.
* The cells are not drawn.
