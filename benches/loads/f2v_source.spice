* frequency-to-voltage divider as the source of vf and vref

* Hold the divider as reset leaves it, with clk_sc and both pulse trains low, so that Cs charges
* off vf and both resistors are off. vf then settles to wherever the integrator balances.
.subckt f2v_source vdd vss vf vref
rclock clk_sc vss 2k
rhp pwm_hp vss 2k
rgp pwm_gp vss 2k
xphase_sc vdd vss clk_sc sc_high sc_high_b sc_low sc_low_b nonoverlap
xswitch_bias vdd vss vg_hp vg_gp switch_bias
xdriver vdd vss vg_hp vg_gp pwm_hp pwm_gp sel_hp sel_gp_b driver
xf2v vdd vss sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v
.ends f2v_source
