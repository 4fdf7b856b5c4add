Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Its figures come from the
schematic, in runs outside CI made with the bench named, or with a short deck at the corner named,
while the failure was chased. They are not repeated by CI.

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
   offset under mismatch was still too large (see the next two entries).

Residual offset misread by the chopper bench
--------------------------------------------

Seen
   Four mismatch samples of the first ``integrator_chop`` gave residual offsets from -1588 to
   +381 uV, and five gave -1584 to +386 uV with make-before-break output choppers (first attempt
   below).
Cause
   The bench took the offset from vctl alone, sampled 12 us apart, and an ideal integrator on
   replicas of R_in and C_int. The start from its initial condition threw the virtual ground to
   0.13 V for about 0.5 us, and the reference divider was still settling from that kick 15 us later.
   The virtual ground follows vref, so vctl moved with vref, and that movement was read as offset.
   The charge through R_in agreed with the average of the virtual ground against vref, which was
   +88 uV in the sample that the bench put at -1584 uV.
Fix
   The bench now averages the virtual ground against vref over a whole chopper period at the real
   nodes, with the divider as its source (``benches/loads``). That average is where vf settles at
   lock, because the OTA's inputs carry no net current (under 0.01 fC per chopper edge in a run
   with a current probe in series).

Residual offset from the unchopped cascodes
-------------------------------------------

Seen
   With the bench repaired, five mismatch samples still gave residual offsets of -334 to +625 uV
   (a run of the repaired bench without the ring, at tt), and each equalled the mean of the
   static offsets in the two chopper phases.
Cause
   An offset that is the same in both phases comes from a device outside the choppers. A 1 mV shift
   of each gate in turn, in operating points of the OTA as a follower, showed that the PMOS cascodes
   moved the output by 42 uV per mV and every other device by under 4 uV per mV. The fold source
   had 0.28 V across it against a saturation voltage of 0.26 V, so the fold node's conductance was
   1.25 uS, and a cascode's threshold error moved the fold current by that much per volt.
Fix
   Three attempts at tt. The static follower below is a short deck with the OTA alone as a
   follower, whose operating points in the two phases give the unchopped offset.

   #. Make-before-break output and mirror choppers (each pair gated by the other phase's
      complement, so no node floats in the dead time): -1584 to +386 uV on the first bench, no
      change. This was the cause suggested by the review, and it is kept because it costs nothing.
   #. Fold sources and bias PMOS at W 2 um, PMOS cascode bias lowered to give the fold sources
      0.4 V, input pair W 16 um L 2 um, cascodes W 8 um L 2 um: sensitivity 12.5 uV per mV and a
      spread (sigma) of 39 uV over 20 samples of the static follower.
   #. PMOS units at W 4 um L 8 um, input pair at W 32 um L 4 um, fold sources at 0.52 V, the mirror
      at 0.31 V, PMOS cascodes at W 12 um L 3 um, NMOS cascodes at W 4 um L 2 um, and the Miller
      capacitor doubled to 2 pF for phase margin: sensitivity 5.8 uV per mV, sigma 12.7 uV over
      20 samples of the static follower, and -12.6 to +25.0 uV on the five samples of
      ``integrator_chop`` with the ring as load (``doc/integrator.rst``).

Offset bench at ff reads the divider's leakage (open)
-----------------------------------------------------

Seen
   ``integrator_chop`` at ff, 1.98 V, 85 C reads 47.4 uV without mismatch, the same in both static
   phases, and 39 to 79 uV over the five mismatch samples, against 0.9 uV at tt.
Cause
   With the divider held in reset, its R_gp switch leaks about 0.1 uA into vf at that corner. A run
   with current probes in series with R_in and C_int found vf 153 mV above the virtual ground and
   113 nA through R_in, so vctl ramps at about 0.6 V/ms, and the OTA needs about 49 uV at its input
   to drive that ramp through the Miller capacitor.
Fix
   None in the integrator. The figure at ff is the integrator's own once the divider's leakage into
   vf meets its 0.2 nA budget, and the row is held at tt until then.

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
   open-loop lock moved by 603 ppm from 1.62 to 1.98 V at tt without mismatch (a run outside CI of
   ``benches/lock_supply.tcl``).
Cause
   The PMOS of the charging switch leaves part of its channel charge on the capacitor when it opens,
   and that charge grows with the overdrive, faster than the packet grows with the supply.
