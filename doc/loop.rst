Measuring the loop on transistors
=================================

A locked loop with a 1 ms time constant takes milliseconds to settle, far longer than a transistor
run can afford. The benches therefore measure the loop's lock point in two short ways, open loop and
closed loop, and both are product code with their own tests (``tests/test_measure.tcl`` and
``tests/test_closedloop.tcl``).

Open-loop lock point
--------------------

``scripts/openloop.tcl`` clocks the divider, the integrator, both non-overlap generators, the switch
drivers and the RTL logic (in d_cosim) from a bench clock at a trial frequency. The resistors conduct
for fixed pulse widths, because the codes are multiples of 4096. One run covers a window of 16 SC
cycles, two whole chopper periods, that starts at the second fall of clk_sc after reset.

vf settles with a time constant of about 18 us, longer than the 8 us window, so the bench never
waits for it. Each trial frequency runs twice, from starting values of vf 4 mV either side of vdd/2.
The value of vf at the end of the window is an affine function of its value at the start, so the two
runs give the fixed point of vf over the window, where vf repeats, and the integral of
vf minus the integrator's virtual ground at that fixed point. That integral is the net charge into
C_int times R_in. The lock is the frequency at which it is zero, interpolated in the period between
two trial frequencies. The four runs of a pair of trial frequencies run at once.

The integrator starts in unity feedback through a switch that opens 1 ns into the run, so that the
OTA starts at its own offset and vref at its divider's value. The lock moves by about 0.7% for each
millivolt of vf's mean against the virtual ground, so a start away from that balance shows at once
as a lock error; the earlier decks, which preset vctl alone, measured the integrator's start
(``doc/design_failures.rst``). The bench also gives, for each trial frequency, the starting vf
that reaches the fixed point at the window's start, for the closed loop's presets.

Lock at both supply ends
------------------------

``benches/lock_supply.tcl`` needs the lock at 1.62 and at 1.98 V, and finds both in eight runs in
two batches (``openloop::supply_locks``). A coarse bracket 1% either side of the design's predicted
lock runs both starting values at each frequency at 1.62 V, as above. A fine bracket 0.15% either
side of its lock then serves both supplies at once. Each of its four runs starts from the coarse
bracket's starting value for that frequency, interpolated in the period and, at 1.98 V, scaled by
the ratio of the supplies, so that vf reaches the window within tens of microvolts of its fixed
point. The run is settled with the coarse bracket's slopes of vf's map and of the net integral,
which differ by less than 0.1% between 1.62 and 1.98 V (0.6058 against 0.6058, 6.929e-6 against
6.930e-6 V s/V at tt). A run that lands more than 100 uV from its fixed point, or a lock outside
the fine bracket, falls back to brackets of pairs (``openloop::search``), and the bench prints why.
The drawn divider's configuration runs the same search with bench sources.

Each run's vf at the window's end carries a scatter of its own. Runs that differ only by
microvolts in their starting vf differ by 1 to 3 uV in vf_end and by about 1e-11 V s in the net
integral with the drive path in place, and by up to 20 uV in vf_end with bench sources at 1.98 V,
while the net integral stays smooth. Through the fixed point, 1 uV of vf_end moves one trial
frequency's net integral by about 1.8e-11 V s, about 14 ppm of lock, so each lock carries a
scatter of roughly 10 to 30 ppm with the drive path, and more with bench sources at 1.98 V,
whichever search finds it. With bench sources the window starts and ends at a fall of clk_sc,
where the R_hp pulse starts and the SC phases change within 3 ns, so vf is sampled across switch
edges. In two such runs at 29.0871 MHz and 1.98 V at tt, whose vf_end lay 20.5 uV apart, the
change of vf across the window differed by 1.4 uV between the runs when vf was taken four clk32
periods after each edge, and by 1.6 uV when it was averaged over the SC cycle that follows each
edge (decks changed by hand, outside the bench). The bench still samples vf at the edges.

Codes, bank and presets
-----------------------

At tt the loop runs the production trim and its bank. At the other corners it runs the pair of
multiples of 4096 (fixed pulse widths, no modulator residue), within one step of the production
codes' cell, whose open-loop lock lies nearest 32 MHz. Staying near the production codes keeps the
ratio of the two branches, which sets the divider's gain and so the time constant, near that of the
production trim. ``make corner-codes`` (``benches/corner_codes.tcl``, outside CI, as ``make trim``)
finds that pair at ss and ff: it measures the open-loop lock at the four pairs of fixed pulse
widths at the corners of the cell that holds the production codes, and a surface
f = a + b code_hp + c code_gp + d code_hp code_gp through the four locks gives the lock of every
candidate. It then searches the bank, as in the ring bench, for the code that puts the ring nearest
that lock at vctl = vdd/2, measures the open-loop lock at the chosen pair, and writes the codes, the
bank and that lock to ``trim/corner_CORNER.txt``. The loop bench reads that file and stops with a
message when the pair's open-loop lock lies more than 10% from 32 MHz, a sign that the file belongs
to another circuit.

