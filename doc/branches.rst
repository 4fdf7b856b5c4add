Resistor branches against temperature
=====================================

The lock frequency is the difference of two conductances, D_hp/R_hp - D_gp/R_gp, over the
effective packet. Both poly resistors rise with temperature in the kit's models, res_high_po by
about 500 ppm/K and res_generic_po by about 890 ppm/K, so the subtraction cancels the first order
when D_gp/R_gp is about 0.56 of D_hp/R_hp. The second orders do not cancel. With the kit's models
as signoff simulates them, the pair alone leaves a bow of about 8200 ppm peak to peak from -40 to
85 C after the best two-point trim. That bow is the floor of this pair, and the design is judged by
how close it comes to it at every corner.

Method
------

``make branches CORNER=NAME`` measures the open-loop lock point (see *Measuring the loop on
transistors*, section *Open-loop lock point*) at three code pairs, (32768, 16384), (36864, 16384)
and (32768, 20480), at -40, 27 and 85 C, at the corner's process, supply and passives. Every code
is a multiple of 4096, so each cycle carries one pulse of fixed width and every pulse edge is in
place. At each temperature the three locks give the plane f = a + b code_hp + c code_gp. The slope
b is the R_hp branch and -c the R_gp branch, and the table below gives them as the lock of each
branch alone at code 32768 and 20480. The intercept a holds what does not scale with either code,
such as leakage.

A quadratic in temperature is fitted through the logarithm of each branch about 27 C. The deviation
after the best two-point trim comes from weighting the two branches by every ratio from 0 to 2 and
taking the smallest peak-to-peak frequency change from -40 to 85 C. The intercept joins the R_hp
branch there, because it does not follow code_gp either. The bench also solves the trim
at its corner (32 MHz at 27 C, equal frequencies at -40 and 85 C), which checks the code range.

The pulses come from the logic's RTL through d_cosim bridges with fixed edges, not from the kit's
flip-flops on transistors, because the flip-flops make each run about eight times slower. A move
of the flip-flops' edges with temperature is therefore not in these figures. One picosecond of
pulse width is about 8 ppm of lock.

``F2V=PATH`` runs the same bench on another divider netlist. The attempts against the bow below
are kept in ``spice/attempts`` and run that way.

Results
-------

Each figure is from the extracted divider and integrator, in a run outside CI made by the command
named, with the open-loop bench that starts the integrator at its own offset (see
``doc/design_failures.rst``, *Open-loop bench measured the integrator's start*).

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_85
   * - R_hp branch at 27 C, MHz
     - 65.5601
     - 53.3889
     - 83.4100
   * - R_hp first order, ppm/K
     - -532.8
     - -790.2
     - -527.1
   * - R_hp second order, ppm/K\ :sup:`2`
     - -1.025
     - +2.733
     - -1.065
   * - R_gp branch at 27 C, MHz
     - 38.4343
     - 27.8236
     - 52.3889
   * - R_gp first order, ppm/K
     - -901.2
     - -946.6
     - -895.2
   * - R_gp second order, ppm/K\ :sup:`2`
     - -0.427
     - +0.209
     - -0.443
   * - intercept at -40, 27 and 85 C, MHz
     - 2.115, 2.122, 2.092
     - -0.301, 1.427, 1.507
     - 2.971, 2.917, 2.850
   * - best two-point trim, -40 to 85 C, ppm
     - 8326
     - 8486
     - 8298
   * - trim codes (code_hp, code_gp)
     - 35870, 22321
     - refused: code_hp 71024
     - 28090, 16583

The tt column comes from the nine locks of ``make trim``, which measures the same planes and prints
the same fit. The ss and ff columns come from ``make branches CORNER=ss_1v62_m40`` and
``make branches CORNER=ff_1v98_85``.

The branches follow the kit's sheet resistance. The logarithm of R_hp's branch bends by
-1.03 ppm/K\ :sup:`2` at tt and R_gp's by -0.43, against +1.09 and +0.45 for the logarithm of each
resistor alone in the kit's models. The typical trim lands at code_hp 35870, 0.55 of full scale.
At every corner the best two-point trim lies within 4% of the 8200 ppm floor.

The earlier branch runs, made with the bench that measured the integrator's start, gave 8292 (tt,
schematic), 8436 (ss) and 8296 ppm (ff) and put the intercept at -1.25 to -2.17 MHz at ff. That ff
intercept was the bench's: it is now +2.85 to +2.97 MHz, flat with temperature like tt's. At ss the
-40 C plane still stands apart. Its intercept is -0.30 MHz, against +1.43 and +1.51 MHz at 27 and
85 C, and it bends R_hp's fit to +2.73 ppm/K\ :sup:`2`. Something that follows neither code grows
in the cold at the slow corner. One candidate is the charge switch (a least-width standard-Vt PMOS
beside a low-Vt NMOS), which must finish charging the capacitor once the NMOS turns off near the
supply, so the packet follows the phase length. It was not isolated. The trim solved through the ss
planes needs code_hp 71024, outside 8192 to 57344, so the bench refuses it. At ff the trim lands at
code_hp 28090 and code_gp 16583, inside the range.

