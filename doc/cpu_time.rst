CPU time of the benches
=======================

Each table gives ngspice's own analysis time, summed over every simulation of each bench and
corner, as ngspice prints it, made by ``tclsh scripts/cpu_time.tcl build/signoff/NAME`` after the
run named. That figure is the time the analysis took, not the processor time it used: an open-loop
run of ``lock_supply`` that reads 45 s alone (``OMP_NUM_THREADS=1`` and ``set num_threads=1``, as
signoff runs it; 45.4 s of user time, outside CI, on a copy of a run folder of the CI of 5729441)
read 153 s in that CI, beside dozens of other ngspice processes on the 8 cores. The tables therefore
show where the wall time went, and the processor time of a whole run comes from ``/usr/bin/time``
around ``.ci/run``. They leave out netlist loading and the time of the Tcl scripts and of Icarus.
``logic_reset`` runs Icarus alone, and ``leakage`` is a deck whose log carries no time line, so
neither has a record.

The run of commit 3dbdeb5
-------------------------

``.ci/run`` on a clean clone of commit 3dbdeb5, the first with ``patience = 3``, with no copy of the
lock and an empty HOME, exited 0 after 7271 s of wall time (121.2 minutes) with 51493 s of user
and 575 s of system time, on 2026-12-24. integrator.toml gave SIGNOFF PASS, and f2v.toml and
nosto.toml ended open on the items of ``signoff/pending`` alone. nosto's spec check took 6508 s and
its faults 709 s. The figures of nosto's and f2v's spec tables and of the ``model_loop``,
``loop`` and ``startup`` logs equal those that the README gives from the run of ce75d17. Each
command ran for the times below, read as the file times of its command line and of its log, so
``loop``, ``supply_current`` and ``lock_supply`` all ran past the time-outs that stopped them
before.

::

   bench            run                    minutes          time-out before
   loop             tt, ss, ff             107, 103, 108    90
   supply_current   tt                     69               60
   lock_supply      5 samples at tt        62 to 72         60
   lock_supply      f2v.toml, tt, ss, ff   74, 77, 76       60
   model_loop       tt, ss, ff             41, 38, 41       60
   model_agreement  6 points               22 to 39         60

Time-outs on the slower machine
-------------------------------

Later on 2026-12-24 the machine was still as slow. The five ``lock_supply`` samples, alone on it
(``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 5 -j 5``), took 16.3
minutes of wall time and 123.6 minutes of user time, against 16.2 minutes earlier that day and
about six at b1c87ec. One open-loop run of the loop bench at tt, copied from the CI folder of
5710ad9 and run alone with signoff's start-up file, took 111 s of analysis and 109 s of user time,
where that CI's log reads 878 s beside the other runs. The closed-loop run ``loop_low`` at tt and
the ``supply_current`` run, copied and run alone the same way, had not ended after 21 minutes.

The time-outs of the configurations were set when the runs took about a third of this, so every
configuration now sets ``patience = 3``, which triples each of signoff's time-outs. ``loop`` may run
for 270 minutes, the benches set to 60 minutes (``lock_supply``, ``supply_current`` and the model
benches) for 180, and those left at signoff's default of 30 for 90. The runs do the same work as
before, so the CI time stays open (``review_ci_time``).

The run of commit 51a9b37
-------------------------

``.ci/run`` on a clean clone of commit 51a9b37, which changed only documents and one netlist
comment after ce75d17, with a copy of the shared lock beside it and an empty HOME, exited 1 after
6147 s of wall time (102.5 minutes) with 27157 s of user and 387 s of system time, on 2026-12-24.
integrator.toml gave SIGNOFF PASS; f2v.toml and nosto.toml gave SIGNOFF FAIL, because signoff
stopped commands at their time-outs: ``lock_supply`` in both (60 minutes), ``loop`` (90 minutes)
and ``supply_current`` (60 minutes) in nosto.toml. The analysis times were two to three times those
of the run of b1c87ec (``ring_tuning`` 738.5 s against 315.4 s at tt, ``model_loop`` 5085.1 s
against 2366.7 s). The same day, alone on the machine after that run, the five ``lock_supply``
samples (``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 5 -j 5``) took
16.2 minutes against about six at b1c87ec, with the same figures (575.35 to 815.98 ppm), so the
machine ran the same work about 2.7 times slower that day. A second clean clone, of 5710ad9 (README
text only after 51a9b37), with no copy of the lock and an empty HOME, exited 1 the same day after
6061 s of wall time with 29876 s of user time, with the same time-outs and the same verdicts.

