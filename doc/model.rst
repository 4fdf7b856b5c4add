The real-number model
=====================

A locked loop with a time constant near 1 ms takes milliseconds to settle, and the deviation row
asks for the lock from -40 to 85 C after a trim, so the loop over time and temperature is judged in a
real-number SystemVerilog model, ``model/nosto_model.sv``, in Icarus. Its figures come from
transistor runs of the blocks at the same corner and temperature, made by the same bench that runs
the model; no bench keeps them for another.

What the model holds
--------------------

The model wraps the product RTL, ``rtl/nosto_logic.sv``, which makes the real pulse trains: one
pulse of n or n + 1 sixteenths per SC cycle on each resistor, clk_sc and clk_chop. Around it:

- the divider, a linear node between two clk32 edges, solved exactly as an exponential in each step::

      C dvf/dt = (vg - vf)/R_in - sel_hp G_hp vf + sel_gp G_gp (vdd - vf)

  with C = C_vf, plus Cs while the capacitor sits on vf. When clk_sc rises, Cs, charged to vdd,
  shares its charge with vf, so the packet is Cs (vdd - vf) at the vf of the moment. Each resistor
  pulse adds, where it ends, the edge charge of its own width, from a table of 2 to 14 sixteenths
  (below);
- the integrator: C_int holds vctl - vg, R_in carries vf - vg, and the OTA has its DC gain and its
  offset, the residual after chopping plus a part that changes sign with clk_chop::

      C_int d(vctl - vg)/dt = -(vf - vg)/R_in
      vg = vref + offset +- offset_chop - (vctl - vctl_offset)/gain

- the ring, whose half period follows f(vctl) from a table of five points 40 mV apart about
  mid-supply, at the bank of the trim.

Leakage into vf is left out: the leakage row holds it under 0.2 nA, 1e-4 of a branch's current.
The ring's jitter is left out too; the datasheet gives it as a .noise estimate.

Block figures
-------------

``scripts/extract.tcl`` writes four decks for each temperature, run at once:

- two toggling decks: the divider with the RTL (d_cosim), the SC phase cell and the drivers, the
  first with the integrator and the chopper's phase cell, clocked at 32 MHz from a bench source
  through 2 kohm with 100 ps edges, vf held at vdd/2 by a source. The codes change every SC cycle: no pulse; R_gp alone at 2/16; R_hp at 3/16 to
  14/16 with R_gp at 2/16; then R_gp at 3/16 to 13/16 with R_hp at 14/16. The charge that the held
  source takes in each cycle, plus what R_in carries off, is the divider's charge into vf. The
  cycle with no pulse gives the packet and so Cs. Each branch's conductance comes from the charge
  per sixteenth between 9/16 and 13/16, where no pulse end meets another edge, and each width's edge
  charge is what is left of its pulse's charge. The virtual ground against vref over the first
  eight cycles, one chopper period, gives the offset and its chopped part;
- the integrator: R_in and C_int by DC and AC as in the R_in C_int bench (the schematic's resistor
  and capacitor), the OTA's DC gain in place at 1 mHz as in the integrator's AC bench, and the
  capacitance of vf with every switch open;
- the ring with its bias at the bank, vctl at five points 40 mV apart about mid-supply.

