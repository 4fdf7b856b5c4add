Crossings
=========

Before the corners count as closed, each block's shortest bench runs once at the crossings that the
specification's ranges allow, outside CI. The crossing corners are in ``benches/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - name
     - process
     - supply
     - temperature
     - passives
   * - ss_1v62_85
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_1v62_85
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_1v98_85_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_1v62_m40_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low

The run below was made outside CI with ``make crossings``, which runs ``signoff sim
benches/crossings.toml lock_supply integrator_ac ring_tuning startup`` at the four corners without
mismatch, on the extracted divider and integrator with the other blocks on the schematic. It used
the open-loop bench that starts the integrator at its own offset (``doc/design_failures.rst``,
*Open-loop bench measured the integrator's start*), with a 1% bracket and a 0.15% bracket for each
lock, and the start-up runs read the trim of that time (codes 35870 and 22321, bank 15). The
lock-across-supply runs are at each crossing's own temperature, where the row is set at 27 C, so
they bound the row's reach rather than judge it.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_1v62_85
     - ff_1v62_85
     - ff_1v98_85_passives_high
     - ss_1v62_m40_passives_low
   * - integrator DC gain, dB
     - at least 80
     - 131.8
     - 132.3
     - 134.8
     - 132.5
   * - integrator phase margin, deg
     - at least 55
     - 71.4
     - 58.8
     - 78.8
     - 58.6
   * - ring tuning below 32 MHz, %
     - at least 25
     - 58.2
     - 60.3
     - 61.9
     - 54.6
   * - ring tuning above 32 MHz, %
     - at least 25
     - 53.5
     - 62.8
     - 73.6
     - 63.2
   * - K_vco at lock, MHz/V
     -
     - 76.7
     - 93.1
     - 81.1
     - 107.4
   * - start-up to a running SC clock, us
     - at most 5
     - 2.98
     - 2.60
     - 3.32
     - 2.75
   * - vref, vf and vctl at reset release, V
     -
     - 0.769, 0.773, 0.350
     - 0.798, 0.799, 0.380
     - 0.964, 0.965, 0.386
     - 0.766, 0.767, 0.306
   * - open-loop lock, 1.62 and 1.98 V, MHz
     -
     - 26.620, 26.612
     - 33.867, 33.795
     - 20.404, 20.372
     - 44.752, 44.518
   * - open-loop lock shift across supply
     - at most 1000 ppm at 27 C
     - 307
     - 2141
     - 1554
     - 5242

The integrator, the ring and start-up meet their rows at every crossing. vref and vf start within
45 mV of mid-supply, but vctl starts 0.43 to 0.60 V below it, so the part of C4 that asks for vctl
near mid-supply at release is not met at these crossings; the start-up row, which times the SC
clock, does not judge it. The lock moves with supply by more than the row
allows at three crossings: by 2141 ppm at fast transistors with low supply at 85 C, by 5242 ppm at
slow transistors with low passives at -40 C, and by 1554 ppm at fast transistors with high passives.
The same shift exceeds the row at ff_1v98_85 on the drawn cells alone (3100 ppm, ``signoff sim
signoff/f2v.toml lock_supply --corner ff_1v98_85``), so the crossings widen a miss that stands at a
specified corner; they stay open in ``signoff/pending`` under the row ``lock_point_supply``, with
their figures, as ``review_crossings``. The phase margin is lowest, about 59 degrees, at fast
transistors with low supply and at slow transistors with low passives.
