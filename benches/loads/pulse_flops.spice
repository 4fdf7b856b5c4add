* Clock and pulse flip-flops on kit cells

* The co-simulated logic's four outputs are registered once more on clk32 by the kit's flip-flops in
* transistors, so that the switch drivers and non-overlap generators see real cell edges at the
* corner. pwm_gp, which the logic moves on the falling edge, is taken by a falling-edge dfrtn_1 with
* its reset held off. All four outputs move one clk32 period later, which keeps their relative timing.
.subckt pulse_flops vdd vss clk32 d_sc d_chop d_hp d_gp clk_sc clk_chop pwm_hp pwm_gp
xsc clk32 d_sc vss vss vdd vdd clk_sc sky130_fd_sc_hd__dfxtp_1
xchop clk32 d_chop vss vss vdd vdd clk_chop sky130_fd_sc_hd__dfxtp_1
xhp clk32 d_hp vss vss vdd vdd pwm_hp sky130_fd_sc_hd__dfxtp_1
xgp clk32 d_gp vdd vss vss vdd vdd pwm_gp sky130_fd_sc_hd__dfrtn_1
.ends pulse_flops
