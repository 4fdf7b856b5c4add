Start-up and reset
==================

The loop's bias has no self-biased block. Its current comes from the SoC, and the ring runs at
any control voltage, because a fixed share of the bias current always starves it. What sets the
start-up time is therefore where vctl sits when reset is released, and that is set by vref, the
integrator's virtual ground and vf.

The switches' gate levels (``switch_bias``) do bias themselves, through a start-up circuit, and
settle within 1 mV 157 and 155 us after a 10 us supply ramp at tt (``make switch-bias`` at
commit 82459a5, schematic). They do not set
the start-up time, because the ring and the SC clock run whatever the switches' gate levels are:
the start-up row read 2.66 to 2.88 us with them in place (.ci/run on a clean clone of 315b72d).

Precharge during reset
----------------------

Without help, vref lags the supply by its 500 kohm arms with 10 pF (about 2.6 us), and vf starts at
0 V behind 100 pF. The ``precharge`` cell holds both at mid-supply while rst_n is low:

.. list-table::
   :header-rows: 1

   * - Device
     - Duty
   * - M3, R1, R2, M4
     - A 2 x 2.5 kohm res_high_po divider on vf, switched at both rail ends by L 0.5 um devices,
       which leak picoamperes into vf when off
   * - M5, M6
     - A low-Vt transmission gate from vf to vref
   * - M1, M2
     - The reset inverter for the NMOS gates

The divider draws 0.3 to 0.5 mA, but only while reset is asserted. When rst_n rises, the
divider opens and vref returns to the F2V's own divider. In operation vf and vref differ by
millivolts, so the open gate leaks almost nothing between them.

At power-up C_int is empty, so vctl follows the virtual ground, which follows vref. During reset
vf equals vref, so no current flows in R_in, but both sit at the divider's tap, which differs from
the F2V's own vref. In a reset during operation the virtual ground follows vref and C_int
carries vctl by the same amount, so the frequency is not held while reset lasts, and the loop
must lock again after release. No bench runs a reset during operation on transistors; the model
leaves the precharge cell out.

Start-up bench
--------------

``benches/startup.tcl`` runs the whole circuit from a supply ramp of 1 us, with the bias current
ramping alongside and rst_n released through 1 kohm 0.5 us after the ramp ends. The codes and the
bank are the production trim, read from ``trim/production.txt``. The logic is the RTL in
co-simulation, and its four outputs are registered once more by the kit's ``dfxtp_1`` in
transistors (``benches/loads/pulse_flops.spice``), so the switch drivers and the non-overlap
generators see real cell edges at the corner. The figure ``clock_us`` is the time from the start
of the ramp to the second rising edge of the capacitor's dump phase (sc_high) after the release.

The transient takes steps of at most 1 ns and stops at that second edge. Two XSPICE toggle
flip-flops behind an ADC bridge count the rises of sc_high after the release, and the control
block's ``stop when`` ends the run when the count reaches two. The bridge only reads the node and
loads nothing in the circuit. A start-up that never reaches the second edge runs on to 5.5 us, and
its measure then fails, which fails the bench.

The following figures come from the schematic with the divider and the integrator extracted, in
runs outside CI, made by ``signoff sim signoff/nosto.toml startup --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - vctl at release (V)
     - vref at release (V)
     - vf at release (V)
     - vdd/2 (V)
     - Ring at release (MHz)
     - clock_us (limit 5)
   * - tt_1v80_27
     - 0.400
     - 0.878
     - 0.879
     - 0.90
     - 13.6
     - 2.888
   * - ss_1v62_m40
     - 0.262
     - 0.744
     - 0.749
     - 0.81
     - 10.6
     - 3.201
   * - ff_1v98_85
     - 0.437
     - 0.989
     - 0.989
     - 0.99
     - 14.2
     - 2.898

The bench before the step limit and the stop (steps of at most 0.1 ns, a fixed 5.5 us) gave
2.888, 3.203 and 2.897 us in the same runs, so the change moves the figure by at most 2 ns.
``doc/cpu_time.rst`` gives the times. In these runs vctl lies 0.48 to 0.55 V below vref at the
release, so the ring starts near 11 to 14 MHz and its rise toward lock is part of the figure.

At ss, -40 C the divider's switches conduct only once the supply passes about 1.2 V, so vf is
still 8% short of mid-supply at the release. It reaches mid-supply within about 0.3 us.
