* chopper phase cell on the bench clock

.subckt chopper_phases vdd vss clock ch1 ch1_b ch2 ch2_b
* counter flip-flop output resistance and wire
rclock clock clk_chop 2k
cwire clk_chop vss 5f
xphase_chop vdd vss clk_chop ch1 ch1_b ch2 ch2_b nonoverlap
.ends chopper_phases