The run of commit ce75d17
-------------------------

``.ci/run`` on a clean clone of commit ce75d17, which changed only ``signoff/pending`` after
b1c87ec, exited 0 after 2603 s of wall time (43.4 minutes) with 18553 s of user and 273 s of
system time. nosto's spec check took 2324 s and its faults 248 s. Every figure equals that of the
run of b1c87ec below.

The run of commit b1c87ec
-------------------------

``.ci/run`` on a clean clone of commit b1c87ec, with a copy of the shared lock beside it and an
empty HOME, ran for 2853 s of wall time (47.6 minutes) with 20415 s of user and 297 s of system
time (``/usr/bin/time -v`` around it), over the specification's 30 minutes. The signoff runs took
2539 s for nosto's spec check and 271 s for its faults, which ran ``model_loop`` again at every
corner before they ended in the error of ``nosto:spec:run``. Since 315b72d the open-loop windows
are one chopper period instead of two, and the supply lock finds both supplies' locks in ten runs
a sample in two batches, against eight to twelve in up to three batches; every sample's first
supply needed no second search. Alone on the machine the five samples took about six minutes
(``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 5 -j 5``, outside CI).
The 20415 s of processor time alone fill 42.5 minutes of the 8 cores, so the loop, model and
model-agreement benches must lose processor time, not only wait less, for the run to fit 30
minutes; that is open (``review_ci_time``).

::

   bench            run                                      analysis s
   lock_supply      5 samples at tt                           7836.6 to 8705.6
   loop             tt, ss, ff                                4154.8, 4180.3, 4155.9
   model_loop       tt, ss, ff                                2366.7, 2083.9, 2551.2
   model_agreement  tt, ss, ff at -40 and 85 C                1401.3 to 2593.9
   supply_current   tt                                        1947.3
   startup          tt, ss, ff                                682.2, 642.3, 725.4
   integrator_chop  5 samples at tt                           403.7 to 458.4
   ring_tuning      tt, ss, ff                                315.4, 279.7, 329.9

The analysis times are ngspice's own, beside up to 70 other processes: ``lock_supply``'s runs, at
niceness 10, waited behind the others, so its figure is mostly waiting.

The run of commit 315b72d
-------------------------

``.ci/run`` on a clean clone of commit 315b72d, with a copy of the shared lock beside it and an
empty HOME, ran for 3070 s of wall time (51 minutes), over the specification's 30, and exited 1
(``README.md`` gives the verdicts). It was the first run with the switches' gate levels
(``switch_bias``) in every open-loop and closed-loop deck. Every ``lock_supply`` sample fell back to
pairs at 1.98 V, so each took three batches of four runs, and its runs, at niceness 10, had
little of the cores until the loop and model benches were done: 20 minutes into the run they had
used 85 s of processor time each. The start-up bench, which now stops at the second SC clock edge,
read 637 to 710 s of analysis time beside the other runs, against about 1550 s before.

::

   bench            run                                      analysis s
   lock_supply      5 samples at tt                           9416.2 to 9452.5
   loop             tt, ss, ff                                4679.7, 4700.8, 4686.8
   model_loop       tt, ss, ff                                2208.2, 2155.7, 2221.3
   model_agreement  tt, ss, ff at -40 and 85 C                1933.9 to 3788.4
   supply_current   tt                                        1781.2
   startup          tt, ss, ff                                668.1, 637.4, 710.3
   integrator_chop  5 samples at tt                           339.0 to 410.2
   ring_tuning      tt, ss, ff                                279.3, 247.1, 299.8

The start-up and supply-lock benches, commit b9980bd
----------------------------------------------------

These runs compare the benches of commit bff5dad with those of commits 32166ca (start-up) and
b9980bd (supply lock), each alone through ``signoff sim`` on this machine, outside CI, while other
simulations shared the cores (a load of 8 to 12). The figures come from the schematic with the
divider and the integrator extracted. For the supply lock, ``spice::run_all`` ran the decks two at a
time in a scratch copy, which changes no deck. ``--samples 1`` is refused by ``signoff sim``, so the
supply lock ran two samples (``--samples 2 -j 1``).