Fix
   Both devices at the least useful size, the NMOS W 0.5 um and the PMOS W 0.42 um. The same run outside CI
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
Split at ff (after the integrator's start was mended)
   ``make supply-split`` runs the drawn divider's ``lock_supply`` with bench sources and R_in
   running into a node held at vref, then at vdd/2, in place of the integrator. At ff_1v98_85,
   27 C, the shift reads 3104.7 and 3089.4 ppm, against 3100.3 ppm with the extracted integrator
   (CI of 81f42d6); at tt 309.7 and 452.0 ppm against 479.5 ppm. So at ff neither the OTA nor
   vref's ratio moves the lock: the divider and its switches do. The held-vf edge-charge bench at
   the three corners (``signoff sim signoff/nosto.toml edge_charge --corner NAME``, outside CI)
   puts the switched capacitor's packet 0.26% short of the supply's ratio at ff, 85 C (383.17 to
   467.11 fC from 1.62 to 1.98 V, +2576 ppm of lock), against -87 ppm at tt and -1051 ppm at ss;
   the switches' resistance terms cancel part of it (shift +920 ppm at ff, -81 at tt, -1545 at
   ss). The MIM capacitor is linear in the kit's model, and the capacitor switches on node cs are
   small (W 0.42 and 0.5 um), so neither their junctions nor their channel charge, a few fF,
   explains 0.26% on their face; the packet's loss at ff is not isolated yet. The divider is drawn,
   so a change to its switches also means a change to ``layout/f2v.tcl``.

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

Loop time constant too long at the slow corner
----------------------------------------------

Seen
   ``loop`` at ss, 1.62 V, -40 C gave a time constant of 2.08 ms against at most 1.6 ms (CI run).
Cause
   With the production bank (13) the ring locked near vctl 1.17 V at that corner, where its gain
   was 28.6 MHz/V, and R_in C_int is 358 us there against 298 us at tt. The vctl branch was one
   LVT transistor degenerated to ground, so its current, and the ring's gain at a given frequency,
   depended on the transistor's threshold and on where the bank put the lock.
Fix
   The vctl branch is a pair of LVT transistors, vctl against a mid-supply tap, with 186 kohm
   between the sources and 1 uA under each side. Its gain no longer depends on the threshold, and
   it saturates at the ends of the range, so the fixed share (0.6 uA) and the full tail (2 uA) set
   the tuning range. ``ring_tuning`` gives K_vco of 66.2, 61.2 and 69.1 MHz/V at tt, ss and ff.
   At ss and ff the loop bench now centres the bank at the corner.

Start-up too slow at the slow corner
------------------------------------

Seen
   ``startup`` at ss gave 5.01 us against at most 5 us (CI run), with bank 16 and codes 32768 and
   20480 from the bench's tie-offs.
Cause
   vctl was near 0.34 V when reset was released, because vref lags the supply by 2.6 us through
   its 500 kohm arms, so the ring started at about 7 MHz at that corner.
Fix
   The ``precharge`` cell holds vf and vref at mid-supply while reset is asserted
   (``doc/startup.rst``). The bench gives 2.72 us at ss with vctl at 0.740 V at release.

Precharge too weak at the slow corner
-------------------------------------

Seen
   With a 2 x 8 kohm divider on vref and vf joined to it through the transmission gate, vref was
   0.35 V at release at ss, 1.62 V, -40 C. With 2 x 4 kohm on vf it was 0.69 V, against 0.81 V
   (``benches/startup.tcl`` at ss, runs outside CI).
Cause
   The divider's switches conduct only above about 1.2 V of supply at that corner, which leaves
   about 0.7 us to charge the 100 pF on vf before the release.
Fix
   A 2 x 2.5 kohm divider on vf with W 32 um and W 8 um switches at L 0.5 um. vref follows vf
   through the gate. At that corner vf is 0.754 V and vref 0.751 V at release.

Closed-loop presets both above the lock
---------------------------------------

Seen
   At tt both closed-loop runs ended above the lock (32.07 and 32.39 MHz against 31.97 MHz), so
   the lock was an extrapolation of the two restoring slopes (CI run).
Cause
   The open-loop estimate (32.24 MHz) was 0.8% high. It was measured at the production codes,
   whose modulators carry a residue, and 16 cycles of such a code do not average to code/65536.
Fix
   The estimate comes from a plane through the open-loop locks of three fixed-width pairs that
   bracket the production codes (``doc/loop.rst``), and the bench prints whether the two runs
   bracket the lock.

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

Phase margin lost to the integrating capacitor's bottom plate
-------------------------------------------------------------

