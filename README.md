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

The divider (f2v) and the integrator are drawn, and every figure on them below comes from their
extracted netlists. The other blocks are schematics with estimated wire loads. The corners are those
of the limits files: tt at 1.80 V and 27 C, ss at 1.62 V and -40 C with passives high, ff at 1.98 V
and 85 C with passives low.

The last whole `.ci/run` on a clean clone ran at commit 47c5550 and failed (exit 1, after 4977 s,
against the 35-minute budget): `signoff run signoff/integrator.toml` ended **SIGNOFF PASS
integrator**, and `signoff run signoff/nosto.toml` ended **SIGNOFF FAIL nosto**, because
`loop_typical` read 19325.2 ppm, the supply-current bench lacked the kit cells of the synthesised
logic, and the rows of `integrator_offset` and `loop_corners` were met under pending rows. The
supply-current bench now names those cells, the two met rows have left `signoff/pending`, and
`loop_typical` stands there with its cause. The nosto rows below come from `signoff run
signoff/nosto.toml --only spec` on a clone of 47c5550 with the supply-current fix (outside CI),
unless said otherwise.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source | status |
|---|---|---|---|---|---|---|
| integrator DC gain | at least 80 dB | 134.2 | 132.7 | 134.9 | CI, `integrator.toml` | met, extracted |
| integrator phase margin in its loop | at least 55 deg | 69.2 | 78.8 | 59.3 | `integrator_ac`, spec run | met, extracted |
| open-loop lock shift, 1.62 to 1.98 V, 27 C, drawn cells alone | at most 1000 ppm | 395 | 485 | 3078 | CI of 3302d40, `f2v.toml` | unmet at ff, extracted |
| open-loop lock shift with the real drive path, five samples | at most 1000 ppm | 208.9 to 2493.6 | | | `lock_supply`, spec run | unmet, extracted |
| integrator offset after chopping, five samples | at most 50 uV | 1.9 to 38.9 | | | `integrator_chop`, spec run | met, extracted |
| leakage into vf, switches off | at most 0.2 nA | 0.0021 | 0.0016 | 0.0599 | `leakage`, spec run | met, schematic |
| start-up to a running SC clock | at most 5 us | | 3.20 (worst) | | `startup`, spec run, 2.89 to 3.20 | met |
| ring tuning below / above 32 MHz | at least 25 % | | 51.8 / 61.0 (worst) | | `ring_tuning`, spec run | met |
| closed-loop lock with the production trim | at most 1000 ppm | 19325.2 | | | `loop`, spec run and CI | unmet, cause found |
| closed-loop time constant | 0.4 to 1.6 ms | 0.80 | 1.00 | 0.52 | `loop`, spec run | met |
| supply current | at most 100 uA | 36.83 | | | `supply_current`, spec run | met |
| production trim: code_hp, code_gp, bank | 8192 to 57344 | 36094, 22799, 15 | | | `make trim`, extracted divider | in range at tt |
| best two-point trim, -40 to 85 C, transistors | model row at most 4000 ppm | 8465 | 8436 | 8296 | `make trim` (tt, extracted), `make branches` (ss, ff, schematic) | out of reach with this pair, model not built |
| deviation, settling, model agreement, logic flow | | | | | | not built |

The lock shift of the drawn cells alone is 594 ppm at tt in a run outside CI and 395 ppm in the CI
run, which differ in the trial frequencies of the search. Every open row stands in
`signoff/pending` with its cause. `doc/branches.rst` records the branch runs and the three attempts
against the bow, `doc/crossings.rst` the crossing runs, `doc/layout.rst` the drawn cells (area
0.099 mm2 for the divider and 0.207 mm2 for the integrator, from signoff's LVS), and
`doc/cpu_time.rst` the CPU time of the first cut's CI run and of the spec run above.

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
lock point on transistors at tt at -40, 27 and 85 C for three code pairs each, solves for 32 MHz at
27 C with equal frequencies at -40 and 85 C, refines the 27 C point on the four pairs of multiples
of 4096 around the codes, and then picks the bank code that centres the ring on the lock. The
real-number model's trim, which is to replace this transistor stand-in, is not written yet.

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
