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

Each figure is from the schematic with estimated wire loads and the estimated substrate
capacitance of R_gp, in a run outside CI made by the command named.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_85
   * - R_hp branch at 27 C, MHz
     - 72.0266
     - 58.1422
     - 94.3961
   * - R_hp first order, ppm/K
     - -514.2
     - -806.8
     - -598.8
   * - R_hp second order, ppm/K\ :sup:`2`
     - -1.073
     - +3.289
     - -1.062
   * - R_gp branch at 27 C, MHz
     - 40.9961
     - 29.5141
     - 56.3049
   * - R_gp first order, ppm/K
     - -896.7
     - -949.3
     - -914.3
   * - R_gp second order, ppm/K\ :sup:`2`
     - -0.451
     - +0.231
     - -0.297
   * - intercept at -40, 27 and 85 C, MHz
     - 0.155, 0.146, 0.134
     - -2.187, -0.032, 0.060
     - -2.171, -1.700, -1.253
   * - best two-point trim, -40 to 85 C, ppm
     - 8292
     - 8436
     - 8296
   * - trim codes (code_hp, code_gp)
     - 33345, 20702
     - refused: code_hp 67327
     - 24990, 13927

The tt column comes from the nine locks of ``make trim``, which measures the same planes and prints
the same fit. The ss and ff columns come from ``make branches CORNER=ss_1v62_m40`` and
``make branches CORNER=ff_1v98_85``.

Both branches now follow the kit's sheet resistance. The logarithm of R_hp's branch bends by
-1.07 ppm/K\ :sup:`2` and R_gp's by -0.45, against +1.09 and +0.45 for the logarithm of each
resistor alone in the kit's models. The first cut's branch run bent R_hp by -2.51 and predicted
18423 ppm, because the R_gp switch leaked about 1% of the branch current into vf at 85 C. The typical trim lands at code_hp 33345, 0.51 of
full scale.

At every corner the best two-point trim lies within 3% of the 8200 ppm floor. At ss the -40 C
plane is not homogeneous in the codes. Its intercept is -2.19 MHz, against -0.03 and +0.06 MHz at
27 and 85 C, and it bends R_hp's fit to +3.29 ppm/K\ :sup:`2`. At ff the intercept is -1.25 to
-2.17 MHz at every temperature, so the effect is not a cold one alone. Something that follows
neither code, or a lock that is not linear in the codes, grows at the fast and slow corners. One
candidate is the charge switch (a least-width standard-Vt PMOS beside a low-Vt NMOS), which must
finish charging the capacitor once the NMOS turns off near the supply, so the packet follows the
phase length. It was not isolated. The trim solved through the ss planes needs code_hp 67327,
outside 8192 to 57344, so the bench refuses it. At 27 C alone the ss locks are about 12% below tt,
which would put code_hp near 38000. At ff the trim lands at code_hp 24990 and code_gp 13927, inside
the range.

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
     - 8292 (tt), 8436 (ss), 8296 (ff)
     - 8200
     - yes
   * - head-rich R_hp: 97 x 3.22 um of res_high_po_0p69, so that a fifth of R_hp is in the
       segments' heads
     - ``spice/attempts/f2v_head_rich.spice``
     - 5637 (tt)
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
stays out of the product. On transistors at tt it gives 5637 ppm, against 5603 on paper, and its
trim lands at code_hp 26789 and code_gp 13545.

Putting res_high_po in series with R_gp lowers R_gp's first order, so the pair needs more
subtraction, while R_gp's curvature grows. On paper the two nearly cancel and take 3% off the bow,
at the cost of about 20% more amplification of every other branch error, so the attempt stays out.
Its netlist has not been run on transistors.

The plain pair stays. The deviation row of the specification (at most 4000 ppm) is out of reach
with this pair in these models, and it stays in ``signoff/pending`` with the figures above.