Seen
   The first extracted integrator gave 27 degrees of phase margin at tt, against 81 degrees for the
   same circuit on the schematic, with the same in-place bench (``integrator_ac``, run outside CI with
   ``signoff sim signoff/nosto.toml integrator_ac --corner tt_1v80_27``, extracted and
   ``--schematic``).
Cause
   C_int is 110 MIM units on one metal 3 bottom plate of about 0.11 mm2, which puts about 3 pF from
   the virtual ground to the substrate. Through the 200 pF of C_int, vctl sees that 3 pF as its load
   at the OTA's crossover, about sixty times the ring's input. The output pole fell to near the
   unity-gain frequency.
Fix
   The Miller capacitor is three 30 um units, 5.5 pF, which brings the unity-gain frequency down to
   about 0.5 MHz, far above the loop's 160 Hz crossover. The extracted margin is then 69, 79 and 62
   degrees at tt, ss and ff.

Resistor dummies left floating in the drawn cells
-------------------------------------------------

Seen
   The first extracted integrator gave a singular matrix at the operating point, at a net named after
   the place of an input-resistor dummy.
Cause
   Each dummy had its two ends shorted together and nothing else, so it formed a net with no DC path.
   A local substrate tap did not help, because Magic's extraction gives each tap island its own net.
Fix
   Both ends of every dummy run to the vss line on metal, and LVS drops them as shorted devices.

Gate contacts staggered on short multi-finger switches
------------------------------------------------------

Seen
   Drawing the resistor switches with the PDK cell's fingers (W 4 um in 2 fingers, W 20 um in 4 at L
   0.15 um) gave metal 1 spacing errors and a gate contact on each side of the channel.
Cause
   At L 0.15 um the gate contacts of neighbouring fingers do not fit side by side, so the cell places
   them alternately above and below the channel, and the drain and source straps cross the upper ones.
Fix
   The switches are drawn as single-finger copies of W 2 and 5 um, which LVS merges into the
   schematic's devices. The drain junction that each switch puts on its resistor end is the copies',
   and the extracted divider carries it.

Chopper clocks coupled into the input pair's gates
--------------------------------------------------

Seen
   The extracted integrator left -149 uV of offset after chopping without mismatch, against -5.7 uV
   on the schematic (``integrator_chop`` at tt, run outside CI with ``signoff sim
   signoff/nosto.toml integrator_chop --corner tt_1v80_27 --samples 0``, extracted and
   ``--schematic``). The error alternated between about -220 and -45 uV from one chopper phase to the
   next.
Cause
   The middle channel of the drawn OTA gave its tracks in order of first use, which put the chopper
   clocks ch1 and ch2 beside the pair's gate nets ga and gb for the whole run to their columns, about
   100 um. Each clock edge coupled a different charge into ga and gb, and the input chopper passed it
   to the virtual ground, where R_in turns it into offset.
Fix
   ga and gb take the channel's first tracks, between the nbias and ncas bias lines, and a vss shield
   runs along the whole row between the bias lines and the clocks. The extracted offset without
   mismatch is then -1.1 uV.

Residual offset read before the chopped average had settled (open)
-------------------------------------------------------------------

Seen
   On the extracted integrator, the five samples of ``integrator_chop`` at tt gave -27.7 to +71.0 uV
   after chopping, with sample 1 over the 50 uV row, and -1.1 uV without mismatch (a run outside CI,
   made by ``signoff sim signoff/nosto.toml integrator_chop --corner tt_1v80_27 --samples 5``).
   Sample 1 read 506 uV in its held phase one and 2482 uV in phase two, where the settled
   half-periods of the chopped run give about -2240 and +2300 uV.
Cause
   The operating point leaves the OTA's second stage at a rail. In sample 1, vctl fell to 0.14 V and
   the virtual ground swung 0.74 V below vref while the 5.5 pF Miller capacitor slewed for about
   5 us. The swing kicked vref by about 10 mV and vf by 20 mV, and vref then settled with its 2.5 us
   time constant. The OTA's tracking error on that ramp does not flip with the chopper, so it added
   to the average. Sample 1's deck, extended to 42 us with the chopper started at 10 us (a run outside
   CI, made by ``ngspice -b -r wave.raw run.sp`` in the run folder that ``signoff sim`` wrote), gave
   period averages of 133, 71, 58, 56, 56, 56, 56 and 56 uV. Sample 2 gave 4.5 uV and then 5.4 to 5.5 uV in
   every period.