The start-up bench now steps at most 1 ns instead of 0.1 ns and stops at the second sc_high edge
after the release instead of running to 5.5 us (``doc/startup.rst``). Made by ``signoff sim
signoff/nosto.toml startup --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Analysis s, before
     - Analysis s, after
     - clock_us, before
     - clock_us, after
   * - tt_1v80_27
     - 182.5
     - 38.4
     - 2.8876
     - 2.8881
   * - ss_1v62_m40
     - 182.3
     - 42.6
     - 3.203
     - 3.201
   * - ff_1v98_85
     - 320.6
     - 54.7
     - 2.8971
     - 2.8979

The user time of the whole command after the change was 45.5, 45.0 and 55.1 s at tt, ss and ff,
against 181.4 and 224.9 s before at ss and ff. At the four crossings (``signoff sim
benches/crossings.toml startup --corner ss_1v62_85,ff_1v62_85,ff_1v98_85_passives_high,ss_1v62_m40_passives_low``)
the changed bench gave 2.98, 2.60, 3.32 and 2.75 us, the figures of ``doc/crossings.rst``, in 35 to
43 s of analysis time a run. A step limit of 10 ns in place of 1 ns, tried on a
copy of the tt deck, saved only 4% of the time points, because the ring and the logic set the
steps, so it was not kept.

The supply lock now finds both locks from a coarse bracket of pairs at 1.62 V and one fine bracket
of single-start runs shared by both supplies (``doc/loop.rst``). Made by ``signoff sim
signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 2 -j 1``:

.. list-table::
   :header-rows: 1

   * - Sample
     - Runs, before
     - Analysis s, before
     - shift_ppm, before
     - Runs, after
     - Analysis s, after
     - shift_ppm, after
   * - 1
     - 12
     - 457.8
     - 884.83
     - 8
     - 443.2
     - 892.61
   * - 2
     - 12
     - 690.2
     - 939.79
     - 8
     - 365.5
     - 887.71

A run took 33 to 73 s of analysis time depending on the load, so the count of runs is the fair
measure: a third fewer runs, in two batches instead of three. The locks at 1.62 V moved by 8 and
15 ppm. Sample 2's lock at 1.98 V moved by 37 ppm: the old search's pair put vf's fixed point at
29.3978 MHz at 0.991706 V, while a run of the new search at 29.3979 MHz that started 1.5 uV from
its fixed point found it at 0.991699 V, and 7 uV there is about 40 ppm of lock. Runs started at the settled fixed points of sample 1 (within 5 uV of them, four
runs outside the bench) gave 878.26 ppm, 6.6 ppm from the old search and 14.4 ppm from the new. The
scatter of vf at the window's end (``doc/loop.rst``) limits every search to about 10 to 30 ppm a
lock, so the two searches cannot agree more closely than that. A first version that ran the
lower 1.98 V frequency as a pair (nine runs) gave 866.88 and 911.20 ppm, and was not kept.

The same search serves ``signoff/f2v.toml`` (``signoff sim signoff/f2v.toml lock_supply --corner
CORNER``, bench sources). At tt it took 8 runs against 12 and gave 357.22 ppm against 479.53 ppm.
The locks at 1.62 V agree within 0.3 ppm, and the difference at 1.98 V comes from vf_end, whose
scatter reaches 20 uV there with bench sources: two runs whose starts differ by 0.4 uV read vf_end
20.5 uV apart and net integrals within 7e-12 V s. At ff the coarse bracket, 14% below the lock,
put both supplies' fine runs more than 100 uV from their fixed points, so both fell back to pairs:
16 runs and 3065.47 ppm, against 20 runs and 3100.30 ppm for the old search (114.8 against 146.8 s
of user time for the whole command).

The run of commit 252deb2
-------------------------

``.ci/run`` on a clean clone of commit 252deb2, as below, exited 0 after 2071 s of wall time
(34.5 minutes), inside the budget of 40 minutes, with 14555 s of user and 267 s of system time.
integrator.toml gave SIGNOFF PASS, f2v.toml and nosto.toml SIGNOFF OPEN with every failure in
``signoff/pending``; both of nosto's faults, the dropped carry (``logic_bench``) and the long
degeneration resistor in the ring (``settling``, which reran ``model_loop`` at the three corners),
were caught.

