nosto-clock datasheet
=====================

nosto-clock is a 32 MHz RC frequency reference for SKY130 that needs no crystal. A five-stage
current-starved ring oscillator is frequency-locked to a switched capacitor and two poly
resistors. Every 2 MHz cycle (16 clock periods) the capacitor dumps one packet into the filter node
vf, R_hp sinks current from vf and R_gp sources current into it, each for a number of sixteenths
set by a first-order delta-sigma modulator from its 16-bit code. A chopped integrator compares vf
with vref (vdd/2) and moves the ring's control voltage until the charges balance, which happens at

   f = 16 (code_hp / 65536 / R_hp - code_gp / 65536 / R_gp) / C_s

with C_s the capacitor together with its switches' edge charge, and every current proportional to
the supply. The two codes set the frequency and its first-order temperature coefficient, and a
5-bit bank centres the ring's tuning range on the lock.

Within each cycle R_hp's pulse starts on sixteenth 0 and R_gp's half a clk32 period later, and the
capacitor charges in sixteenths 15 and 0 and dumps in 1 to 14, so no two switch edges coincide.
Each resistor's switch turns on to a gate level that a replica loop (``switch_bias``) sets, so that
its resistance is a fixed share of a segment of its own poly and does not follow the supply.

Every row of the specification is built. The figures come from the runs named beside them: the
transistor rows from the blocks with the divider and the integrator extracted from their layouts,
the deviation and settling rows from the real-number model (``doc/model.rst``), whose block figures
come from transistor runs at the same corner and temperature.

Ports
-----

=============================  =========  =========================================================
port                           direction  use
=============================  =========  =========================================================
vdd, vss                       supply     1.62 to 1.98 V
ibias                          input      1 uA sunk into the macro
rst_n                          input      logic reset, active low, asynchronous assert
code_hp[15:0], code_gp[15:0]   input      modulator codes, static, from the production trim
bank[4:0]                      input      ring capacitor bank, static, from the production trim
clk_out                        output     32 MHz, drives up to 50 fF
=============================  =========  =========================================================

Hold rst_n low while the supply ramps, then release it. A reset during operation holds both
resistor branches off and the capacitor off vf, but the precharge cell pulls vf and vref, and vctl
with them, to its own divider's tap, which is not the F2V's vref. The frequency is therefore
not held while reset lasts, and the loop must lock again after release. No row bounds this, and no
bench runs a reset during operation on transistors.

Operating conditions
--------------------

======================  ===============  =======================================================
condition               range            note
======================  ===============  =======================================================
supply                  1.62 to 1.98 V
temperature             -40 to 85 C
bias current            1 uA             sunk by the macro, from the SoC's reference
codes                   8192 to 57344    the trim refuses codes outside this range
======================  ===============  =======================================================

Electrical characteristics
--------------------------

The corners are tt at 1.80 V and 27 C, ss at 1.62 V and -40 C with passives high, and ff at 1.98 V
and 85 C with passives low. Unless the table says otherwise, the figures come from ``.ci/run`` on a
clean clone of commit 252deb2, with the divider and the integrator extracted from their layouts and
the other blocks on the schematic with estimated wire loads; the model's figures come from block
runs on those same netlists in the same run.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - source
   * - closed-loop frequency with the production trim, tt
     - 
     - far above 32
     - 
     - MHz
     - ``loop``, CI of b1c87ec: fails the 1000 ppm row with a trim solved on an earlier divider;
       its presets do not bracket the lock, so no figure is given
   * - frequency deviation, -40 to 85 C, after each corner's own trim
     - 8142.5 (ss)
     - 8151.2 (tt)
     - 8907.0 (ff)
     - ppm
     - ``model_loop``, model; out of reach with this pair of resistors
   * - settling error, 32 us windows after 5 ms from 1% either side
     - 17.8 (tt)
     - 17.8 (tt)
     - 79.8 (ss)
     - ppm
     - ``model_loop``, model, worst of six code cases a corner
   * - model against transistors, open-loop lock at 8/16 and 5/16
     - 105.0 (tt, 85 C)
     - 
     - 1594.8 (ss, 85 C)
     - ppm
     - ``model_agreement`` at -40 and 85 C
   * - within 500 ppm after power-up with C_int empty
     - 0.544 (ff)
     - 
     - 5.731 (ss)
     - ms
     - ``model_loop``, model
   * - open-loop lock shift, 1.62 to 1.98 V, drawn cells with bench sources
     - 864.6 (ss)
     - 864.9 (tt)
     - 937.1 (ff)
     - ppm
     - ``lock_supply`` of ``signoff/f2v.toml``, CI of b1c87ec, with the switch drivers and their
       gate levels on the schematic
   * - open-loop lock shift with the real drive path, five mismatch samples, tt
     - 575.4
     - 
     - 816.0
     - ppm
     - ``lock_supply``, CI of b1c87ec
   * - loop time constant
     - 0.4875 (ff)
     - 0.6753 (tt)
     - 0.7974 (ss)
     - ms
     - ``loop``
   * - start-up, supply ramp to a running SC clock
     - 2.888 (tt)
     - 
     - 3.203 (ss)
     - us
     - ``startup``
   * - ring tuning below 32 MHz, bank centred
     - 51.8 (ss)
     - 57.9 (tt)
     - 60.2 (ff)
     - %
     - ``ring_tuning``, schematic
   * - ring tuning above 32 MHz, bank centred
     - 61.0 (ss)
     - 69.6 (tt)
     - 74.2 (ff)
     - %
     - ``ring_tuning``, schematic
   * - integrator DC gain
     - 132.6 (ss)
     - 134.1 (tt)
     - 134.8 (ff)
     - dB
     - ``integrator_ac``
   * - integrator phase margin in its loop
     - 59.3 (ff)
     - 69.2 (tt)
     - 78.8 (ss)
     - deg
     - ``integrator_ac``
   * - leakage into vf, switches off
     - 0.0024 (ss)
     - 0.0030 (tt)
     - 0.0338 (ff)
     - nA
     - ``leakage``, schematic, CI of b1c87ec
   * - supply current, tt, logic as kit cells
     - 
     - 45.04
     - 
     - uA
     - ``supply_current``, CI of b1c87ec, with the switches' gate levels (5.6 to 8.5 uA of it)
   * - frequency noise of 32 us windows from the ring's control path, tt
     - 
     - 860
     - 
     - ppm rms
     - an estimate from .noise on the ring schematic, ``make ring-noise`` at tt, 2026-12-23, outside CI
   * - divider area
     - 
     - 0.064
     - 
     - mm2
     - signoff's LVS of the drawn divider
   * - integrator area
     - 
     - 0.133
     - 
     - mm2
     - signoff's LVS of the drawn integrator

