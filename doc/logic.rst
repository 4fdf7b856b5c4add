Logic on the kit's OpenROAD flow
================================

The logic (``rtl/nosto_logic.sv``) divides the ring's clock into clk_sc and clk_chop and runs the
two first-order modulators that set each resistor's pulse width. It goes through the kit's stock
OpenROAD flow scripts on the sky130hd platform with nothing of the project's own but a
configuration (``rtl/flow/config.mk``) and an SDC (``rtl/flow/constraint.sdc``). The bench
``benches/logic_flow.tcl`` runs the flow in its own folder, counts the routing violations after
detailed routing, and times the routed block with its extracted parasitics in OpenSTA at each
corner alone.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - item
     - setting
     - reason
   * - clk32
     - 16.0 ns (62.5 MHz), 0.25 ns uncertainty
     - the ring reaches 55.7 MHz at ff with vctl near the rail, and the loop starts from any vctl
   * - derate
     - 0.95 early, 1.05 late, on every path
     - the specification's 5% derate
   * - code_hp, code_gp
     - false paths
     - static trim inputs
   * - rst_n
     - false path
     - synchronised on chip by two flip-flops
   * - clk_sc, clk_chop, pwm_hp, pwm_gp
     - output delay of 0.2 of the period, 10 fF load
     - they drive the nonoverlap and driver cells beside the block
   * - slow corner
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
     - nearest Liberty to ss_1v62_m40
   * - fast corner
     - ``sky130_fd_sc_hd__ff_100C_1v95``
     - nearest Liberty to ff_1v98_85

The flow repairs both corners in one session with a hold margin of 0.1 ns. The clock gate that
clocks the modulators once per SC cycle is the kit's ``dlclkp_1``, instantiated in the RTL under
``SYNTHESIS``, so the paths through the modulators are timed as single-cycle paths of clk32, which
is pessimistic by a factor of 16.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - row
   * - worst setup slack, ns
     - 2.1441
     - 11.4422
     - ``logic_setup_slack``, at least 0
   * - worst hold slack, ns
     - 0.8317
     - 0.0987
     - ``logic_hold_slack``, at least 0
   * - routing violations
     - 0
     -
     - ``logic_routing``, at most 0

The figures come from the routed layout with its extracted parasitics, in ``.ci/run`` on a clean
clone of commit 2cce2d2, and the same in a run outside CI made by
``signoff sim signoff/nosto.toml logic_flow``. The flow runs on one thread (``NUM_CORES=1``)
because it shares the machine with the simulations in CI. The longest setup path at the slow corner runs from
an accumulator register through the twelve-bit adder into a level register. The hold slack is
least at the fast corner.

Self-checking bench and its fault
---------------------------------

``benches/logic_bench.tcl`` runs the RTL inside the real-number model in Icarus
(``model/tb/logic_bench_tb.sv``), with the typical block figures of
``tests/cases/model_typical.txt``, and prints ``failures``, the count of its failed checks, for the
``logic_bench`` row:

- over one period of the accumulators, 4096 SC cycles, each resistor conducts for exactly code
  sixteenths, at the codes 8192 and 57344 both ways round, near 1/2, 1/3 and 1/4, at the pair
  30000 and 16610, the production trim's codes, code_hp twice code_gp, and four pairs drawn from a
  fixed seed;
- every cycle carries one pulse on each resistor, from the cycle's first sixteenth, n or n + 1
  sixteenths long with n the code's top four bits, and between 2 and 14 sixteenths; pwm_hp moves
  on the rising clk32 edge and pwm_gp, from a falling-edge flip-flop, half a period later;
- clk_sc is high from the second to the fifteenth sixteenth of each cycle, and clk_chop changes
  only where clk_sc falls, every fourth cycle, 1024 times in the period;
- a reset during operation takes every output low within one clk32 period and holds them low, and
  after its release the outputs start again within 40 periods with no unknown value;
- with the ring in place and C_int empty, the loop locks within 0.2% of the frequency that the
  model's own equation gives with vf's ripple inside a cycle, and every 32 us window from 6 to 8 ms lies within 500 ppm of their
  mean.

A run outside CI at commit 1f42323 (``tclsh benches/logic_bench.tcl``, model) gave ``failures = 0``
in 21 s, the loop locking at 32.1153 MHz against 32.1329 MHz from the equation with vf's ripple,
with windows within 2.2 ppm of their mean.

The planted fault ``tests/faults/accumulator_carry_dropped.patch`` drops the accumulator's carry
from the level, a slip in one line. The same bench on a copy with the patch printed failed density
checks from the first code pair whose lower twelve bits are not zero (32768 conducting sixteenths
for code_hp 32805, 20480 for code_gp 21868); only its first eight lines were read. So the
``logic_bench`` row fails; signoff plants the fault in each CI run.