::

   bench            run                                      analysis s
   lock_supply      5 samples at tt                           5634.1 to 5692.9
   loop             tt, ss, ff                                2757.1, 2775.8, 2860.7
   startup          tt, ss, ff                                1547.5, 1536.8, 1563.2
   supply_current   tt                                        1371.6
   model_loop       tt, ss, ff                                1316.8, 1276.4, 1387.8
   model_agreement  tt, ss, ff at -40 and 85 C                880.2 to 998.8
   ring_tuning      tt, ss, ff                                230.3, 205.9, 242.5

The run of commit ab2f803
-------------------------

Commit ab2f803 added the real-number model's three benches to CI: ``model_loop`` at each corner
(block runs at three temperatures, the model's trim, the sweep, settling), ``model_agreement`` at
each corner at -40 and 85 C, and ``logic_bench``, with two faults, one of which reruns
``model_loop`` at every corner. ``.ci/run`` on a clean clone of it, with a copy of the shared lock
beside it and an empty HOME, under ``/usr/bin/time -v``, took 2107 s of wall time (35.1 minutes),
inside the budget of 40 minutes, with 14897 s of user and 285 s of system time. It exited 1: the
planted fault in the ring stopped ``model_loop`` with an error at the power-up case instead of a
figure, so signoff counted the fault as not caught; the next commit prints that case's miss instead
(``doc/design_failures.rst``). integrator.toml gave SIGNOFF PASS and f2v.toml SIGNOFF OPEN.

::

   bench            run                                      analysis s
   lock_supply      5 samples at tt                           5866.2 to 5930.0
   loop             tt, ss, ff                                3027.5, 2991.9, 3018.5
   startup          tt, ss, ff                                1615.2, 1587.6, 1625.6
   supply_current   tt                                        1440.8
   model_loop       tt, ss, ff                                1392.8, 1230.2, 1408.4
   model_agreement  tt, ss, ff at -40 and 85 C                918.3 to 1104.7
   ring_tuning      tt, ss, ff                                267.6, 247.2, 280.7

The model's Icarus runs are not in the table, since ngspice's time is all it sums.

The run of commit 2cce2d2
-------------------------

``.ci/run`` on a clean clone of commit 2cce2d2, with a copy of the shared lock beside it and an
empty HOME, under ``/usr/bin/time -v``, exited 0 after 1986 s of wall time (33.1 minutes), inside
the budget of 35 minutes, with 14381 s of user and 230 s of system time. integrator.toml gave
SIGNOFF PASS, f2v.toml and nosto.toml SIGNOFF OPEN with every failure in ``signoff/pending``; the
three logic-flow rows are met. The flow on one thread took 217 s in CI, and the processor time
stayed at that of a57cb0d, so the flow's threads were not what had grown it. The same open-loop
deck that read 45.4 s of user time alone during this session read 30.0 s alone just after this
run, and the kernel counts time stolen by the host, so this virtual machine's speed varies from run
to run by tens of percent; the budget's margin is about 2 minutes in this run and 9 in that of
a9160af.

::

   bench            run                                      analysis s
   integrator_chop  5 samples at tt                           184.3 to 344.3
   lock_supply      5 samples at tt                           5606.8 to 5707.1
   loop             tt, ss, ff                                3666.1, 3627.1, 3730.7
   ring_tuning      tt, ss, ff                                363.2, 318.8, 394.9
   startup          tt, ss, ff                                1653.5, 1620.4, 1665.4
   supply_current   tt                                        1616.3

The run of commit a57cb0d
-------------------------

Commit a57cb0d added the ``logic_flow`` bench, the kit's stock OpenROAD flow on the logic, with
the flow's default of one worker thread per core. ``.ci/run`` on a clean clone of it, as above,
exited 0 after 2017 s (33.6 minutes), just inside the budget, with 14245 s of user and 233 s of
system time, 3140 s more processor time than the run of a9160af. The flow took 197 s in CI against
109 s alone on one thread (global and detailed routing 65 and 96 s against 42 and 44 s), and
everything beside it ran slower: the closed-loop runs read 1133 to 1183 s of analysis time against
about 650 s, and the five ``lock_supply`` samples 5377 to 5433 s. Commit 2cce2d2 runs the flow on
one thread (``NUM_CORES=1``), which gave the same routed block, to the checksum of the routed
database, in 143 s of wall time alone.

The run of commit a9160af
-------------------------

``.ci/run`` on a clean clone of commit a9160af, which adds ``make supply-split`` and the
integrator-free option of the bench-source deck that it uses and changes no row's bench, with a
copy of the shared lock beside it and an empty HOME, under ``/usr/bin/time -v``, exited 0 after
1569 s of wall time (26.2 minutes), inside the budget of 35 minutes, with 11105 s of user and
186 s of system time and nothing else running. integrator.toml gave SIGNOFF PASS, f2v.toml and
nosto.toml SIGNOFF OPEN with every failure in ``signoff/pending``, with the same figures as the
run of 81f42d6. The analysis times follow those below within 10%: the loop bench 2844.6, 2791.2
and 2910.1 s at tt, ss and ff, the supply-current run 1206.1 s, the five ``lock_supply`` samples
4178.3 to 4209.6 s, ``startup`` 1220.9 to 1253.2 s, and ``lock_supply`` in f2v.toml 4084.5,
4547.8 and 4609.5 s.

The run of commit 81f42d6
-------------------------

``.ci/run`` on a clean clone of commit 81f42d6, with a copy of the shared lock beside it and an
empty HOME, under ``/usr/bin/time -v``, exited 0 after 1604 s of wall time (26.7 minutes), inside
the budget of 35 minutes, and used 11483 s of user and 191 s of system time. integrator.toml gave
SIGNOFF PASS, f2v.toml and nosto.toml SIGNOFF OPEN with every failure in ``signoff/pending``.
``signoff run signoff/nosto.toml`` reports its spec check at 1572 s. For part of the run a
``signoff sim`` of ``lock_supply`` in a scratch copy of the project ran beside it at niceness 19;
its decks stopped at once with a fault of ngspice, so it took little of the machine.

Against the run of 3f1be5d, that commit:

- takes the loop bench's code pairs and banks at ss and ff from ``make corner-codes``
  (``trim/corner_CORNER.txt``), run outside CI, which removes 32 open-loop runs (16 a corner) and
  the bank search from CI (``doc/loop.rst``);
- averages the supply current over 128 clk32 cycles from the 16th after reset rather than over
  clk_chop's first period, so the run covers 144 cycles instead of 192: 1259.7 s of analysis time
  against 2382.5 s, with the ring at 31.452 MHz and 37.038 uA;
- sets priorities: the supply-current run at niceness 0, the loop bench's runs at 5, the runs of
  ``lock_supply`` and ``startup`` and the two drawn cells' configurations at 10, so that the long
  chains go first and the rest fill the cores. The loop benches ended at about 3000 s of analysis
  time each and the supply-current run at 1260 s, while the niced benches' times grew (the five
  ``lock_supply`` samples 4262 to 4303 s, ``startup`` about 1270 s a corner), as they waited.