Fix
   The chopper runs from the start, the offsets before chopping are read in the second microsecond
   of a half-period, and the figure is the average of the fifth and sixth periods, with their
   difference printed as ``offset_change_uv``. The run is 24 us, 3.8 to 4.9 CPU minutes a sample.
   The extracted integrator then gives, in uV (a run outside CI, made by ``signoff sim
   signoff/nosto.toml integrator_chop --corner tt_1v80_27 --samples 5``):

   ======  ========  ========  ===============  ===========
   sample  phase 1   phase 2   after chopping   sixth less
                                                fifth
   ======  ========  ========  ===============  ===========
   1       -2247     +2300     50.7             5.4
   2       -287.0    +294.8    5.5              0.1
   3       -352.3    +368.7    14.6             2.2
   4       +424.8    -451.8    -24.7            -2.9
   5       -59.5     +80.7     15.8             -2.1
   ======  ========  ========  ===============  ===========

   Sample 1 converges to about 56 uV, so the row stays unmet on the extracted integrator.
Still open
   The average of the virtual ground against vref is the offset at lock only if the input chopper
   puts no net current into the virtual ground. In the 42 us runs the current through R_in and C_int
   did not balance in sample 1. Taking R_in 1.492 Mohm and C_int 200 pF, the net current into the
   virtual ground is about 220 pA, which is about -270 uV at lock, against about 5 pA (8 uV) in
   sample 2. The bench does not yet start vf near balance, so it can't resolve this to a few uV.

Open-loop bench measured the integrator's start
-----------------------------------------------

Seen
   ``loop_typical`` read 19325.2 ppm at tt_1v80_27, both in CI and in ``signoff sim
   signoff/nosto.toml loop --corner tt_1v80_27`` (a run outside CI, extracted divider and
   integrator). Both closed-loop presets, 31.90 and 32.22 MHz, saw vctl fall, so neither bracketed
   the lock, and the lock found from their slopes, 31.38 MHz, lay 2.1% below the open-loop estimate
   of 32.06 MHz.
First cause found, and fixed
   The closed-loop runs started vf at the open-loop fixed point at a cycle's start. After reset,
   though, the first cycle carries a packet and no resistor pulse, because the modulators' levels
   load only at its end, so vf started about one packet (4.6 mV) high and settled with the divider's
   time constant of about 18 us. The open-loop bench now also gives, for each trial frequency, the
   starting value that reaches the fixed point at the window's start, interpolated between its two
   runs, and the closed-loop runs start there. With that alone the same bench still read 12698 ppm
   (100 windows after 20 us) and 13280 ppm (72 windows after 6 us), with both slopes negative.
Second cause found, and fixed
   The open-loop decks preset vf and vctl with ``.ic`` and left the virtual ground to the operating
   point, which put it at vf's starting value, 4 mV from vref. The OTA then drove vctl towards a
   rail, and the virtual ground took about 5 us to come back, most of the 8 us window, so the net
   charge measured the integrator's start rather than the divider. Written out (``ngspice -b`` on
   copies of the loop bench's decks, outside CI), the virtual ground swung to 0.08 V or 1.36 V in the
   first microsecond. Presetting the virtual ground and vref with ``.ic`` too cured the nominal run,
   but under mismatch the operating point then left the OTA's first stage at a rail whenever its
   offset differed from zero: in lock_supply's sample 2 the virtual ground swung to 1.19 V and took
   3 us to come back, and the five samples read 30462 to 209381 ppm. The decks now hold the
   integrator in unity feedback through a switch for the operating point, with a source in series
   that sets C_int's voltage, and open it after 1 ns; the OTA starts at its own offset, and vref
   starts at its divider's value. The same deck of sample 2 then holds the virtual ground within
   0.5 mV of vref from the first nanosecond, flipping with the chopper. The closed-loop decks start
   the same way, with C_int holding vctl's preset. With bench sources, both chopper phases were off
   until the first edge, so the operating point found the OTA's inputs open and put the virtual
   ground at 0.26 V; ch1 now conducts from the start, as the phase cell holds it during reset.
Consequence
   Every open-loop figure made before this fix carries the start transient: the trim, the branch
   runs, the attempts against the bow, ``lock_supply`` in both configurations, ``make selections``
   and ``make edge-charge``. ``make trim`` was run again and gave code_hp 35870 and code_gp 22321
   (was 36094 and 22799) before the refinement of the next note, ``doc/branches.rst`` gives the
   branch runs again, and the other figures say
   which bench made them. Because the lock moves by about 0.7% for each millivolt of vf's mean
   against the virtual ground, a bench that starts away from balance shows up as a lock error at
   once, which is why the preset matters so much here.

Trim solved on a straight plane
-------------------------------