At every corner two trial frequencies 0.4% either side of a guess (32 MHz at tt, the lock that
``make corner-codes`` recorded elsewhere) then give the open-loop lock at the loop's own codes
(``open_loop_mhz``) and vf's fixed point against frequency. At tt the production codes carry a
modulator residue, so the 16 cycles of an open-loop window do not average to code/65536 and that
lock is an estimate of the closed loop's, not a figure of it; at the corners, whose codes carry no
residue, it is the open-loop lock that S1 defines.

At ss and ff the presets lie 0.5% either side of that lock. At tt they lie 0.5% either side of
32 MHz, which brackets any lock within 5000 ppm of it: the open-loop lock at the model's trim lay
1.9% above the closed loop's, so that presets about it both lay above the lock
(``doc/design_failures.rst``). A ring curve of seven points from 0.2 V to
vdd - 0.2 V finds the vctl of each preset roughly, and a second curve 30 mV either side of each
rough value interpolates it. vf starts where the two open-loop trials reach their fixed point at
the preset frequency. The first cycle after reset carries a packet and no resistor pulse, because
the modulators' levels load only at its end, so that start lies about one packet below the fixed
point; a preset one packet off leaves a transient with vf's time constant that the integrator adds
to both runs' slopes. The bench prints ``presets_bracket`` (1 when the two runs end on either side
of the lock) and ``estimate_error_ppm``, the open-loop lock against the closed loop's.

Up to commit 6a06d63 the loop bench measured the four-corner surface at every corner in CI and
chose the corner pairs itself, each corner lock refined in a second, finer bracket; the surface
now lives in ``make trim`` at tt and in ``make corner-codes`` at ss and ff, to fit the CI's time
(``doc/cpu_time.rst``).

Closed-loop lock point and time constant
----------------------------------------

``benches/loop.tcl`` runs the whole circuit (``nosto_analog`` with the RTL logic) twice, from the
two presets, each 72 SC cycles long. Only the logic is reset, for the first microsecond, through
1 kohm, and the integrator starts in unity feedback with C_int holding vctl's preset against vdd/2,
released after 1 ns. The logic's outputs drive the analog blocks through the RTL's output
bridges, whose edges follow the kit's ``dfxtp_1`` at tt. Registering them once more in transistor
flip-flops, as the start-up bench does, made the first 3.5 us of a closed-loop run 2.5 times as
slow (246 s of CPU against 98 s at tt on the schematic, runs outside CI of the bench's deck cut
short), which would put a corner's two runs past the bench's hour, so the loop bench does without
them. The boundaries of the SC cycles are the ring's rising edges that start each cycle, found
from the falling edges of clk_sc and printed to 15 digits. Each window's frequency is 16 cycles over
its length.

The windows after the first 6 us are fitted to a straight line in time, with seven more terms for
the chopper's phase (a chopper period spans eight windows) and one for each modulator's running
residue, computed from the code by the same first-order accumulator as the RTL. vctl, sampled at the
end of each window, is fitted the same way. Each run gives its frequency, its vctl and the slope of
vctl at the middle of the fit.

The ring's gain is the difference of the two frequencies over the difference of the two control
voltages. Each run's restoring slope is that gain times its vctl slope, because vctl moves only
through the integrator. The lock and the time constant follow from the two restoring slopes, since
each is the run's distance from lock divided by the time constant. A drift of the ring at fixed vctl
is common to both runs, so it drops out of the gain and does not bias the slopes. The test
``tests/test_closedloop.tcl`` plants such a drift and checks that the lock and the time constant
hold.

The window frequencies carry about 400 ppm of numerical scatter each at reltol 1e-4 and a 1 ns
step ceiling (a run outside CI of the ring alone at tt, schematic, fixed vctl), so a frequency slope over
30 us would be too noisy to use. Their mean over about 60
windows is good to about 50 ppm.

Simulator accuracy
------------------

Both methods need the simulator's tolerance at reltol 1e-4. A closed-loop run of eight windows at
reltol 1e-3 gave window frequencies 3000 ppm off and scattered by as much again. The same run at
reltol 1e-5 gave window frequencies 64 to 116 ppm below those at 1e-4, so the closed-loop figures
carry a numerical uncertainty of about 100 ppm. Those three runs were made outside CI on the schematic
at tt, from vctl 0.88 V with codes 32768 and 20480 and bank 16, before the bank fix in
``doc/design_failures.rst``, and are not part of CI.