::

   bench            run                                      analysis s
   integrator_ac    tt, ss, ff                                1.7, 1.6, 1.2
   integrator_chop  5 samples at tt                           139.6 to 279.2
   lock_supply      5 samples at tt                           4262.1 to 4302.9
   loop             tt, ss, ff                                3033.8, 2950.3, 3071.1
   ring_tuning      tt, ss, ff                                286.2, 276.0, 298.3
   startup          tt, ss, ff                                1291.5, 1248.1, 1294.5
   supply_current   tt                                        1259.7
   lock_supply      f2v.toml, tt, ss, ff                      4145.9, 4746.5, 4740.7

The run of commit 3f1be5d
-------------------------

``.ci/run`` on a clean clone of commit 3f1be5d, with a copy of the shared lock beside it and an
empty HOME, under ``/usr/bin/time -v``, exited 0 after 2460 s of wall time, against the budget of
35 minutes (2100 s), and used 14524 s of user and 234 s of system time, so the 8 cores could not
have finished it in less than about 1845 s. integrator.toml gave SIGNOFF PASS, f2v.toml and
nosto.toml SIGNOFF OPEN with every failure in ``signoff/pending``.

That commit dropped the loop bench's four-corner surface at tt and the second, finer bracket of
each corner lock at ss and ff (48 open-loop runs fewer, about 2200 s of processor time at 45 s a
run), started the supply-current run at the ring's 32 MHz point, and ran nosto with ``-j 18`` so
that the supply-current run, the 18th in the order of the rows, started at once. It did start at
once, but it shared the cores with some 50 other ngspice processes for the first 20 minutes and
was the last run to end: 2382.5 s of analysis time.