Seen
   With the open-loop bench mended, ``make trim`` solved code_hp 35870 and code_gp 22321 for
   32.000 MHz on the plane through three fixed-width pairs at 27 C, but the four-corner surface of
   the loop bench put the same codes at 32.045 MHz, and the closed loop locked at 32.060 MHz, 1876
   ppm high (``signoff sim signoff/nosto.toml loop --corner tt_1v80_27``, outside CI). Both
   presets bracketed the lock, and the lock lay 464 ppm above the surface's estimate.
Cause
   The lock is not quite linear in the codes, because vf's ripple changes with the pulse widths, so
   a plane through (32768, 16384), (36864, 16384) and (32768, 20480) misses the production codes'
   cell by about 0.14%.
Fix
   ``make trim`` now measures the four corners of the cell around the solved codes at 27 C and
   scales both codes by one factor until that surface gives 32 MHz; a common factor keeps the ratio
   of the branches and so their balance in temperature. It gives code_hp 35818 and code_gp 22288,
   at 32.0014 MHz on the surface, the rest being the codes' rounding.
Still open
   ``loop_typical`` now reads 1803.7 ppm (same run). Three attempts against it are on record, each
   with ``signoff sim signoff/nosto.toml loop --corner tt_1v80_27`` outside CI: vf's preset one
   packet below the fixed point (12698 ppm, and 13280 ppm with 72 windows after 6 us), the
   integrator started at its own offset in every deck with the trim run again (1876 ppm), and the
   trim refined on the cell's surface (1803.7 ppm). The closed loop barely followed the refined
   codes: the surface moved 43 kHz down and the closed-loop lock 2.3 kHz, while two runs of one
   configuration with different fit spans differed by about 600 ppm, so the closed-loop figure
   carries a few hundred ppm of fitting scatter besides the 0.17% offset. The cause of the offset
   is not isolated. In ``.ci/run`` on a clean clone of commit 5729441 the closed loop agreed with the open-loop
   estimate to 32 ppm at ff and 985 ppm at ss, where the codes are multiples of 4096, against
   1738 ppm at tt with the production codes, so the production codes' modulated pulse widths, which
   the four-corner surface only interpolates, are one candidate. The other is the open-loop
   definition of lock: the bench zeroes the charge through R_in, while the design review's S1 asks
   for zero net charge into C_int. In the written-out open-loop runs at 32.19 MHz (tt, extracted,
   outside CI) the step on C_int over the window fell 0.4 and 7.4 uV short of R_in's charge, equal
   to 15 to 270 uV of vf and so 0.01 to 0.2% of lock. The row stays in ``signoff/pending`` with its
   best figure.

Supply-current bench's ring runs slow (mended)
----------------------------------------------

Seen
   ``supply_current`` measures one clk_chop period of 5.34 us, a ring at 23.97 MHz, about 25% below
   32 MHz (``.ci/run`` on a clean clone of 5729441). Started with the integrator at its own offset
   and stopped 0.2 us after the second rise of clk_chop with the ring allowed 10% slow, the same
   bench ended with chop_end outside the run (``signoff sim signoff/nosto.toml supply_current
   --corner tt_1v80_27``, outside CI).
Cause
   The kept deck preset vctl and the integrator's virtual ground to vdd/2 with ``.ic``, which puts
   the OTA's first stage at a rail, as in the open-loop decks above, so vctl left its preset at
   once. Why the try with the integrator's own start also ran slow was not found: that deck was not
   kept.
Fix
   The bench now takes the vctl of 32 MHz from a ring curve with the production bank (0.8928 V at
   tt) and starts the integrator in unity feedback with C_int holding that vctl against vdd/2. In
   ``.ci/run`` on a clean clone of 3f1be5d the ring ran at 31.111 MHz over clk_chop's period, 2.8%
   below the ring curve's point with the logic's clock pins as its load, and the supply current
   read 37.057 uA. The bench then averages over 128 clk32 cycles from the 16th after reset
   rather than waiting for clk_chop's first rise, which cuts the run from 192 to 144 cycles.

The model's first edge charge missed the transistors by 1%
----------------------------------------------------------

Seen
   The first model took one edge charge a pulse for each branch and each branch's conductance from
   held-vf runs at 4/16 and 12/16. Its open-loop lock at 8/16 and 5/16 at tt, 85 C lay at
   29.301 MHz against the transistors' 29.014 MHz, 9900 ppm apart (signoff sim of
   ``model_agreement``, 2026-12-23, first version).
