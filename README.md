# nosto-clock

nosto-clock is a crystal-less 32 MHz RC frequency reference for a SKY130 radio SoC. It is a hard
macro with its production trim and the make target that sets it. A current-starved five-stage ring
oscillator is frequency-locked to the time constant of a switched capacitor and two poly resistors.
A frequency-to-voltage divider compares them, a chopped integrator moves the ring's control voltage
until they balance, and two first-order delta-sigma modulators set how long each resistor conducts
in every 2 MHz cycle. R_gp's pulse starts half a clk32 period after R_hp's, the switched capacitor
turns at sixteenths 15 and 1, and each switch turns on to a gate level that a replica loop on its
own poly sets, so that no edges coincide and no switch resistance follows the supply.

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

The last whole `.ci/run` on a clean clone that ran every bench to its end, with a copy of the
shared lock beside it and an empty HOME, ran at commit ce75d17 on this 8-core machine and exited 0
after 2603 s (43.4 minutes, 18553 s of user time), over the specification's 30 minutes.
`signoff run signoff/integrator.toml` ended **SIGNOFF PASS integrator**. `signoff run signoff/f2v.toml` ended SIGNOFF OPEN: its one open
item is the supply row, met on the schematic and kept open by signoff while the switch drivers and
their gate levels have no layout (`f2v:spec:lock_point_supply`). `signoff run signoff/nosto.toml`
ended SIGNOFF OPEN: signoff stops its spec check at the deviation row's locked out-of-reach
records (`nosto:spec:run`, a tool fault), so it judges no row after it and both faults end in an
error. No configuration but the integrator's is signed off. The figures below come from that run,
which gave the same figures as the run of b1c87ec before it (47.6 minutes, exit 1, because its open
list lacked the f2v item); rows after the deviation row were read from the bench logs, not judged
by signoff. A clean-clone `.ci/run` of 51a9b37, which changed only documents and a netlist comment
after ce75d17, exited 1 after 102.5 minutes on 2026-12-24: on that day the machine ran the same
work about 2.7 times slower, and signoff stopped `lock_supply`, `loop` and `supply_current` at
their time-outs (`doc/cpu_time.rst`). The machine stayed that slow, so each configuration now
sets `patience = 3`, which triples every time-out of signoff. A clean-clone `.ci/run` of 3dbdeb5,
the first with it, exited 0 after 121.2 minutes (51493 s of user time) with the same verdicts as
the run of ce75d17 and the same figures in its spec tables and bench logs that were compared.

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | source | status |
|---|---|---|---|---|---|---|
| integrator DC gain | at least 80 dB | 134.0 | 132.5 | 134.8 | `integrator_ac` | met, extracted |
| integrator phase margin in its loop | at least 55 deg | 69.6 | 79.1 | 59.7 | `integrator_ac` | met, extracted |
| open-loop lock shift, 1.62 to 1.98 V, 27 C, drawn cells with the undrawn drivers | at most 1000 ppm | 864.9 | 864.6 | 937.1 | `f2v.toml` | met on the schematic, extracted divider and integrator; open until the drivers are drawn |
| open-loop lock shift with the real drive path, five samples | at most 1000 ppm | 575.4 to 816.0 | | | `lock_supply` | met, extracted divider and integrator |
| integrator offset after chopping, five samples | at most 50 uV | 5.2 to 59.3 | | | `integrator_chop` | unmet in one sample (bench log), extracted |
| leakage into vf, switches off | at most 0.2 nA | 0.0030 | 0.0024 | 0.0338 | `leakage` | met (bench log), schematic |
| start-up to a running SC clock | at most 5 us | 2.66 | 2.88 | 2.67 | `startup` | met, schematic with the divider and integrator extracted |
| ring tuning below / above 32 MHz | at least 25 % | 57.9 / 69.6 | 51.8 / 61.0 | 60.2 / 74.2 | `ring_tuning` | met, schematic |
| closed-loop lock with the production trim | at most 1000 ppm | far above 32 MHz; no figure, the presets do not bracket the lock | | | `loop` | unmet, trim solved on an earlier divider; schematic with the divider and integrator extracted |
| closed-loop time constant | 0.4 to 1.6 ms | 0.66 | 0.75 | 0.49 | `loop`, codes at ss and ff from `make corner-codes` | met, schematic with the divider and integrator extracted |
| supply current | at most 100 uA | 45.04 | | | `supply_current` | met, schematic with the divider and integrator extracted |
| deviation, -40 to 85 C, after each corner's own trim | at most 4000 ppm (stretch 2000) | 8203.0 | 8160.4 | 8142.3 | `model_loop`, model | out of reach with this pair of resistors (floor about 8200 ppm) |
| settling from 1% either side, 32 us windows after 5 ms | at most 500 ppm | 25.9 | 60.4 | 30.1 | `model_loop`, model | met (bench log) |
| model against transistors, open-loop lock at 8/16 and 5/16, -40 / 85 C | at most 500 ppm | 4850.0 / 4037.6 | 7579.4 / 8532.2 | 943.9 / 302.9 | `model_agreement` | unmet at five points |
| trim codes: code_hp, code_gp, bank | 8192 to 57344 | 35925, 22388, 15 | 44701, 31320, 10 | 28604, 16975, 17 | `make trim` (tt), `model_loop` (each corner's own trim) | met, model, in the run of 252deb2 |
| logic bench around the model | no failure | 0 | | | `logic_bench` | met (bench log) |
| logic reset, unknown outputs | none | 0 | | | `logic_reset` | met (bench log) |
| logic setup / hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 1.2793 / 0.0991 (worst of both) | | | `logic_flow` | met (bench log), routed with extracted parasitics |
| logic routing violations | none | 0 | | | `logic_flow` | met (bench log) |

The rows on the schematic are judged with the divider and the integrator extracted and the other
blocks on the schematic. The model's rows take their block figures from transistor runs with the
same netlists, made by each model bench at its own corner and temperature (`doc/model.rst`). The
time constant at ff, 0.49 ms, meets the row but lies just under the 0.5 ms that the design aims
for. The settling row holds on the noiseless model; `make ring-noise` estimates from .noise that
the ring's control path alone moves 32 us windows by about 860 ppm rms at tt, which stays open in
`signoff/pending`. Every open row stands in `signoff/pending` with its cause.
`doc/design_failures.rst` tells how the open-loop bench was found to measure the integrator's
start and how that was mended, which moved every open-loop figure, and how the model's edge charge
became a table; `doc/model.rst` describes the model, its block runs and its trim;
`doc/supply_split.rst` the lock's move across supply split by cause before and after the repairs of
the switches, the five attempts against that row and the drive path under mismatch, `doc/switch_bias.rst` the switches' gate levels,
`doc/branches.rst` records the branch runs and the three attempts against the bow,
`doc/crossings.rst` the crossing runs, `doc/logic.rst` the logic's flow and bench, `doc/layout.rst`
the drawn cells (area 0.064 mm2 for the divider and 0.133 mm2 for the integrator, from signoff's
LVS), and `doc/cpu_time.rst` the time of each bench in that run.

Plots, made by `make plots` from that run's folders (`scripts/plots.tcl`): the model's frequency
against temperature after each corner's trim (`doc/model_temperature.png`), settling from 1% either
side (`doc/model_settling.png`), the ring's frequency against vctl at each corner's own temperature
from the model's block runs of the ring schematic, at tt on the quadratic through -40, 25 and 85 C (`doc/ring_tuning.png`), the integrator's loop gain and phase
(`doc/integrator_loop_gain.png`, `doc/integrator_loop_phase.png`), and the two layouts
(`doc/f2v_layout.png`, `doc/integrator_layout.png`).

## Sign-off

The project needs the machine's `signoff` command, which is the project's sign-off. CI runs
`signoff run` on each configuration in `signoff/`: `nosto.toml` holds every row of the
specification, with the drawn divider and integrator simulated from their extracted netlists and
the other blocks from their schematics, and `f2v.toml` and `integrator.toml` hold the drawn cells
alone, with DRC, LVS and one row each. The limits are copied unchanged into the `*.limits.toml`
files. A row runs only when a bench of it exists, so benches that no row reads (`trim`,
`model_trim`, `corner_codes`, `branches`, `selections`, `supply_split`, `integrator_rc`,
`ring_noise`, `switch_bias`, `switch_ron`) are make targets outside CI. The real-number model's rows (`model_loop`,
`model_agreement`, `logic_bench`) run in CI: each model bench makes its own block runs at its corner
and temperature (`doc/model.rst`). Only a last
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
Reset holds both resistor branches off and keeps the switched capacitor off the filter node, but
the precharge cell pulls vf and vref, and vctl with them, to its own divider's tap, not the
F2V's vref. A reset during operation therefore does not hold the frequency, and the loop must lock
again after release. In the real-number model, from a power-up with C_int empty, the loop is within
500 ppm after 0.640 to 5.379 ms (`model_loop` at the three corners, in the clean-clone run of
51a9b37, whose deviation and settling figures equal those of the table above).

