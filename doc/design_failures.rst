Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Its figures come from the
schematic, in runs made by hand outside CI with the bench named, or with a short deck at the corner
named, while the failure was chased. They are not repeated by CI.

Input chopper nearly off at the slow corner
-------------------------------------------

Seen
   With standard-Vt transmission gates at the integrator's input, the phase margin in the loop
   configuration fell to 37 degrees at ss, 1.62 V, -40 C (``integrator_ac``).
Cause
   The input common mode is vdd/2, 0.81 V at that corner, so neither half of a standard-Vt gate had
   much overdrive. The chopper's resistance formed a pole with the pair's gate capacitance.
Fix
   The input chopper uses low-Vt gates, W 1 um and L 0.35 um. The phase margin is 87.7 degrees at
   that corner.

Integrator offset left unchopped by the load mirror
---------------------------------------------------

Seen
   Four mismatch samples of ``integrator_chop`` showed up to about 3 mV of residual offset.
Cause
   Only the input pair and the fold nodes were chopped, so the mismatch of the NMOS load mirror
   went straight to the output.
Fix
   A second output chopper, NMOS only, sits at the mirror's low-impedance nodes. The residual
   offset under mismatch is still too large (see below).

Residual offset under mismatch (open)
-------------------------------------

Seen
   Four mismatch samples of ``integrator_chop`` at tt gave residual offsets from -1588 to +381 uV,
   against the 50 uV of the offset budget. Away from the chopper edges the virtual ground settles to
   about 100 uV, so most of the error comes from the transients just after each edge.
Cause
   Not found yet. The output chopper's nodes may float during the dead time.
Fix
   None yet. The open-loop lock point across supply, which is the row that this offset can move,
   stays within its limit over five mismatch samples (``lock_supply``).

Ring control device out of saturation at the slow corner
--------------------------------------------------------

Seen
   At ss the ring's frequency stopped rising with vctl above about 1.1 V.
Cause
   The standard-Vt diode that sums the fixed and vctl shares left too little headroom for the
   degenerated vctl transistor.
Fix
   The summing diode is a low-Vt PMOS (W 2 um, L 1 um).

Logic vector cut at 32 bits in co-simulation
--------------------------------------------

Seen
   A co-simulation wrapper with one 34-bit input vector left the logic's outputs unchanged, with no
   message from ngspice.
Cause
   ngspice's Icarus interface handles at most 32 bits on one port.
Fix
   The logic module itself is the co-simulation top, with its own ports, which keep their order.

Closed-loop frequency wrong at a loose tolerance
------------------------------------------------

Seen
   A closed-loop run at reltol 1e-3 gave window frequencies scattered by 3000 ppm and 3000 ppm above
   the same run at 1e-4.
Cause
   The ring's edge times are only as good as the simulator's tolerance, and a window of 16 cycles
   needs them to a few picoseconds.
Fix
   The loop benches keep reltol at 1e-4. A run at 1e-5 was started as a check (see ``doc/loop.rst``).

Window edges rounded to six digits
----------------------------------

Seen
   The first closed-loop runs gave pairs of identical window frequencies.
Cause
   ngspice's ``echo`` prints a vector to six significant digits, so edge times near 5 us were rounded
   to 10 ps.
Fix
   The bench prints each edge with ``print`` at 15 digits.

Capacitor switch too weak at the slow corner
--------------------------------------------

Seen
   At ss, 1.62 V, -40 C with codes 32768 and 20480, the open-loop lock point came out at 31.7 MHz,
   5% above typical, where the passives' corner alone should have lowered it by about 20%.
Cause
   The transmission gates that move the 0.5 pF capacitor were standard-Vt devices (W 1 and 2 um).
   At vf = 0.81 V and -40 C both halves had little overdrive, and the gate measured 292 kohm, so the
   capacitor settled to only about 80% in its 245 ns phase. An incomplete packet raises the lock.
Fix
   The NMOS is a low-Vt device (W 0.5 um, L 0.5 um), which measures 35 kohm at that corner, so the
   capacitor settles to about 1e-5 in its phase. The PMOS stays standard-Vt (see the next two
   entries).

Capacitor switch injection across supply
----------------------------------------

Seen
   With the capacitor switches at W 1 um (low-Vt NMOS, L 0.5 um) and W 2 um (PMOS, L 0.3 um), the
   open-loop lock moved by 603 ppm from 1.62 to 1.98 V at tt without mismatch (a hand run of
   ``benches/lock_supply.tcl``).
