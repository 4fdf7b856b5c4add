Design review
=============

The plan was reviewed before design work began, by reading and hand calculation, against the
specification alone. A second reading of the plan added the cases marked S1 to S3. Each finding is
listed with the case that shows it, its severity, the fix that went into the design, and the test or
run that covers it. A cover marked *not built yet* stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both kit poly resistors rise with temperature (res_high_po +4.9e-4/K, res_generic_po
       +8.9e-4/K at tt), so a sum of their conductances drifts by 60,000 ppm over -40 to 85 C.
     - serious
     - R_gp sources into vf while R_hp sinks, so the drifts subtract. First order cancels at
       D_gp/R_gp = 0.55 D_hp/R_hp. A bow of about 8000 ppm remains after a linear trim.
     - ``make branches``: each branch's open-loop lock point at -40, 27 and 85 C, with the fitted
       coefficients and the predicted best-trim deviation, recorded in ``doc/branches.rst`` (18423
       ppm predicted, so the deviation rows are far from met).
   * - R2
     - A 1-bit first-order modulator near 1/2, 1/3 or 2/5 of full scale leaves a slow residue of up
       to half a packet, about 1000 ppm in 32 us windows.
     - serious
     - One pulse per 2 MHz cycle, n sixteenths wide, n from the code's top four bits plus the carry
       of a 12-bit accumulator.
     - Icarus test in ``tests/test_logic.tcl`` (density equals code/65536 exactly, one rising and one
       falling edge a cycle). Model settling cases near 1/2, 1/3 and 1/4: *not built yet*.
   * - R3
     - Branch currents depend on vf, so each pulse train is multiplied by the other's ripple. Code
       pair 30000 and 16610 beats at 61 Hz, 5200 ppm peak to peak with 1-bit streams.
     - serious
     - The 16-level quantizer of R2, and 100 pF on vf.
     - Model settling case at that pair: *not built yet*.
   * - R4
     - Edge charge (resistor substrate capacitance, switch injection, dead time) follows the code
       with 1-bit streams and moves the lock across supply by 600 to 1500 ppm.
     - serious
     - Exactly one pulse per cycle with n from 2 to 14, resistor switches at the rail ends with no
       dead time, driven from clk32 flip-flops through matched buffers.
     - ``lock_supply`` bench at fixed pulse widths with the drivers in place. ``make selections``
       at two further pulse-width pairs and fully on, recorded in ``doc/selections.rst``.
   * - R5
     - A plainly starved ring gives K_vco of 84 to 170 MHz/V, so the loop time constant falls
       below 0.4 ms, or a large floor current stops the ring from tuning 25% down.
     - serious
     - Fixed share from ibias at most half the lock current, and a source-degenerated vctl branch
       for K_vco near 50 MHz/V. R_in C_int sized from the simulated K_vco.
     - ``ring_tuning`` prints K_vco at lock at every corner. ``loop_corners`` holds the time constant
       between 0.4 and 1.6 ms.
   * - R6
     - Forty flip-flops at 32 MHz draw about 35 uA, not the 8 uA budgeted.
     - serious
     - The accumulators run on a clock gated to once per 2 MHz cycle.
     - ``supply_current`` with the logic as the kit's standard cells. Flow power report: *not built
       yet*.
   * - R7
     - A closed loop on transistors can't resolve its lock point in a CI-sized run with 1-bit
       streams.
     - serious
     - 16-level quantizer, frequency over whole 16-cycle windows after vf settles, each modulator's
       residue taken out by regression on its known state, lock from two restoring slopes.
     - ``loop`` bench. CPU time per bench is recorded in ``doc/cpu_time.rst``.
   * - R8
     - A reset that stops the counter with R_hp on winds vctl to a rail in 0.15 ms.
     - minor
     - Reset holds both branches off and clk_sc low, so the capacitor sits on vdd, off vf.
     - ``startup`` asserts and releases reset. Model reset case: *not built yet*.
   * - R9
     - Switch Ron across supply, offset drift and vf ripple were understated, and three
       non-overlap copies could not serve four inputs.
     - minor
     - Switches sized to 0.05% of their branch, with equal Ron/R. Two non-overlap copies, for the
       capacitor and the chopper.
     - ``lock_supply``.
   * - S1
     - vf takes about 20 us to settle but a balance run lasts 8 us. If balance means vf returns to
       its start, an offset change reads 110 ppm for a true 980 ppm. If it means zero net charge from
       a preset vf, it reads 6200 ppm.
     - serious
     - Lock is the frequency at which vf repeats over two chopper periods and the net charge into
       C_int is zero. Each trial frequency runs from two starting values of vf, and the fixed point
       of vf and the charge there are solved from the pair.
     - ``lock_supply`` (``scripts/openloop.tcl``, tested in ``tests/test_measure.tcl``). The model's
       use of the same definition: *not built yet*.
   * - S2
     - A supply-dependent skew of the switch drivers (50 ps) moves the lock by 850 ppm, and a bench
       fed from an ideal source would not see it.
     - serious
     - The open-loop benches drive the F2V through the RTL flip-flops (in d_cosim) and the
       transistor switch drivers, at the tested supply and temperature.
     - ``lock_supply``. The model's toggling extraction: *not built yet*.
   * - S3
     - A trim that centres the temperature bow on 32 MHz puts the typical die about 3900 ppm high at
       27 C and fails the lock row, while 32 MHz at 25 and 85 C puts -40 C 16000 ppm low.
     - serious
     - The model's trim will set f(27 C) to 32 MHz and place f(85 C) below it by the known bow, so
       that f(-40 C) equals f(85 C). The first-cut trim on transistors sets 32 MHz at 25 and 85 C.
     - ``loop_typical`` with the first-cut trim. The model's trim and the deviation row: *not built
       yet*.