::

   bench            run                                      analysis s
   integrator_ac    tt, ss, ff                                5.6, 5.9, 5.0
   integrator_chop  5 samples at tt                           256.0 to 1009.3
   lock_supply      5 samples at tt                           3503.3 to 3555.5
   loop             tt, ss, ff                                2818.8, 5717.3, 5790.3
   ring_tuning      tt, ss, ff                                1029.9, 975.9, 1046.0
   startup          tt, ss, ff                                1076.2, 1045.5, 1082.5
   supply_current   tt                                        2382.5
   lock_supply      f2v.toml, tt, ss, ff                      614.1, 845.0, 1000.4

Two changes were tried on ``supply_current`` and not kept:

- ``.option reltol=1e-3`` in its deck, to cut its time: the run (``signoff sim signoff/nosto.toml
  supply_current --corner tt_1v80_27``, outside CI, on a copy of the bench) took 501 s, but its time
  steps grew to 6 or 7 ns, a fifth of a clock period, and clk_chop's first two rises came 0.93 us
  apart, where 128 cycles of 32 MHz take 4 us. The bench stays at the configuration's reltol of 1e-4.
- The same deck at reltol 1e-4, run beside that one, was stopped by mistake after 17 minutes of
  processor time and gave no figure.

The run of commit 5729441
-------------------------

``.ci/run`` on a clean clone of commit 5729441, with a copy of the shared lock beside it and an
empty HOME, took 2554 s of wall time on this 8-core machine, against the budget of 35 minutes
(2100 s), so ``ci_time`` stays in ``signoff/pending``. ``signoff run signoff/nosto.toml`` reports
its spec check at 2519 s; the three configurations ran at once.

::

   bench            run                                      CPU s
   integrator_ac    tt, ss, ff                                3.3, 4.4, 3.9
   integrator_chop  5 samples at tt                           214.6 to 327.5
   lock_supply      5 samples at tt                           1844.9 to 1872.5
   loop             tt, ss, ff                                3065.3, 4148.2, 4176.6
   ring_tuning      tt, ss, ff                                617.4, 590.3, 640.9
   startup          tt, ss, ff                                468.5, 445.7, 447.3
   supply_current   tt                                        1863.9
   lock_supply      f2v.toml, tt, ss, ff                      437.9, 591.5, 661.0

The longest single path is ``supply_current``: its one run started about 11 minutes into the check
and ended about 37 minutes after that, most of it alone on the machine once the loop runs had
finished, so it sets the wall time. The loop bench's per-corner time fell from 3550 to 3626 s (the
run of 47c5550 below) to 3065 to 4177 s, with four open-loop runs at once and the closed
loop cut from 100 windows after 20 us to 72 windows after 6 us.

Two changes were tried for time and one was kept:

- The closed-loop runs were shortened to 72 windows after 6 us once vf's preset was mended: the
  same bench at tt gave 31.575 MHz against 31.594 MHz with 100 windows after 20 us, 600 ppm apart,
  both outside CI, before the integrator's start was mended. Kept.
- ``lock_supply`` with a single 1% bracket about each lock in place of a 1% and a 0.15% bracket:
  on the drawn cells alone at tt (``signoff sim signoff/f2v.toml lock_supply``, outside CI) the
  1.62 V lock came out 214 ppm high and the shift read 601.9 ppm against 479.5 ppm, because the
  net charge bends by about 7% across a 2% bracket. Not kept.

A third change was tried on ``supply_current`` and not kept: its integrator started at its own
offset, as in the open-loop decks, and its run stopped 0.2 us after the second rise of clk_chop
even with the ring 10% slow, rather than 1 us after. The ring did not reach that second rise in
time (``signoff sim signoff/nosto.toml supply_current --corner tt_1v80_27``, outside CI, ended with
chop_end out of the run), so the ring runs more than 10% slow in that bench for a reason not found
yet; the kept bench measured 23.97 MHz over its clk_chop period.

Earlier runs
------------

The first cut's table gives ngspice's own analysis time, summed over every simulation of each bench
and corner, in the ``signoff run`` of ``.ci/run`` on a clean clone of the first cut on an 8-core
machine.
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
