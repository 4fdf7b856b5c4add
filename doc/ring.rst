Ring oscillator
===============

The ring is five current-starved inverters with a 5-bit binary MIM bank on the stage nodes and a
two-inverter level restorer. Each stage is starved from both rails by mirrors of one summing
diode, whose current is a fixed share of the bias plus the output of a degenerated pair.

The pair compares vctl with a mid-supply tap (two 1.4 Mohm res_high_po arms). Its transistors are
low-Vt devices, W 4 um and L 1 um, with 110 kohm between their sources and 1 uA under each side.
Near the centre the pair's output current moves by about 1/(R + 2/gm) per volt, which the kit's
threshold spread hardly changes, and because the tap is ratiometric like vref, the lock sits near
the pair's balance wherever the bank centres the ring. The gain at lock (K_vco) is therefore
nearly the same at every corner. At the ends of the range the pair saturates, so the tuning range
is set by currents alone:

.. list-table::
   :header-rows: 1

   * - Share
     - Current
   * - Fixed, from ibias
     - 0.6 uA
   * - Pair output at vctl = vdd/2
     - 1.0 uA
   * - Pair output at the top of the range
     - 2.0 uA

The fixed share is 37.5% of the current at the centre, so the ring runs at any vctl and never
takes more than half of its lock current from the fixed share while the lock lies in the pair's
upper half. The starving mirrors carry twice the diode current.

Ring bench
----------

``benches/ring_tuning.tcl`` runs the ring with its own bias block, fed 1 uA from the bench, with
the OTA's bias input (``benches/loads/ota_bias_input.spice``) on the block's second output. It
searches the bank for the code that brackets 32 MHz at vctl = vdd/2, then sweeps vctl from 0.2 V
to vdd - 0.2 V with that code. K_vco is the slope at the 32 MHz crossing.

The figures below come from the schematic, in runs outside CI, made by
``signoff sim signoff/nosto.toml ring_tuning --corner CORNER`` for the three sign-off corners and
``signoff sim benches/crossings.toml ring_tuning --corner CORNER`` for the crossings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bank
     - vctl at 32 MHz (V)
     - K_vco (MHz/V)
     - Below 32 MHz (%)
     - Above 32 MHz (%)
     - Supply current at lock (uA)
   * - tt_1v80_27
     - 15
     - 0.894
     - 92.2
     - 57.9
     - 69.6
     - 16.4
   * - ss_1v62_m40
     - 8
     - 0.804
     - 86.8
     - 51.8
     - 61.0
     - 13.9
   * - ff_1v98_85
     - 16
     - 0.990
     - 93.3
     - 60.2
     - 74.2
     - 19.2
CROSSINGS
The tuning rows need at least 25% either side of 32 MHz. The loop's time constant is
R_in C_int/(K_vco K_f2v), with R_in C_int about 300 us and K_f2v about 6.3 mV per MHz, so a K_vco
of 50 to 80 MHz/V keeps it between 0.5 and 1.2 ms.
