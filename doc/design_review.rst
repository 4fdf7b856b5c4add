Design review
=============

The plan was reviewed before design work began, by reading and hand calculation, against the
specification alone. A second reading of the plan added the cases marked S1 to S3, a review of the
first cut the cases C1 to C8, a review of the temperature and layout changes T1 to T6, and a review
of the built specification E1 to E18, of which E1 to E5, E14 to E16 and E18 are repaired here. Each finding is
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
       coefficients and the predicted best-trim deviation, recorded in ``doc/branches.rst`` (8326 ppm
       predicted at tt, 8486 at ss and 8298 at ff on the extracted divider, so the deviation rows
       are out of reach with this pair).
   * - R2
     - A 1-bit first-order modulator near 1/2, 1/3 or 2/5 of full scale leaves a slow residue of up
       to half a packet, about 1000 ppm in 32 us windows.
     - serious
     - One pulse per 2 MHz cycle, n sixteenths wide, n from the code's top four bits plus the carry
       of a 12-bit accumulator.
     - Icarus test in ``tests/test_logic.tcl`` and the ``logic_bench`` row around the model (density
       equals code/65536 exactly over 4096 cycles, one rising and one falling edge a cycle). The
       ``settling`` row's cases within 50 LSB of 1/2, 1/3 and 1/4 in ``model_loop`` at every corner
       (``doc/model.rst``).
   * - R3
     - Branch currents depend on vf, so each pulse train is multiplied by the other's ripple. Code
       pair 30000 and 16610 beats at 61 Hz, 5200 ppm peak to peak with 1-bit streams.
     - serious
     - The 16-level quantizer of R2, and 100 pF on vf.
     - The ``settling`` row's cases at that pair and at code_hp exactly twice code_gp, in
       ``model_loop`` at every corner, with vf-dependent branch currents and the real pulse trains.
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
     - ``startup`` asserts and releases reset. ``model_loop`` runs a reset of 100 us during
       operation and a power-up with C_int empty at every corner and prints the time back within
       500 ppm (``doc/model.rst``); ``logic_bench`` checks that every output is low within one
       period of a reset during operation.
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
       of vf and the charge there are solved from the pair. The bench takes that charge as the
       integral of the current through R_in, which leaves out any other charge into the virtual
       ground; one of two candidate causes of the open ``loop_typical``
       (``doc/design_failures.rst``), not changed yet. The integrator starts at its own offset, since a preset start left its virtual
       ground away from vref for most of the window.
     - ``lock_supply`` (``scripts/openloop.tcl``, tested in ``tests/test_measure.tcl``). The model
       finds its open-loop lock by the same method (``model::open_lock``) for ``model_agreement``.
   * - S2
     - A supply-dependent skew of the switch drivers (50 ps) moves the lock by 850 ppm, and a bench
       fed from an ideal source would not see it.
     - serious
     - The open-loop benches drive the F2V through the RTL flip-flops (in d_cosim) and the
       transistor switch drivers, at the tested supply and temperature.
     - ``lock_supply``. The model's toggling runs (``scripts/extract.tcl``) drive the divider the
       same way at each corner and temperature.
   * - S3
     - A trim that centres the temperature bow on 32 MHz puts the typical die about 3900 ppm high at
       27 C and fails the lock row, while 32 MHz at 25 and 85 C puts -40 C 16000 ppm low.
     - serious
     - The trim sets f(27 C) to 32 MHz and f(-40 C) equal to f(85 C). On transistors (``make
       trim``) it measures the lock planes at -40, 27 and 85 C at fixed pulse widths.
     - ``make trim`` is the model's: f(27 C) at 32 MHz and f(85 C) below it by the model's bow, so
       that f(-40 C) equals f(85 C), measured at 25 and 85 C (``doc/model.rst``). ``loop_typical``
       runs that trim on transistors, and ``model_loop`` trims each corner the same way for the
       ``deviation`` row.
   * - C1
     - The first cut's R_gp switch (30 um x 0.15 um pfet_01v8) leaks 17 nA at tt, 85 C and about 200
       nA at ff, 85 C into vf through R_gp, which bends the 85 C lock and most of the first branch
       run's 18423 ppm.
     - serious
     - The R_gp switch is a high-Vt PMOS at L 0.15 um, two copies of W 5 um, and every device on vf
       or on a resistor's switched end is held to 0.2 nA of leakage at ff, 85 C, 1.98 V.
     - ``f2v_leakage``, a row of the project's own at every corner (``benches/leakage.sp``), and the
       branch runs at tt, ss and ff in ``doc/branches.rst``.
   * - C2
     - The switch drain junctions on hp_low and gp_high are not ratiometric, so the edge charge per
       cycle over vdd moves by 1100 to 1400 ppm across supply against 150 ppm booked.
     - serious
     - Each switch sized by leakage, edge charge and Ron together (Ron about 0.1% of its branch).
     - ``make edge-charge``, the edge charge alone across supply at tt, ss and ff, recorded in
       ``doc/selections.rst``; ``lock_supply`` at tt, ss and ff and at the crossings
       (``doc/crossings.rst``); ``make supply-split``, the drawn divider's share of the shift. Still
       unmet at ff (``signoff/pending``).
   * - C3
     - res_generic_po has no substrate capacitance in the PDK's models, about 200 fF behind R_gp,
       which moves the lock by about 12% at fixed codes.
     - serious
     - The estimate stood in the schematic until the divider was drawn. Magic's extraction gives
       resistor bodies no capacitance either, so ``layout/body_capacitance.tcl`` adds each segment's
       body to the extracted divider that every bench simulates.
     - Every bench that holds the divider, on the extracted netlist (``doc/layout.rst``).
   * - C4
     - VREF lags the supply at start-up (2.6 us with 516 kohm and 10 pF), so vctl is near 0.34 V at
       reset release and the ring starts slowly at ss.
     - serious
     - A precharge cell brings VREF and vf to mid-supply during reset.
     - ``startup`` at every corner and at the crossings, which prints vref, vf and vctl at release.
   * - C5
     - The chopper's dead time and injection were taken to set the residual offset under mismatch
       (-1588 to +381 uV).
     - serious
     - The figure was mostly the bench reading vref's settling as offset. The OTA's cascodes, which
       sit outside the choppers, were brought into saturation, and the output and mirror choppers
       are make-before-break. On the drawn cell, the chopper clock tracks were moved away from the
       pair's gate tracks behind a vss shield.
     - ``integrator_offset``, a row of the project's own over five fixed-seed samples on the
       extracted integrator (``benches/integrator_chop.sp``), which prints the offset before and
       after chopping.
   * - C6
     - Benches used ideal clocks, edges, loads and bias.
     - serious
     - One include per neighbour in ``benches/loads``: the bias block, the chopper's phase cell, the
       divider in reset, the ring as vctl's load. The start-up and supply benches run the production
       trim.
     - ``integrator_ac``, ``integrator_chop``, ``startup``, ``supply_current``, ``lock_supply``. The
       drawn cells' own configurations hold only drawn cells, so their benches use bench sources
       with real edges and source impedances.
   * - C7
     - The ring's gain at the ss lock was 28.6 MHz/V, which gave 2.08 ms at ss.
     - serious
     - The ring's vctl branch was flattened and its gain raised, and each corner runs the code pair
       that locks nearest 32 MHz there, chosen by ``make corner-codes`` outside CI.
     - ``ring_tuning`` prints K_vco at lock at every corner, and ``loop_corners`` holds tau.
   * - C8
     - The residue removal was never exercised, the open-loop lock had no known-answer test, and
       some documents said more than was run.
     - minor
     - Tests with a residue code (dropping the residue or shifting it by one window fails them), a
       known-answer lock from net charge, garbled and non-finite inputs, and both orders of the bank
       prediction. The documents name the command of each run outside CI.
     - ``make test``.
   * - T1
     - The curvature correction from head-rich segments rests on an older model set that signoff
       does not simulate, so the drawn divider would lose it.
     - serious
     - The correction is dropped. The bow of about 8200 ppm is this pair's floor in these models,
       and the deviation row goes the out-of-reach way.
     - ``make branches`` at tt, ss and ff with three recorded attempts in ``doc/branches.rst``.
   * - T2
     - The typical trim sat at code_hp 0.71 of full scale, so the trim at ss would pass 7/8.
     - serious
     - R_hp and R_gp were scaled so that the typical trim lands near 1/2.
     - The model's trim in ``model_loop`` at every corner: code_hp 35996, 44770 and 28551 at tt,
       ss and ff (signoff sim of ``model_loop``, 2026-12-23), inside 8192 to 57344. The trim that
       ``make branches`` solves on transistor planes at -40, 27 and 85 C needs 71024 at ss
       (``doc/branches.rst``), because the -40 C plane there has a -0.30 MHz intercept; the model's
       trim does not measure -40 C.
   * - T3
     - A long-gate or high-Vt R_gp switch brings channel charge whose share of the packet moves with
       vdd, 7300 to 12600 ppm across supply.
     - serious
     - The high-Vt switch is kept narrow (two copies of W 5 um), since its charge shrinks with W.
     - ``make edge-charge`` and ``lock_supply``.
   * - T4
     - Other devices on vf must meet the leakage budget too.
     - minor
     - The capacitor switches are standard-Vt at L 0.3 um.
     - ``f2v_leakage`` covers every device on vf.
   * - T5
     - A time constant of 2.08 ms at ss leaves about 900 ppm of a 1% step after 5 ms.
     - serious
     - R_in C_int and K_vco set so that tau lies between 0.5 and 1.2 ms at every corner.
     - ``loop_corners``. The model's settling row: *not built yet*.
   * - T6
     - The divider had no row of its own.
     - minor
     - ``signoff/f2v.toml`` carries lock_point_supply on the drawn divider and integrator at tt, ss
       and ff at 27 C.
     - ``signoff run signoff/f2v.toml``.
   * - E1
     - The R_gp switch's Ron moves with the supply (pfet_01v8_hvt W 10 L 0.15 at ff reads 960 to
       700 ohm from 1.62 to 1.98 V), and nothing cancels it: -2263 ppm of the lock at ff, 27 C.
     - serious
     - ``switch_bias`` sets each switch's on-gate level from a replica loop on a segment of its own
       poly, so that Ron is a fixed share of its resistor (``doc/switch_bias.rst``). No hvt device
       at L 0.15.
     - ``make switch-ron``: at most 2.4 ppm (R_hp) and 11.3 ppm (R_gp) of each branch across
       supply at the corners and crossings, schematic.
       ``make held-split``: each branch's Ron share under 25 ppm (``doc/supply_split.rst``).
   * - E2
     - gp_high and hp_low couple by 13.2 fF and switch at the same clk32 edge.
     - serious
     - R_gp's pulse starts half a clk32 period after R_hp's, and the SC phase edges fall on
       sixteenths 15 and 1, so no two edges coincide. The two switched ends are drawn 28 um apart.
     - The logic tests and ``logic_bench`` (clk_sc, clk_chop and both pulses sixteenth by
       sixteenth), ``layout/coupling.tcl`` in ``make layout`` (no capacitor between the nets).
   * - E3
     - Switch edge charge moves the lock by -150 to -304 ppm (R_hp) and +715 ppm (R_gp).
     - serious
     - Half-width dummies were built and measured, and removed: with fixed gate levels they added
       to the edge charge (``doc/design_failures.rst``). The switches are small instead, and the
       R_hp switch has nine fingers, so that its edge charge offsets part of R_gp's (attempt 4 of
       ``doc/supply_split.rst``).
     - ``make held-split``. The edges are now the largest open cause of ``lock_point_supply``
       (``signoff/pending``).
   * - E4
     - The SC charge switch is weak at ss, -40 C, 1.62 V (packet -951 ppm across supply).
     - serious
     - A PMOS charge switch of W 1 L 0.3 with a half-width dummy, sized for the two-sixteenth charge
       phase.
     - ``make held-split``, packet column.
   * - E5
     - vref's arms are AABB between dummies.
     - minor
     - The arms are drawn A B B A four times, with R_hp beside them.
     - ``signoff run signoff/f2v.toml`` (LVS), ``doc/layout.rst``.
   * - E14
     - The start-up bench takes about 1550 s a corner and CI sits on signoff's 30-minute time-out.
     - serious
     - The start-up run stops at the second SC clock edge after release with steps of at most
       1 ns, and ``lock_supply`` shares one fine bracket between both supplies, in windows of one
       chopper period.
     - ``doc/cpu_time.rst``. The open-loop windows are one chopper period and the supply lock
       takes ten runs a sample. The whole CI still took 43.4 minutes at commit ce75d17 (51 at
       315b72d), with 18553 s of processor time, and ``review_ci_time`` in ``signoff/pending``
       keeps it open.
   * - E15
     - ``layout/place.tcl`` was a two-row placer with track assignment.
     - rules
     - Each layout script places and wires its own devices, with helpers for a device, a wire, a
       via and a pin only.
     - ``signoff run signoff/f2v.toml`` and ``signoff/integrator.toml`` (DRC, LVS, faults).
   * - E16
     - The log check let "is not a valid ... line", "Undefined parameter", "Too few parameters for
       subcircuit" and "interrupted due to error" pass.
     - serious
     - ``spice::check_log`` fails on each.
     - ``tests/test_spice.tcl``, one garbled deck and its log for each pattern in ``tests/cases``.
   * - E18
     - Documents said a reset in operation holds vctl; the model omits the precharge.
     - minor
     - Documents now say reset pulls vref and vctl to the precharge's tap.
     - No transistor bench; ``doc/startup.rst``.