Attempts against the bow
------------------------

Each attempt uses only res_high_po and res_generic_po. res_xhigh_po and res_generic_pd show no
temperature coefficient in ngspice, which is a fault of the simulation, so they are never used to
flatten the curve. The transistor figures are the best two-point trim from -40 to 85 C from
``make branches CORNER=NAME F2V=PATH`` with the netlist named. The paper figures come from
``tclsh scripts/bow_paper.tcl``, which puts the kit's resistor coefficients alone through the same
fit (res_high_po body tc1 5.14e-4 and tc2 1.22e-6 about 30 C with a flat head of 409 ohm per
0.69 um segment, res_generic_po tc1 8.916e-4 and tc2 8.443e-7), with no switch, edge or
integrator.

.. list-table::
   :header-rows: 1

   * - attempt
     - netlist
     - best two-point trim on transistors, ppm
     - on paper, ppm
     - kept
   * - plain pair after the leakage repair: R_hp 4 x 104 um of res_high_po_0p69, R_gp 8 x 155 um of
       res_generic_po
     - ``spice/f2v.spice``
     - 8326 (tt), 8486 (ss), 8298 (ff)
     - 8200
     - yes
   * - head-rich R_hp: 97 x 3.22 um of res_high_po_0p69, so that a fifth of R_hp is in the
       segments' heads
     - ``spice/attempts/f2v_head_rich.spice``
     - 5637 (tt, with the earlier bench)
     - 5603
     - no
   * - R_gp with 30% of its resistance in res_high_po (2 x 68.2 um of res_high_po_0p69 after
       8 x 108.5 um of res_generic_po)
     - ``spice/attempts/f2v_mixed_gp.spice``
     - not run
     - 7988
     - no

The head of res_high_po carries no temperature coefficient in the model set that signoff
simulates, so a head-rich R_hp is flatter and the pair needs less subtraction. The kit's older model
set gives the same head tc1 -4.3e-4 and tc2 1.2e-5, which would bend R_hp the other way and make
the bow worse. The attempt therefore leans on a part of the model that the kit contradicts, and it
stays out of the product. On transistors at tt, with the bench that measured the integrator's start, it gave 5637 ppm, against 5603 on paper, and its
trim landed at code_hp 26789 and code_gp 13545.

Putting res_high_po in series with R_gp lowers R_gp's first order, so the pair needs more
subtraction, while R_gp's curvature grows. On paper the two nearly cancel and take 3% off the bow,
at the cost of about 20% more amplification of every other branch error, so the attempt stays out.
Its netlist has not been run on transistors.

The plain pair stays. The deviation row of the specification (at most 4000 ppm) is out of reach
with this pair in these models, and it stays in ``signoff/pending`` with the figures above.
