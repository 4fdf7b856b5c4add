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

Every figure below comes from the schematic with estimated wire loads (no block is drawn yet), on
the kit's tt, ss and ff corners as `signoff/nosto.limits.toml` defines them. The run that made it is
named in the last column.

RESULTS_TABLE

Rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
reason. That list is printed at the end of every CI run.

## Sign-off

The project needs the machine's `signoff` command, which is the project's sign-off. CI runs
`signoff run signoff/nosto.toml`, which simulates every bench at each corner and holds each figure to
the specification's limits, copied unchanged into `signoff/nosto.limits.toml`. Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Using the macro

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 1 uA sunk into the macro |
| rst_n | input | logic reset, active low, asynchronous assert |
| code_hp[15:0], code_gp[15:0] | input | modulator codes, static, from the production trim |
| bank[4:0] | input | ring capacitor bank, static, from the production trim |
| clk_out | output | 32 MHz, drives up to 50 fF |

Hold rst_n low while the supply ramps, then release it. Reset holds both resistor branches off and
keeps the switched capacitor off the filter node, so a reset during operation leaves the control
voltage where it was.

The production trim is in `trim/production.txt`, written by `make trim`. It measures the open-loop
lock point on transistors at tt at 25 and 85 C for three code pairs each and solves for 32 MHz at
both temperatures, then picks the bank code that centres the ring on the lock.

## Building and testing

You need ngspice, xschem, Icarus Verilog, Yosys, tclsh with tcllib, the SKY130 kit under
`PDK_ROOT` and `signoff`. Then:

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the RTL for co-simulation, synthesises the logic onto the kit's cells |
| `make test` | runs the project's own tests; the last line is `N passed, N failed` |
| `make trim` | searches the production trim on transistors and writes `trim/production.txt` |
| `make branches` | the open-loop lock of each resistor branch at -40, 27 and 85 C |
| `signoff run signoff/nosto.toml` | the sign-off, as CI runs it |
| `.ci/run` | the whole CI |

The test command is `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: ring, nonoverlap, ota, bias, tgate, rswitch, driver |
| `spice/` | hand-written SPICE above the leaves: f2v, integrator, nosto_analog |
| `rtl/` | the logic in SystemVerilog, its testbenches and synthesis script |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | measurement code used by the benches, each part tested in `tests/` |
| `trim/` | the production trim, generated |
| `doc/` | design review, design failures, loop measurement notes, CPU time |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
