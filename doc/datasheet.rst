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

This page gives the figures that are built so far. The real-number model, and with it the
deviation over temperature after trim and the settling rows, is not built yet.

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

Hold rst_n low while the supply ramps, then release it. A reset during operation has not been
simulated.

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
clean clone of commit a9160af, with the divider and the integrator extracted from their layouts and
the other blocks on the schematic with estimated wire loads.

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
     - 32.0569
     -
     - MHz
     - ``loop``, 1779 ppm above 32 MHz, over the 1000 ppm row
   * - open-loop lock shift, 1.62 to 1.98 V, drawn cells with bench sources
     - 465.8 (ss)
     - 479.5 (tt)
     - 3100.3 (ff)
     - ppm
     - ``lock_supply`` of ``signoff/f2v.toml``
   * - open-loop lock shift with the real drive path, five mismatch samples, tt
     - 734.8
     -
     - 1034.9
     - ppm
     - ``lock_supply``
   * - loop time constant
     - 0.4875 (ff)
     - 0.6732 (tt)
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
     - 0.0016 (ss)
     - 0.0021 (tt)
     - 0.0599 (ff)
     - nA
     - ``leakage``, schematic
   * - supply current, tt, logic as kit cells
     -
     - 37.04
     -
     - uA
     - ``supply_current``
   * - divider area
     -
     - 0.099
     -
     - mm2
     - signoff's LVS of the drawn divider
   * - integrator area
     -
     - 0.207
     -
     - mm2
     - signoff's LVS of the drawn integrator
   * - jitter
     -
     -
     -
     -
     - not estimated yet (no .noise run)

Integrator offset
-----------------

The chopper cancels the OTA's offset. Over five fixed-seed mismatch samples at tt
(``integrator_chop``, extracted integrator, same run), the offset with the choppers held in one
phase is -1812.7 to +1609.2 uV, and the residual offset after chopping is 1.9 to 38.9 uV in
magnitude, against the 50 uV row.

Production trim
---------------

The trim sets code_hp, code_gp and the bank of each die. On transistors (``make trim``, the
stand-in until the model's trim is written) it measures the open-loop lock at three code pairs at
-40, 27 and 85 C, solves for 32 MHz at 27 C with equal frequencies at -40 and 85 C, refines the
27 C point on the four pairs of multiples of 4096 around the codes, and picks the bank that centres
the ring on the lock. The typical die's codes are 35818, 22288 and bank 15
(``trim/production.txt``). On the tester, you hold the die at 27 C, load those codes, measure
clk_out with a counter over at least 1 ms after the loop has settled (five time constants), and
scale both codes by 32 MHz over the measured frequency, keeping their ratio. A second insertion at
85 C sets the ratio. The tester procedure is a plan that has not been run in simulation.

Out of reach or open
--------------------

The bow of this pair of poly resistors is about 8200 ppm peak to peak from -40 to 85 C in the
kit's models, so a two-point trim leaves about 8300 ppm at each corner (``doc/branches.rst``)
against the 4000 ppm row. The closed-loop lock at tt sits 1779 ppm above 32 MHz with the current
trim, and the lock across supply misses its row at ff and in one mismatch sample. Every open item
and its cause is listed in ``signoff/pending``.