Cause
   The divider's charge is not linear in the pulse width. Held-vf runs of the open-loop deck at
   29.154 MHz, each at one pair of widths, gave per cycle 0.47906 pC with no pulse, 0.45887 pC at
   4/16 and 4/16, -0.73050 pC at 12/16 and 4/16, 1.51837 pC at 4/16 and 12/16, and 0.00234 pC at
   8/16 and 5/16, where the straight line through the first four predicts -0.00337 pC; the pairs
   7/16 and 9/16 with 5/16, and 4/16 with 8/16, miss the line by 6 to 7 fC too. Runs at every width
   from 2/16 to 14/16 (held vf, 85 C, 32 MHz) show the charge per sixteenth within 0.5% away from
   other edges but 5 to 10% off where a pulse ends together with the other branch's pulse or with
   the SC phase edge at the middle of the cycle, and R_gp's edge charge growing steadily with the
   width. The edge charge per pulse that the architecture counts on being fixed moves by up to
   17 fC, 1 to 3.5% of the packet.
Fix
   The model takes the edge charge of each width from 2/16 to 14/16 as a table, from toggling runs
   that change the widths every cycle, and each branch's conductance from 9/16 to 13/16, where no
   pulse end meets another edge (``scripts/extract.tcl``). The same comparison then gives 54 ppm.
   The design itself still has the effect: the lock is not linear in the codes, which is why the
   trim needs Newton steps after its planes, and why a plane or surface through multiples of 4096
   misses the lock at the production codes. Moving the SC phase edges half a clk32 period away from
   the pulse edges would take out one of the two coincidences; it is not built (``signoff/pending``,
   review_edge_coincidence).

The model's agreement at 85 C at the fast and slow corners
----------------------------------------------------------

Seen
   With the table of edge charges, the model's open-loop lock at 8/16 and 5/16 lies within 356 ppm
   of the transistors' at tt (-40 and 85 C) and at ff, -40 C, but 1431 ppm away at ff, 85 C and
   1591 ppm at ss, 85 C (signoff sim of ``model_agreement``, 2026-12-23).
Cause
   Partly found. The selection locks at 33.8 MHz at ff and 26.6 MHz at ss, while the divider's
   figures came from runs at 32 MHz, and part of the edge charge goes with time rather than with the
   pulse: taking the divider's figures again at 33.8 MHz moved R_gp's edge charges up by 0.3 to
   1.6 fC and the model's lock at ff, 85 C from 33.749 to 33.786 MHz. The transistors' search with a
   bracket of 1.5% also put their lock 330 ppm below that of a 0.2% bracket (33.797 against
   33.808 MHz). The virtual ground's offset is not the cause: it reads -1.19 uV in the open loop
   at ff, 85 C and -1.60 uV in the held-vf run.
Fix
   Not found yet. ``model_agreement`` brackets the transistors' lock by 0.5%. Taking the divider's
   figures again at the model's first lock left about 1100 ppm at ff, 85 C (33.770 against
   33.808 MHz) and costs two more transistor runs in each of the bench's six runs, so the bench
   does not do it; the row stays in ``signoff/pending``.

Presets from the open-loop lock at codes with a residue
-------------------------------------------------------

Seen
   In the first CI run with the model (.ci/run on a clean clone of ab2f803), the settling runs at tt
   meant to start 1% either side of the lock started at +2.7% and +0.7%, and the transistor loop
   bench's two presets at the model's trim both lay above the lock (presets_bracket = 0), which put
   loop_typical at 8135.8 ppm by extrapolation.
Cause
   Both took their centre from the open-loop lock at the codes themselves. Over its 16 cycles a code
   with a residue carries the accumulators' carries of just those cycles, and most of a sixteenth
   more or less than their mean moves the lock by about 1%: the model's open-loop lock at 35925 and
   22388 lies at 32.554 MHz against 32.0015 MHz in closed loop. At fixed pulse widths the open loop
   and the plane agree within 0.13%.
Fix
   The settling runs now take the lock from a closed-loop run preset on the 25 C plane and start 1%
   either side of it (their first windows read +9.7 to +9.9 and -10.0 to -10.1 thousand ppm); the
   deviation sweep presets on the trim's own curve. At tt the loop bench centres its presets on
   32 MHz. Its two runs then both lay below the lock (8387.1 ppm, signoff sim of ``loop`` at tt,
   2026-12-23), and the four runs of the two tries put the lock near 32.26 MHz, which stays open in
   ``signoff/pending``.

The model bench stopped instead of failing under the ring fault
---------------------------------------------------------------