The production trim is in `trim/production.txt`, written by `make trim` from the real-number model
at tt: it measures the loop's frequency at 25 and 85 C, as a tester would, and writes code_hp,
code_gp and the bank that put f(27 C) at 32 MHz and f(85 C) below it by the model's bow, so that
f(-40 C) equals f(85 C) (`doc/model.rst`). It refuses codes outside 8192 to 57344. The earlier
trim on transistors is kept as `make trim-transistors`. The present file was solved on an earlier
divider, and `make trim` has not been run since the switches, their gate levels and the SC timing
changed; with it the loop at tt locks far above 32 MHz and fails the 1000 ppm row.

## Building and testing

You need ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with OpenSTA and KLayout, the
OpenROAD flow scripts under `FLOW_HOME`, tclsh with tcllib, the SKY130 kit under `PDK_ROOT` and
`signoff`. Then:

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, draws the divider and the integrator in Magic, compiles the RTL for co-simulation, synthesises the logic onto the kit's cells |
| `make test` | runs the project's own tests; the last line is `N passed, N failed` |
| `make trim` | trims the real-number model at tt and writes `trim/production.txt` (about 4 minutes) |
| `make trim-transistors` | the earlier trim on transistors, written under `build/trim-transistors` |
| `make ring-noise` | the ring's frequency noise from its control path at tt, an estimate from .noise |
| `make plots RUN=...` | the layout plots and, from a signoff run's folder, the model's and the blocks' curves in `doc/` |
| `make corner-codes` | the code pair and bank that the loop bench runs at ss and ff, written to `trim/corner_CORNER.txt` |
| `make branches CORNER=NAME` | the open-loop lock of each resistor branch at -40, 27 and 85 C, and the trim solved at that corner |
| `make supply-split` | the drawn divider's lock across supply at tt and ff with R_in into a node held at vref, then at vdd/2, in place of the integrator |
| `make held-split` | the open-loop lock's move across supply with vf held, split into each branch's Ron and edges, the packet and their interaction, at the corners and crossings (`doc/supply_split.rst`); `SPLIT_WIDTHS="8 5"` and `SPLIT_CLOCK_HZ=29.1e6` set the widths and the bench clock |
| `make crossings` | each block's shortest bench at the four crossing corners of `benches/crossings.toml`, the open-loop lock across supply with each crossing's own trim |
| `make drive-path` | the lock across supply of the five mismatch samples as built and with the phase cells, the driver and the integrator's input each replaced by ideal sources (`doc/supply_split.rst`) |
| `make switch-bias` | start-up, load step and switching of the resistor switches' gate levels at every corner and crossing (`doc/switch_bias.rst`) |
| `make switch-ron` | each resistor branch with its switch at 1.62 and 1.98 V, at every corner and crossing |
| `make plots` | pictures of the two layouts in `doc/` |
| `make selections` | the open-loop lock across supply at two more pulse-width pairs and fully on |
| `make integrator-rc` | R_in, C_int and R_in C_int of the integrator at the three corners |
| `signoff run signoff/nosto.toml` | the sign-off, as CI runs it |
| `.ci/run` | the whole CI |

The test command is `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: ring, nonoverlap, ota, bias, precharge, tgate, rswitch, driver, switch_bias |
| `layout/` | Magic Tcl scripts that draw the divider and the integrator (`doc/layout.rst`) |
| `spice/` | hand-written SPICE above the leaves: f2v, integrator, nosto_analog |
| `rtl/` | the logic in SystemVerilog, its testbenches, synthesis script, and the configuration and SDC of its OpenROAD flow in `rtl/flow/` |
| `model/` | the real-number SystemVerilog model around the RTL, and its testbenches: the model's runs and the self-checking logic bench (`doc/model.rst`) |
| `benches/` | ngspice decks and Tcl command benches; `benches/loads/` holds the neighbours that every integrator bench includes |
| `scripts/` | measurement code used by the benches, the block runs and runs of the model, tested in `tests/`, the plots and the CPU time report |
| `trim/` | the production trim and the loop bench's codes at ss and ff, generated |
| `doc/` | datasheet, design review, design failures, the model, layout, branches, crossings, integrator, ring, start-up, loop measurement notes, CPU time, plots |
| `tests/` | the project's tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
