CPU time of the benches
=======================

The table gives ngspice's own analysis time, summed over every simulation of each bench and
corner, in the ``signoff run`` of ``.ci/run`` on a clean clone of this release on an 8-core machine.
It was made by ``tclsh scripts/cpu_time.tcl build/signoff/nosto`` after that run. It leaves out
ngspice's netlist loading and the time of the Tcl scripts and of Icarus, so the true CPU time is
somewhat higher. The ``loop`` bench runs its two closed-loop simulations at once, so its wall time
is about half its CPU time. ``logic_reset`` runs Icarus alone and has no ngspice record.

The spec check took 1516 s of wall time in that run, and the whole of ``.ci/run`` about
26 minutes, with a copy of the shared lock beside the clone.

::

   bench            run                                           CPU s
   integrator_ac    ff_1v98_85                                      0.3
   integrator_ac    ss_1v62_m40                                     0.3
   integrator_ac    tt_1v80_27                                      0.4
   lock_supply      tt_1v80_27_temp_27_sample_1                   431.5
   lock_supply      tt_1v80_27_temp_27_sample_2                   437.6
   lock_supply      tt_1v80_27_temp_27_sample_3                   431.8
   lock_supply      tt_1v80_27_temp_27_sample_4                   424.7
   lock_supply      tt_1v80_27_temp_27_sample_5                   428.7
   logic_reset      tt_1v80_27                                no record
   loop             ff_1v98_85                                   1824.5
   loop             ss_1v62_m40                                  1693.6
   loop             tt_1v80_27                                   1486.7
   ring_tuning      ff_1v98_85                                    153.3
   ring_tuning      ss_1v62_m40                                   141.2
   ring_tuning      tt_1v80_27                                    137.2
   startup          ff_1v98_85                                     86.9
   startup          ss_1v62_m40                                    70.5
   startup          tt_1v80_27                                     81.0
   supply_current   tt_1v80_27                                   1069.0

The plan's first estimate of about 160 CPU minutes is close: the benches above add up to about 150
CPU minutes. The closed loop costs about 10 s of CPU per simulated microsecond at reltol 1e-4, so one
loop bench takes 25 to 30 minutes of CPU.

A later run on the drawn divider and integrator
----------------------------------------------

``signoff run signoff/nosto.toml --only spec`` on a clone of commit 47c5550, with the kit cells
added to the supply-current bench, took 2397 s of wall time and about 238 CPU minutes on this
8-core machine, while a second loop run and a supply-current run shared the cores, so the figures
below are high by the contention. They were made by ``tclsh scripts/cpu_time.tcl
build/signoff/nosto`` in that clone.

::

   bench            runs                               CPU s, each
   integrator_ac    3 corners                           1.3 to 1.5
   integrator_chop  5 samples at tt                     240 to 294
   lock_supply      5 samples at tt                     889 to 1162
   loop             3 corners                           3550 to 3626
   ring_tuning      3 corners                           315 to 399
   startup          3 corners                           290 to 320
   supply_current   tt                                  1905

The CI run of the same commit, with the three configurations at once, took 4977 s, against a budget
of 35 minutes, so the time row stands unmet in ``signoff/pending`` (``ci_time``). In the loop bench,
the two closed-loop runs take about 980 CPU s each and the twenty open-loop runs of the plane and
the codes about 80 s each under that load (35 s alone).

The figures above are from the first cut's CI run. The run on the drawn divider and integrator
(commit 3302d40) had not finished when this was written, so its CPU time per bench is not
recorded yet. Two figures from runs outside CI bear on it: an open-loop run of ``lock_supply``
takes about 27 s of CPU with the RTL driving the divider and about 220 s with the outputs taken
through the PDK's flip-flops on transistors, and the drawn-cell configuration's bench-clocked run
takes about 10 s.