Cause
   The PMOS of the charging switch leaves part of its channel charge on the capacitor when it opens,
   and that charge grows with the overdrive, faster than the packet grows with the supply.
Fix
   Both devices at the least useful size, the NMOS W 0.5 um and the PMOS W 0.42 um. The same hand run
   gives 244 ppm.

Switch leakage into vf at ff, 85 C
----------------------------------

Seen
   At ff, 1.98 V, 85 C the open-loop runs showed vf climbing by 20 mV in 8 us at a trial frequency
   below lock, and no lock could be found. The first cut's R_gp switch (30 um x 0.15 um
   pfet_01v8) leaked about 200 nA into vf through R_gp there, against about 2 uA of branch current,
   and it bent the branch run at 85 C.
Cause
   Short-channel leakage of standard-Vt PMOS devices with about 1 V across them when off. A low-Vt
   PMOS in the capacitor switch leaked about 50 nA per 2 um as well.
Fix
   The capacitor switch's PMOS is a standard-Vt device of least width at L 0.3 um. The R_gp switch
   is a pfet_01v8_hvt, W 10 um at L 0.15 um, and the R_hp switch an nfet_01v8 of W 2.2 um. The
   ``leakage`` bench now holds every path into vf to at most 0.2 nA at every corner (row
   ``f2v_leakage``), and gives 0.060 nA at ff, 1.98 V, 85 C.

R_gp switch charge grows faster than the packet
-----------------------------------------------

Seen
   With the R_gp switch as a 20 um pfet_01v8_hvt (Ron 0.1% of R_gp) and R_hp and R_gp at 184 and
   201 kohm, the charge per R_gp pulse was 39.05 fF times the supply at 1.62 V and 38.80 fF times
   the supply at 1.98 V. That alone moves the lock by 1009 ppm across supply, against a budget of
   150 ppm for all edge charge. With a 10 um device the same run gave 35.80 and 35.83 fF (-96 ppm).
   Both are runs outside CI, made by
   ``signoff sim signoff/nosto.toml edge_charge --corner tt_1v80_27`` on the schematic.
Cause
   The part that changes with W is the switch's own charge on gp_high (junction, overlap and
   channel), which does not scale with the supply. Which of the three dominates was not isolated.
   The substrate capacitance of R_gp, which is linear, makes up most of the charge and does not
   move.
Fix
   The R_gp switch is held at W 10 um, where Ron is 0.18% of R_gp, and the R_hp switch is
   narrowed to W 2.2 um so that both Ron shares stay equal. The larger Ron moves each branch by
   several hundred ppm across supply, but the two moves cancel to within about 300 ppm because
   the shares are equal (``doc/selections.rst``).

Lock across supply beyond the divider's own edges (open)
--------------------------------------------------------

Seen
   ``lock_supply`` at tt, 27 C without mismatch moves by 1070 ppm from 1.62 to 1.98 V against at
   most 1000 ppm, while the edge charge run of the same divider with vf held at half the supply
   predicts +21 ppm (runs outside CI, made by
   ``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27 --samples 0`` and
   ``signoff sim signoff/nosto.toml edge_charge --corner tt_1v80_27``).
Cause
   Not isolated. The held-vf run leaves out the integrator and the ripple on vf, and about 220 uV of
   residual offset moving across supply would explain the difference. The first cut's 244 ppm most
   likely rested on its 30 um R_gp switch, whose edge charge grows faster than the packet (a 20 um
   switch gave about +1000 ppm), cancelling it.
Fix
   None yet. The divider's own part is held small rather than tuned to cancel an error that was not
   found.

Trim codes out of range at the slow corner (open)
-------------------------------------------------

Seen
   ``make branches CORNER=ss_1v62_m40`` solved the trim at code_hp 67327, outside 8192 to
   57344, and refused it. The lock plane at -40 C had an intercept of -2.19 MHz, against -0.03 and
   +0.06 MHz at 27 and 85 C and +0.13 to +0.16 MHz at tt. At ff the intercept is -1.25 to -2.17 MHz
   at every temperature, although the ff trim stays inside the range.
Cause
   Not isolated. Something at the slow and fast corners does not scale with either code. One
   candidate is the charge switch, whose least-width standard-Vt PMOS must finish charging the capacitor once
   the low-Vt NMOS turns off near the supply, so the packet grows with the phase length.
