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

The run below was made outside CI with ``make crossings`` at commit 82459a5, which runs ``signoff
sim benches/crossings.toml lock_supply integrator_ac ring_tuning startup`` at the four corners
without mismatch, on the extracted divider and integrator with the other blocks on the schematic.
The lock across supply runs each crossing's own trim rounded to sixteenths, the widths with which
``make held-split`` put the held-vf lock at 32 MHz there (``benches/lock_supply.tcl``), where the
three corners run the row's 8/16 and 5/16, and it runs at each crossing's own temperature, where
the row is set at 27 C, so it bounds the row's reach rather than judges it. The start-up runs read
the production trim of that time (``trim/production.txt``).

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
     - 131.7
     - 132.3
     - 134.8
     - 132.5
   * - integrator phase margin, deg
     - at least 55
     - 71.8
     - 59.2
     - 79.2
     - 59.0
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
     - 2.73
     - 2.41
     - 3.00
     - 2.54
   * - vref, vf and vctl at reset release, V
     -
     - 0.769, 0.773, 0.359
     - 0.798, 0.799, 0.391
     - 0.964, 0.965, 0.397
     - 0.766, 0.767, 0.314
   * - pulse widths of the crossing's trim, sixteenths
     -
     - 10, 6
     - 8, 5
     - 13, 8
     - 6, 4
   * - open-loop lock, 1.62 and 1.98 V, MHz
     -
     - 35.390, 35.406
     - 34.964, 34.994
     - 34.837, 34.852
     - 31.822, 31.883
   * - open-loop lock shift across supply
     - at most 1000 ppm at 27 C
     - 467.9
     - 848.4
     - 422.9
     - 1918.3

The integrator, the ring and start-up meet their rows at every crossing. vref and vf start within
45 mV of mid-supply, but vctl starts 0.42 to 0.59 V below it, so the part of C4 that asks for vctl
near mid-supply at release is not met at these crossings; the start-up row, which times the SC
clock, does not judge it. The lock moves with supply by 423 to 848 ppm at three crossings, and by
1918 ppm at slow transistors with low passives at -40 C, the one crossing that misses 1000 ppm; it
stays open in ``signoff/pending`` as ``review_crossings``. Its cause is not isolated by a run; its
widths (6 and 4 sixteenths) leave the smallest net charge of the two resistors, against which the
switches' fixed edge charges weigh most, which is the likely cause. Before the
nine-finger R_hp switch and the gate-level loops of four times the signal, with the row's widths at
every crossing, the earlier run of this page, with the trim of that time (codes 35870 and 22321),
gave 307, 2141, 1554 and 5242 ppm. The
phase margin is lowest, about 59 degrees, at fast transistors with low supply and at slow
transistors with low passives.