Jitter
------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the model and
the transient runs carry no noise. ``benches/ring_noise.sp`` (``make ring-noise``, 2026-12-23)
estimates one part from .noise at the ring's operating point at tt: the noise of its bias and
control branch, referred to vctl, is 4.7 uV per root Hz at 1 kHz and 0.73 uV per root Hz at
1 MHz. Times the ring's gain of 86.3 MHz/V and the loop's first-order high pass at 236 Hz, it moves
the frequency averaged over 32 us windows by about 860 ppm rms. That is an estimate, labelled as
one; it leaves out the stages' own noise and the noise of the divider, vref and the integrator. It
is larger than the settling row's 500 ppm, which the noiseless model meets, and stays open.

Integrator offset
-----------------

The chopper cancels the OTA's offset. Over five fixed-seed mismatch samples at tt
(``integrator_chop``, extracted integrator, same run), the offset with the choppers held in one
phase is -1812.7 to +1609.2 uV, and the residual offset after chopping is 1.9 to 38.9 uV in
magnitude, against the 50 uV row.

Production trim
---------------

The trim sets code_hp, code_gp and the bank of each die. ``make trim`` runs it on the real-number
model at tt (``doc/model.rst``) and writes ``trim/production.txt``: code_hp 35925, code_gp 22388,
bank 15 and the model's bow, -2.082e-6 per K2 of ln f. That file was solved on an earlier divider,
and ``make trim`` has not been run since the switches, their gate levels and the SC timing changed;
with it the loop at tt locks far above 32 MHz and fails the 1000 ppm row. The same procedure runs
on the model at every corner in ``model_loop``. On a tester it reads as follows; it has been run
only on the model, not on silicon or on transistors in one piece.

1. At 25 C, release reset with code_hp 32768, code_gp 16384 and bank 6, 15 and 24 in turn, count
   clk_out over 1 ms after 5 ms, and take the bank whose frequency at the line through those three
   lies nearest 32 MHz. (In the model the bank comes from the ring's own run at mid-range vctl,
   which a tester can't reach; a tester takes the bank in the middle of those at which the loop
   locks.)
2. At 25 C and at 85 C, count clk_out at (32768, 16384), (40960, 16384) and (32768, 24576): three
   fixed pulse widths, whose frequency carries no modulator residue. Each temperature's three
   counts give its plane, f = a + b code_hp + c code_gp.
3. Solve both planes for f(25 C) = 32 MHz exp(-14 b) and f(85 C) = 32 MHz exp(3886 b), with b the
   design's bow from the trim file: f(27 C) is then 32 MHz and f(-40 C) equals f(85 C).
4. Load the solved codes, count at 25 and 85 C over at least 2.1 ms, one period of the
   accumulators, after 4 ms of settling, and correct the codes with the planes' slopes until both
   counts lie within 50 ppm of their goals or the next correction rounds to nothing (one LSB of
   code_hp is about 60 ppm). The lock is not linear in the codes, because each pulse's edge charge
   depends on its width, so the planes alone miss by about 0.15%.
5. Refuse the die if either code falls outside 8192 to 57344.

The trim solved on the model at the corners gives 35925 and 22388 at tt, 44701 and 31320 at ss and
28604 and 16975 at ff (model_loop in the CI run named above), all inside the range.

Out of reach or open
--------------------

The bow of this pair of poly resistors is about 8200 ppm peak to peak from -40 to 85 C in the
kit's models, so a two-point trim leaves 8142.5 to 8907.0 ppm in the model against the 4000 ppm
row (``doc/branches.rst`` has the three attempts on transistors). The production trim was solved
on an earlier divider, and with it the closed loop at tt locks far above 32 MHz and fails the
1000 ppm row. The model's open-loop lock misses the transistors' by more than 500 ppm
at 85 C at ss and ff and at -40 C at ff. The ring's control path is noisier than the settling row
allows. Every open item and its cause is listed in ``signoff/pending``.