Fix
   None yet. The F2V's own copy of the transmission gate, with a stronger PMOS for the charge
   switch, is the next step. The gate is shared with the ring and the integrator, so it must not be
   changed in place.

Floating bank capacitors drift the ring
---------------------------------------

Seen
   In closed-loop runs both presets drifted up in frequency while vctl stayed within 0.2 mV, so the
   two restoring slopes put the lock 1.4% too high and, at ss, the time constant at 16 ms. The ring
   alone at fixed vctl moved by 1200 ppm in its first 10 us.
Cause
   A bank capacitor whose bit was off had its lower plate floating on the switch's junction. The
   stage swing pumped that node through the junction diode, from 0.55 V to 0.65 V over 40 us, and the
   capacitance the stage saw changed with it.
Fix
   An off bit now shorts its capacitor to its own stage node through a minimum transmission gate,
   with an inverter per bit for the gate's complement, so no plate floats. The lower plate nodes stay
   within 10 mV of the stage's mean. The off capacitors' bottom-plate parasitics now load the stages,
   so the ring runs about 14% slower at the same vctl and bank code, and the trim picks the bank anew.

Restoring slope confounded by the ring's own drift
--------------------------------------------------

Seen
   The same runs: a drift of the ring at fixed vctl, common to both presets, entered the frequency
   slopes and moved the lock found from them by the drift times the time constant.
Cause
   A frequency slope holds every cause of frequency change, not only the loop's correction.
Fix
   Each run's restoring slope is now the ring's gain times the slope of vctl, which moves only
   through the integrator. The gain comes from the two runs' own frequencies and control voltages,
   so a common drift cancels. Window frequencies still give each run's frequency level.

Co-simulation hangs in a folder with capitals
---------------------------------------------

Seen
   The first CI run on a fresh clone stopped in the logic's co-simulation test and never finished.
Cause
   ngspice lowers the case of the d_cosim model's sim_args, so an absolute path with capitals
   names a file that does not exist, and the Icarus shim then waits for ever.
Fix
   Every deck that co-simulates the RTL links the compiled file into its own run folder under a
   lower-case name (``spice::logic_model``) and names it by that relative path.

Simulator errors passed unseen by the command benches
------------------------------------------------------

Seen
   Reading every log of a CI run turned up a failed ``vctl_end`` measure in three closed-loop runs
   and a failed ``clock_periods`` measure in ``supply_current``, none of which stopped its bench.
Cause
   The log check in ``scripts/spice.tcl`` used ``\b`` for a word boundary, which in Tcl is a
   backspace, so no line starting with ``Error`` ever matched. It also had no rule for a failed
   measure, which ngspice reports and then leaves at its old value. Neither failed measure fed a
   figure.
Fix
   The check uses ``\y`` and fails a run on any failed measure, with tests on logs kept in
   ``tests/cases``. The closed-loop deck no longer measures vctl at the very end of the run, and the
   supply-current deck counts its 128 clock periods from the 20th edge, inside the run.

Loop time constant too long at the slow corner (open)
-----------------------------------------------------

Seen
   ``loop`` at ss, 1.62 V, -40 C gives a time constant of 2.08 ms against at most 1.6 ms (CI run).
Cause
   With the production bank (13) the ring locks near vctl 1.17 V at that corner, where its gain is
   28.6 MHz/V instead of about 50, and R_in C_int is 358 us there against 298 us at tt.
Fix
   None yet. A flatter ring gain over vctl, or a bank that follows the corner, would shorten it.

Start-up too slow at the slow corner (open)
-------------------------------------------

Seen
   ``startup`` at ss gives 5.01 us against at most 5 us (CI run), with bank 16 and codes 32768 and
   20480 from the bench's tie-offs.
Cause
   vctl is near 0.34 V when reset is released, so the ring starts at about 7 MHz at that corner and
   needs 34 cycles to the second dump phase.
Fix
   None yet. The integrator must bring vctl near vref at power-up.

Command benches blind to a crashed ngspice
------------------------------------------

Seen
   A read of ``scripts/spice.tcl`` found that two closed-loop runs started together were waited for
   with the shell's ``wait``, which returns 0 whatever ngspice returned.
Cause
   A crash after the log's first analysis line would have passed the log check, and only a missing
   figure further on would have stopped the bench.
Fix
   Each run writes ngspice's exit code beside its log, and any code other than 0 fails the bench. A
   test runs a deck that exits with code 3.
