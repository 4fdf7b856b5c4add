Lock across supply at several pulse widths
==========================================

``make selections`` measures the open-loop lock point (``doc/loop.rst``) at 1.62 and 1.98 V, tt and
27 C, for pulse-width pairs other than the one that the ``lock_supply`` bench uses, and with both
resistors on in every cycle (code 65535 leaves one cycle in 4096 short by a sixteenth, so no edge falls
in a window). The run below was made by hand on the schematic of this release, outside CI.

.. list-table::
   :header-rows: 1

   * - codes (hp, gp)
     - pulses (sixteenths)
     - lock at 1.62 V, MHz
     - lock at 1.98 V, MHz
     - shift, ppm
   * - 24576, 12288
     - 6, 3
     - 28.913757
     - 28.914638
     - +30
   * - 40960, 28672
     - 10, 7
     - 31.795979
     - 31.794580
     - -44
   * - 65535, 65535
     - on
     - 11.878635
     - 11.868173
     - -881

With pulses, the lock moves by less than 50 ppm across supply at these two pairs, and by 244 ppm at
the pair 32768 and 20480 in a hand run of ``lock_supply`` without mismatch. With both resistors
always on, where no pulse edge carries charge, it moves by 881 ppm. The net conductance is then a
small difference of two large ones, about 11 times smaller than either, so any supply-dependent
error of one branch (switch resistance, or the capacitor switch's charge against a small net
current) is amplified about 11 times. The pulse edges therefore do not dominate the supply
sensitivity at the pulsed selections, which is what the single pulse per cycle was meant to achieve.