Seen
   In the clean-clone CI run of ab2f803 the planted fault in the ring (degeneration resistor ten
   times long) stopped ``model_loop`` at every corner with an error, because the slowed loop was not
   back within 500 ppm by the end of the power-up run; signoff counted the fault as not caught. In a
   run outside CI the same fault also stopped the corner's trim, whose closed-loop counts had not
   settled, after three Newton steps.
Cause
   The bench treated two outcomes of a slow loop as errors of the bench, not as figures.
Fix
   The reset and power-up cases print that the loop is not back by the run's end, and a corner's
   trim in ``model_loop`` keeps its last codes and prints its miss; ``make trim`` still refuses a
   trim that is still moving. In the run of 252deb2 the fault fails the settling row with
   2750.9 to 4350.7 ppm (model).

The trim's Newton steps stopped at the codes' resolution
--------------------------------------------------------

Seen
   ``make trim`` failed after three Newton steps at -20.4 and -20.0 ppm from its goals, with each
   step moving code_hp by one LSB (signoff sim of ``model_trim`` at tt, 2026-12-23, model).
Cause
   The stop asked for 20 ppm, but one LSB of code_hp moves the frequency by about 60 ppm, and the
   two goals are nearly parallel in the codes, so the steps crept by one LSB at a time.
Fix
   The steps stop within 50 ppm of both goals, about one LSB, or when the next step rounds to no
   change of either code. The trim of tt then ends 42 and 39 ppm from its goals.

Charge phase too short for the transmission gate
------------------------------------------------

Seen
   Moving the SC phase edges to sixteenths 15 and 1 leaves the capacitor two sixteenths to charge,
   about 50 ns after the dead times. With the charge transmission gate of the first cut (pfet_01v8
   W 0.42 L 0.3 beside an nfet_01v8_lvt W 0.5 L 0.5), the held-vf split at tt on the schematic put
   the packet's share of the lock's move across supply at -3146 ppm, against -125 ppm with the
   switch below (``signoff sim`` of ``supply_split`` at commits 1f42323 and 859543a, first version of
   the bench, schematic divider).
Cause
   Only the PMOS passes vdd, and at 0.42 um its resistance settles Cs with a time constant of
   several ns, so 50 ns is not enough at the low supply.
Fix
   The divider has its own charge switch, a pfet_01v8 W 1 L 0.3 with a half-width dummy on cs
   gated by phi1 (``spice/f2v.spice``). The dump switch, which has 14 sixteenths, stays the
   transmission gate.

Logic bench lock equation without vf's ripple
---------------------------------------------

Seen
   After R_gp's pulse moved half a clk32 period and the capacitor's dump moved to sixteenth 1,
   ``logic_bench`` failed its lock check: 32.1153 MHz in the model against 31.9897 MHz from the
   bench's equation, 0.39% apart against the 0.2% allowed. The model's own open-loop test in
   ``tests/test_model.tcl`` missed by 0.45% in the same way.
Cause
   The equation took vf at its mean during both pulses and when the capacitor leaves. The packet
   lifts vf by about 4.6 mV at sixteenth 1 and the pulses pull it back, so each branch sees a
   different vf, and the new timing changed that by a few tenths of a percent.
Fix
   Both equations now draw vf's ripple inside a cycle to first order and take each branch's mean vf
   and the vf at which the capacitor leaves (``ripple_lock`` in the bench and ``model::ripple_lock``,
   tested on a case without ripple). The model then locks 0.055% from the equation
   (``tclsh benches/logic_bench.tcl``, model).

Held-vf split that depended on its deck
---------------------------------------

Seen
   The same capacitor-only path read different packets in decks that differed only in their
   resistor switches: 355.90, 356.10 and 355.99 fC a cycle at ff, 1.62 V (``supply_split`` at
   commits 859543a and 605b50c, schematic divider), about 1000 ppm of the lock's share apart.
Cause
   Every path of a supply shared one clock node behind 2 kohm, so the clock's edges depended on how
   many flip-flops a deck held, and ngspice printed the charges to five digits, 0.025 fC a cycle.
Fix
   Each path has its own clock drive, and the charges are printed to twelve digits. The split's
   tables in ``doc/supply_split.rst`` come from runs of the bench after both changes.

Switch dummies that added the charge they were to take back
-----------------------------------------------------------