The edge charge is a table because it is not one figure a pulse, which the architecture assumed.
Held vf at 85 C on the drawn divider at tt (``model_loop``'s block run in the CI run of 252deb2),
R_hp's edge charge runs from -39.1 fC at 2/16 to -31.2 fC at 12/16, with a step of 3.2 fC between
8/16 and 9/16, where the pulse's end moves past the SC phase edge at the middle of the cycle;
R_gp's grows from 96.4 to 108.8 fC over 2/16 to 12/16. Held-vf runs of the open-loop deck at one
width pair each show a pulse that ends with the other branch's pulse moving the charge by up to
17 fC (doc/design_failures.rst). A model with one edge charge a pulse and conductances from 4/16
and 12/16 put the open-loop lock at 8/16 and 5/16 at tt, 85 C 9900 ppm from the transistors'
(29.301 against 29.014 MHz); with the table it lies 54 ppm from them (signoff sim of ``model_agreement`` at tt, 85 C, 2026-12-23,
outside CI) and 105 ppm in the CI run of 252deb2; both on the model against the extracted divider
and integrator.

The trim
--------

``make trim`` runs the bench ``model_trim`` (``benches/model_loop.tcl trim``) at tt: block figures at
-40, 25 and 85 C, the bank whose ring frequency at mid-range vctl lies nearest 32 MHz at 25 C
(three banks give the line of the period against the code, and the two codes either side of its
crossing are run), then the model's trim. The trim measures the loop's frequency at 25 and 85 C for
three pairs of fixed pulse widths, (32768, 16384), (40960, 16384) and (32768, 24576), which give
each temperature's plane, and solves for the codes that put f(25) and f(85) on their goals. With the bow b of ln f about 27 C, f(-40) equals f(85) when the slope is 9 b,
so the goals are 32 MHz times exp(-14 b) at 25 C and exp(3886 b) at 85 C. Newton steps on the
closed-loop frequency at the solved codes follow, with the planes' slopes, until both lie within
50 ppm of their goals or the next step rounds to no change of either code (one LSB of code_hp moves
the frequency by about 60 ppm), because the lock is not linear in the codes where the pulse widths
change. The planes come from the model's open-loop lock at those fixed widths, which carry no
modulator residue, and the steps from its closed loop.
The bow comes from the model at -40, 25 and 85 C: a first trim with -2e-6 per K2, the bow of its
three locks, and the trim again. Codes outside 8192 to 57344 are refused with a message. The trim
file keeps the bow, in 1e-9 per K2, for the other corners' trims: a tester knows the design's bow,
not the die's.

Rows
----

``model_loop`` (deviation, deviation_stretch, settling) runs at each corner: the block figures at
-40, 25 and 85 C, and at the corner's own temperature where it is not one of them (27 C at tt) on
the quadratic through them, figure by figure; the trim as above with the production file's bow;
the lock at each of those temperatures with that trim; and settling at the corner's own
temperature. The deviation is the peak to peak of the locks, or of the least-squares quadratic
through them sampled each degree from -40 to 85 C where that is larger.

Settling starts 1% above and 1% below the lock, from a preset of vctl through the ring's table with
vf at the virtual ground, and the figure is the largest error of the 32 us windows after 5 ms
against the lock, the mean of both runs from 5 ms on. The cases: the trim's codes; code_hp 32805,
37 above 1/2; code_gp 21868, 23 above 1/3; code_gp 16425, 41 above 1/4, each with the other code
set for 32 MHz from the 25 C plane; the pair 30000 and 16610 of the review's R3; and a pair with
code_hp exactly twice code_gp, set for 32 MHz.

The same bench runs a reset of 100 us at 500 us and a power-up with C_int empty, and prints how
long the loop takes to come back within 500 ppm (reset_recovery_us, power_up_settled_ms). The model
leaves the precharge cell out, so its reset holds vref and vctl; on the circuit a reset pulls both
to the precharge's tap (``doc/startup.rst``), and the reset figures below describe the model
alone.

``model_agreement`` runs at each corner at -40 and 85 C: the block figures at that temperature, the
model's open-loop lock at 8/16 and 5/16 by the open-loop bench's method (S1: vf repeats over 16 SC
cycles and the integral of vf - vg is zero there), and the transistors' open-loop lock by the same
bench from a bracket of 0.5% about the model's, searched again while the lock falls outside it.

``logic_bench`` runs the RTL in the model with the typical figures of
``tests/cases/model_typical.txt`` (the tt figures at 27 C of a run of ``make trim``): the
density of conducting sixteenths against each code exactly, one pulse per cycle with n from 2 to
14, the phases of clk_sc and clk_chop, a reset during operation, and the loop locking from C_int
empty within 0.2% of the model's equation.

Figures
-------

From ``.ci/run`` on a clean clone of commit 252deb2 (model, block figures from the extracted
divider and integrator and the other blocks' schematics):

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_85
   * - trim: code_hp, code_gp, bank
     - 35925, 22388, 15
     - 44701, 31320, 10
     - 28604, 16975, 17
   * - deviation, ppm (row at most 4000)
     - 8151.2
     - 8142.5
     - 8907.0
   * - settling error, ppm (row at most 500)
     - 17.8
     - 79.8
     - 30.3
   * - open-loop lock against transistors, ppm, -40 / 85 C (row at most 500)
     - 293.8 / 105.0
     - 214.4 / 1594.8
     - 510.5 / 1146.4
   * - reset of 100 us: excursion ppm, back within 500 ppm after us
     - 541.8, 232.3
     - 243.1, 0.0
     - 400.2, 328.6
   * - power-up: within 500 ppm after, ms
     - 2.113
     - 5.731
     - 0.544

The deviation lies at the floor of this pair of resistors (about
8200 ppm), far over the row; ``signoff/pending`` keeps it, with the three attempts of
``doc/branches.rst``. At ss the model's trim solves to codes inside the range, where the trim on
transistor planes at -40, 27 and 85 C (``make branches``) needed 71024 for code_hp.
