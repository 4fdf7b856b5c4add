# nosto-clock

nosto-clock is a crystal-less 32 MHz RC frequency reference for a SKY130 radio SoC. It is a hard
macro with its production trim and the make target that sets it. A current-starved five-stage ring
oscillator is frequency-locked to the time constant of a switched capacitor and two poly resistors.
A frequency-to-voltage divider compares them, a chopped integrator moves the ring's control voltage
until they balance, and two first-order delta-sigma modulators set how long each resistor conducts
in every 2 MHz cycle.

```
                      code_hp[15:0] code_gp[15:0]        rst_n
                               |          |                |
                            +--v----------v----------------v--+
        clk32 ------------->| logic: counter, two modulators  |
          ^                 +--+---------+---------+----------+
          |               clk_sc     clk_chop    pwm_hp, pwm_gp (flip-flops on clk32)
          |                    |          |          |
          |              +-----v----+ +---v------+ +-v------+
          |              |nonoverlap| |nonoverlap| | driver |
          |              +-----+----+ +---+------+ +-+------+
          |      sc_high, sc_low |  ch1, ch2 |       | sel_hp, sel_gp_b (no dead time)
          |                    |          |          |
   +------+---+   vctl   +-----v----------v--+  vf  +v----+
   |   ring   |<---------|    integrator     |<-----| f2v |<-- vdd
   | 5 stages |          | R_in, C_int, OTA  |<-----+-----+
   +--+-------+          +-------------------+  vref
      |  ^ bank[4:0]            ^ ibias (1 uA from the SoC, through the bias mirror)
      v
   clk_out
```

## Results

Every figure below comes from the schematic with estimated wire loads, because no block is drawn
yet. The corners are those of `signoff/nosto.limits.toml`: tt at 1.80 V and 27 C, ss at 1.62 V and
-40 C with passives high, ff at 1.98 V and 85 C with passives low.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | status |
|---|---|---|---|---|---|
| integrator DC gain | at least 80 dB | 109.5 | 107.5 | 110.2 | met, schematic |
| integrator phase margin in its loop | at least 55 deg | 79.0 | 87.7 | 71.1 | met, schematic |
| open-loop lock shift, 1.62 to 1.98 V, 27 C, five mismatch samples | at most 1000 ppm | 275 to 1754 | | | unmet, schematic |
| ring tuning below 32 MHz, bank centred | at least 25% | 70.5 | 58.1 | 77.0 | met, schematic |
| ring tuning above 32 MHz, bank centred | at least 25% | 101.2 | 91.8 | 109.0 | met, schematic |
| closed-loop lock against 32 MHz, production trim | at most 1000 ppm | 895 | | | met, schematic |
| closed-loop time constant | 0.4 to 1.6 ms | 1.57 | 2.08 | 0.94 | unmet at ss, schematic |
| supply ramp to a running SC clock | at most 5 us | 3.60 | 5.01 | 2.97 | unmet at ss, schematic |
| supply current with logic and bias | at most 100 uA | 30.9 | | | met, schematic |
| outputs unknown after reset | 0 | 0 | | | met, RTL in Icarus |
| deviation after trim, -40 to 85 C | at most 4000 ppm | | | | model not built |
| settling from 1% | at most 500 ppm | | | | model not built |
| model against transistors | at most 500 ppm | | | | model not built |
| logic bench, setup and hold slack, routing | | | | | not built |

All figures are from the `signoff run signoff/nosto.toml` inside `.ci/run`, on a clean clone of
this release, and come from schematics with estimated wire loads. The lock shift row runs at tt only,
over five fixed-seed mismatch samples. The closed-loop lock is measured from two runs preset 0.5%
either side of lock (`doc/loop.rst`), and carries a numerical uncertainty of about 100 ppm.

Runs made by hand outside CI, on the same schematics, are recorded in `doc/branches.rst` (each
resistor branch against temperature, which predicts 18423 ppm after the best two-point trim) and
`doc/selections.rst` (the lock across supply at other pulse widths). `doc/cpu_time.rst` gives the
CPU time of each bench in the CI run.

Rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
reason. That list is printed at the end of every CI run.

## Sign-off

The project needs the machine's `signoff` command, which is the project's sign-off. CI runs
`signoff run` on each configuration in `signoff/`: `nosto.toml` holds every row of the
specification, with the drawn divider and integrator simulated from their extracted netlists and
the other blocks from their schematics, and `f2v.toml` and `integrator.toml` hold the drawn cells
alone, with DRC, LVS and one row each. The limits are copied unchanged into the `*.limits.toml`
files. A row runs only when a bench of it exists, so benches that no row reads (`trim`,
`branches`, `selections`, `edge_charge`, `integrator_rc`) are make targets outside CI. Only a last
line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Using the macro

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 1 uA sunk into the macro |
| rst_n | input | logic reset, active low, asynchronous assert |
| code_hp[15:0], code_gp[15:0] | input | modulator codes, static, from the production trim |
| bank[4:0] | input | ring capacitor bank, static, from the production trim |
| clk_out | output | 32 MHz, drives up to 50 fF |

Hold rst_n low while the supply ramps, then release it, because the logic's registers start unknown.
Reset holds both resistor branches off and keeps the switched capacitor off the filter node. A reset
during operation has not been simulated yet.

The production trim is in `trim/production.txt`, written by `make trim`. It measures the open-loop
lock point on transistors at tt at 25 and 85 C for three code pairs each and solves for 32 MHz at
both temperatures, then picks the bank code that centres the ring on the lock.

## Building and testing

You need ngspice, xschem, Icarus Verilog, Yosys, tclsh with tcllib, the SKY130 kit under
`PDK_ROOT` and `signoff`. Then:

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, draws the divider and the integrator in Magic, compiles the RTL for co-simulation, synthesises the logic onto the kit's cells |
| `make test` | runs the project's own tests; the last line is `N passed, N failed` |
| `make trim` | searches the production trim on transistors and writes `trim/production.txt` |
| `make branches CORNER=NAME` | the open-loop lock of each resistor branch at -40, 27 and 85 C, and the trim solved at that corner |
| `make edge-charge` | the charge of each pulse edge at both supply ends, at every corner |
| `make crossings` | each block's shortest bench at the four crossing corners of `benches/crossings.toml` |
| `make plots` | pictures of the two layouts in `doc/` |
| `make selections` | the open-loop lock across supply at two more pulse-width pairs and fully on |
| `make integrator-rc` | R_in, C_int and R_in C_int of the integrator at the three corners |
| `signoff run signoff/nosto.toml` | the sign-off, as CI runs it |
| `.ci/run` | the whole CI |

The test command is `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: ring, nonoverlap, ota, bias, precharge, tgate, rswitch, driver |
| `layout/` | Magic Tcl scripts that draw the divider and the integrator (`doc/layout.rst`) |
| `spice/` | hand-written SPICE above the leaves: f2v, integrator, nosto_analog |
| `rtl/` | the logic in SystemVerilog, its testbenches and synthesis script |
| `benches/` | ngspice decks and Tcl command benches; `benches/loads/` holds the neighbours that every integrator bench includes |
| `scripts/` | measurement code used by the benches, tested in `tests/`, and the CPU time report |
| `trim/` | the production trim, generated |
| `doc/` | design review, design failures, layout, branches, crossings, integrator, ring, start-up, loop measurement notes, CPU time |
| `tests/` | the project's tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
