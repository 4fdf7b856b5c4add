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
mismatch, on the extracted divider and integrator with the other blocks on the schematic. The
start-up runs read the trim of that time (codes 33345 and 20702, bank 13).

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
     - 55.2
   * - ring tuning above 32 MHz, %
     - at least 25
     - 53.0
     - 62.3
     - 72.9
     - 60.4
   * - K_vco at lock, MHz/V
     -
     - 54.4
     - 68.5
     - 58.0
     - 79.5
   * - start-up to a running SC clock, us
     - at most 5
     - 2.87
     - 2.52
     - not finished
     - not finished
   * - vref and vf at reset release, V
     -
     - 0.769, 0.773
     - 0.798, 0.799
     - not finished
     - not finished
   * - open-loop lock shift across supply
     - at most 1000 ppm
     - not finished
     - not finished
     - not finished
     - not finished

Every figure that ran meets its row. The run was stopped before the start-up runs at the last two
corners and the lock-across-supply runs finished, to free the machine for CI, so those cells stay
open in ``signoff/pending`` as ``review_crossings``. The phase margin is lowest, about 59 degrees,
at fast transistors with low supply and at slow transistors with low passives.
