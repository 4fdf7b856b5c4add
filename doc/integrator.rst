Integrator
==========

The integrator turns the difference between vf and vref into the ring's control voltage. R_in runs
from vf to the virtual ground, C_int from vctl to the virtual ground, and a chopped two-stage OTA
holds the virtual ground at vref. Its time constant R_in C_int is about 300 us at tt. Every figure
in this document comes from the schematic with estimated wire loads, in runs outside CI made by the
command given with it.

Ports
-----

The integrator is ``spice/integrator.spice`` above the xschem leaf ``cells/ota.sch``.

========  =========  ==========================================================
port      direction  use
========  =========  ==========================================================
vdd, vss  supply     1.62 to 1.98 V
ibias     input      1 uA sunk by the bias block's ib_ota branch
vf        input      divider output, through R_in
vref      input      reference at vdd/2, to the OTA's non-inverting input
ch1       input      chopper phase one, from the chopper's nonoverlap copy
ch1_b     input      complement of ch1
ch2       input      chopper phase two
ch2_b     input      complement of ch2
vctl      output     ring control voltage, 0.2 V to vdd - 0.2 V
========  =========  ==========================================================

Design
------

The OTA is a folded cascode with an NMOS input pair in weak inversion, a wide-swing NMOS mirror, a
common-source second stage and a 2 pF Miller capacitor with a nulling resistor. It draws 8 uA. Three
choppers sit in the first stage:

* the input chopper swaps vref and the virtual ground between the pair's gates,
* the output chopper swaps the fold nodes between the two PMOS cascodes,
* the mirror chopper swaps the mirror's drains between the two NMOS cascodes.

The input chopper takes ch1 and ch2 as the nonoverlap cell gives them, so its gates are opened
before the other pair closes. The output and mirror choppers are current paths and must never
open, so each pair is gated by the other phase's complement (ch2_b for the straight pair, ch1_b for
the crossed pair). Both pairs then conduct through the dead time.

The cascodes sit outside the choppers, so their mismatch is not chopped. Their threshold error moves
the fold current by the conductance of the fold node, and that current is the residual offset. The
sizes keep that conductance low: the fold sources have 0.5 V across them at W 4 um and L 8 um, the
input pair is W 32 um and L 4 um, and the mirror drains sit at 0.3 V. A 1 mV shift of a PMOS cascode
then moves the offset by 5.8 uV, and of an NMOS cascode by 1.6 uV. The PMOS cascodes are W 12 um
and L 3 um for matching. Larger ones would pull the pole at the fold nodes towards the unity-gain
frequency.

Testbenches
-----------

Every integrator testbench takes its neighbours from ``benches/loads``:

========================  ===============================================================
include                   contents
========================  ===============================================================
``bias_source.spice``     1 uA into the bias block, which sinks the OTA's and the ring's bias
``chopper_phases.spice``  the chopper's nonoverlap copy, driven through 2 kohm from the bench clock
``f2v_source.spice``      the divider as reset leaves it, with its own phase cell and drivers
``ring_load.spice``       the ring at bank 16 on vctl, with 50 fF on its output
========================  ===============================================================

In reset the divider leaves Cs off vf and both resistors off, so vf is the 100 pF filter capacitor
and settles wherever the integrator balances.

``integrator_ac`` holds the chopper in phase one. It measures the OTA's DC gain as a follower
closed through a large inductor, and the phase margin of the OTA's own loop through C_int with the
loop broken at vctl. The OTA output carries a replica of the vctl load (C_int, R_in, the divider's
vf and the ring).

``integrator_chop`` runs the chopper at 250 kHz from the start for six periods (24 us). The
operating point leaves the OTA's second stage at a rail, because the integrator has no DC operating
point, and the recovery kicks vref and vf by up to 20 mV. The figures are therefore taken late in
the run:

=======================  =================================================================
figure                   meaning
=======================  =================================================================
``offset_straight_uv``   offset before chopping, phase one, 21 to 22 us
``offset_crossed_uv``    offset before chopping, phase two, 23 to 24 us
``offset_uv``            residual offset after chopping, average of the fifth and sixth periods
``offset_change_uv``     sixth period's average less the fifth's, which shows convergence
``vf_offset_uv``         vf against vref over the last two periods
``vctl_slope_v_per_ms``  slope of vctl against the virtual ground over the last two periods
=======================  =================================================================

Each half-period is a static phase once the OTA has settled, about 0.6 us after each edge, so the
offset before chopping is read in the second microsecond of a half-period (``unchopped_offset_uv``
repeats phase one). Both offsets are the average of the virtual ground against vref. This equals
the offset at lock only while the input chopper puts no net current into the virtual ground. In
general the lock offset is ``vf_offset`` plus R_in C_int times ``vctl_slope``, which needs tau to
better than 0.1% as long as vf starts several mV away from balance. The ``integrator_offset`` row
of ``signoff/nosto.toml`` holds the magnitude of ``offset_uv`` to 50 uV over five mismatch samples
at tt. One sample takes 4 to 5 minutes of CPU, most of it in the running ring.

``make integrator-rc`` prints R_in, C_int and their product at the three corners.

Results
-------

Gain and phase margin, from ``signoff sim signoff/nosto.toml integrator_ac --corner CORNER`` and,
for the crossings, ``signoff sim benches/crossings.toml integrator_ac --corner CORNER``:

==========================  ===========  =============  ===============
corner                      DC gain, dB  margin, deg    unity gain, MHz
==========================  ===========  =============  ===============
tt_1v80_27                  134.0        76.7           1.90
ss_1v62_m40                 132.5        83.7           1.89
ff_1v98_85                  134.8        69.0           1.96
ss_1v62_85                  131.7        77.6           1.50
ff_1v62_85                  132.2        67.4           1.91
ff_1v98_85_passives_high    134.8        87.6           1.62
ss_1v62_m40_passives_low    132.5        63.9           2.29
==========================  ===========  =============  ===============

The rows ask for at least 80 dB and 55 degrees.

Offset, from ``signoff sim signoff/nosto.toml integrator_chop --corner CORNER --samples 5``, in
uV. Phase one is the offset before chopping, and the other columns are the offset after chopping:

======  =============  ==========  ===========  ==========
sample  phase one, tt  tt_1v80_27  ss_1v62_m40  ff_1v98_85
======  =============  ==========  ===========  ==========
1       359.3          19.3        28.1         68.3
2       -624.2         -12.6       -5.1         39.3
3       -356.2         0.9         7.0          53.5
4       1026.6         25.0        25.0         78.8
5       -941.2         15.0        6.5          63.4
======  =============  ==========  ===========  ==========

The row asks for at most 50 uV, and is held at tt only. At ff_1v98_85 the bench reads 47.4 uV
without mismatch (``--samples 0``), the same in both static phases. That figure is not an offset of
the integrator. The divider's R_gp switch leaks about 0.1 uA into vf there, so vf climbs 150 mV
above the virtual ground, and vctl ramps at about 0.6 V/ms. The OTA needs about 49 uV of input to
drive that ramp through its 2 pF Miller capacitor. At lock vctl does not ramp. With the 47.4 uV
taken off, the five samples at ff lie within 7 uV of their values at tt, and those at ss within
9 uV. The figure at ff becomes the true offset once the divider meets its leakage budget.

R_in C_int, from ``make integrator-rc``:

============  ==========  ===========  ===========
corner        R_in, Mohm  C_int, pF    tau, us
============  ==========  ===========  ===========
tt_1v80_27    1.492       200.0        298.4
ss_1v62_m40   1.597       224.4        358.3
ff_1v98_85    1.360       176.9        240.6
============  ==========  ===========  ===========