Seen
   With each switch's gate level set by its replica loop, the held-vf split at ff, 27 C on the
   schematic put R_hp's edges at -2860 ppm and R_gp's at +2403 ppm of the lock's move across supply
   with the switches of W 6 and W 20 and their half-width dummies. Without the dummies, at a quarter
   of the size, they read -447 and +645 ppm, and the same quarter-size switches with dummies -1213
   and +717 ppm (``supply_split`` at ff_1v98_85 with ``--at temp=27``, bench of commit bf04d7c,
   schematic divider, the switches changed in the netlist of each run).
Cause
   A fixed gate level makes the charge that a gate and its channel move at each edge independent
   of the supply, while the packet and the resistors' charges follow it, so every such femtocoulomb
   moves the lock by several hundred ppm across supply. The switched node sits behind 200 kohm of
   poly, so most of the switch's channel charge leaves through its source when it opens, and the
   dummy, which forms its own channel from the switched node at the same moment, is not cancelled
   but added.
Fix
   The switches are a quarter of their first size (W 1.5 and W 5) and carry no dummy. Their Ron,
   about 0.7% and 1.3% of their branches, still moves by under 10 ppm across supply at ff
   (``switch_ron``), and the two branches' edge charges, of opposite sign, partly cancel.

Gate-level loops that ran out of range under mismatch
-----------------------------------------------------

Seen
   Under mismatch one of the five samples of ``lock_supply`` moved by 2280 ppm across supply, and
   still by 1778 ppm with the phase cells and the driver replaced by ideal sources. Its vg_hp sat at
   the rail at both supplies, and the other samples' vg_hp spread from 0.95 to 1.36 V against
   1.157 V without mismatch (``make drive-path`` settings, six-finger R_hp switch, extracted divider,
   ``doc/supply_split.rst``).
Cause
   Each loop of ``switch_bias`` held its replica at the voltage of one or two poly segments at one
   unit of current, 9 to 10 mV, while its amplifier's offset under mismatch is a few mV. The offset
   moved the replica's target by tens of percent, and in one sample past what the gate could reach,
   so the R_hp switch's gate swung rail to rail and its Ron followed the supply.
Fix
   Each loop runs four times the signal: R_hp's poly piece is four segments and R_gp's eight, the
   mirrors drive sixteen and eight units into the replicas, and the Miller capacitors are four times
   larger to keep the loops' crossing where it was. The five samples' levels then lie from 1.09 to
   1.46 V and move by at most 19 mV across supply, and the samples' lock moves by 764 to 1055 ppm
   with the six-finger switch (``signoff sim signoff/nosto.toml lock_supply --corner tt_1v80_27
   --samples 5``, outside CI, extracted divider and integrator) and 575 to 816 ppm with nine fingers
   (the clean-clone CI of ce75d17, extracted). The loops settle in 88 to 212 us with no ringing at
   the three corners and draw 5.6 to 8.5 uA in all (``make switch-bias`` at commit 82459a5,
   schematic).

Held-vf split that read under the open-loop lock
------------------------------------------------

Seen
   With the three-finger R_hp switch, the held-vf split read 885 ppm at tt and ``lock_supply`` 1265 ppm
   on the same extracted divider, about 400 ppm apart, in each of the recorded attempts.
Cause
   The split clocked the divider at 32 MHz with the corner's own widths (9 and 5 sixteenths), while
   the row's selection (8 and 5) locks near 29.1 MHz, and part of the charge that the split takes as
   charge per pulse goes with the clock period. At 8 and 5 sixteenths it read 910 ppm at 32 MHz and
   1411.6 ppm at 29.1 MHz (``SPLIT_WIDTHS="8 5"``, ``SPLIT_CLOCK_HZ=29.1e6``, outside CI, extracted).
Fix
   The bench takes both as settings, and ``doc/supply_split.rst`` reads its tables as a split at
   32 MHz, not as the lock; the open-loop lock judges the row. About 150 ppm between the split at
   the lock's clock and the open-loop lock is not isolated.

Wider R_hp switch group that broke the metal spacing
----------------------------------------------------

Seen
   With six fingers at its old left edge, the R_hp switch group failed m2.2 (metal 2 spacing) at
   x = 127.1 um on the vss line; moved 4.35 um left, it failed m1.2 (metal 1 spacing) at 116 to
   118 um (``signoff run signoff/f2v.toml --only drawn``).
Cause
   The group's metal 1 ties cross the same lines as the drops of its neighbours: the plate's vss drop
   at field_x + 46.9 on the right, and the reference's vdd and vref drops at 115.8 and 118.0 um on
   the left. Three fingers had fitted between them.
Fix
   The group starts right of the plate's vss drop (field_x + 48.0), and nine fingers end short of the
   reference's vss drop at field_x + 66.6. DRC and LVS pass in the same check.
