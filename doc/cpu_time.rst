CPU time of the benches
=======================

The table gives ngspice's own analysis time, summed over every simulation of each bench and
corner, in the ``signoff run`` of ``.ci/run`` on a clean clone of this release on an 8-core machine.
It was made by ``tclsh scripts/cpu_time.tcl build/signoff/nosto`` after that run. It leaves out
ngspice's netlist loading and the time of the Tcl scripts and of Icarus, so the true CPU time is
somewhat higher. The ``loop`` bench runs its two closed-loop simulations at once, so its wall time
is about half its CPU time. ``logic_reset`` runs Icarus alone and has no ngspice record.

The spec check took 1387 s of wall time in that run, and the whole of ``.ci/run`` about
24 minutes.

::

   bench            run                                           CPU s
   integrator_ac    ff_1v98_85                                      0.3
   integrator_ac    ss_1v62_m40                                     0.4
   integrator_ac    tt_1v80_27                                      0.3
   lock_supply      tt_1v80_27_temp_27_sample_1                   384.2
   lock_supply      tt_1v80_27_temp_27_sample_2                   383.6
   lock_supply      tt_1v80_27_temp_27_sample_3                   389.7
   lock_supply      tt_1v80_27_temp_27_sample_4                   382.4
   lock_supply      tt_1v80_27_temp_27_sample_5                   386.5
   logic_reset      tt_1v80_27                                no record
   loop             ff_1v98_85                                   1484.9
   loop             ss_1v62_m40                                  1404.8
   loop             tt_1v80_27                                   1315.9
   ring_tuning      ff_1v98_85                                    140.7
   ring_tuning      ss_1v62_m40                                   133.2
   ring_tuning      tt_1v80_27                                    126.2
   startup          ff_1v98_85                                     91.4
   startup          ss_1v62_m40                                    75.5
   startup          tt_1v80_27                                     88.2
   supply_current   tt_1v80_27                                    985.5

The plan's first estimate of about 160 CPU minutes is close: the benches above add up to about 130
CPU minutes. The closed loop costs about 10 s of CPU per simulated microsecond at reltol 1e-4, so one
loop bench takes about 23 minutes of CPU.
