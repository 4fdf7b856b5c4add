* edge charge of the divider's switches across supply

.include $ROOT/spice/f2v.spice

* one divider with its kit flip-flops, nonoverlap and driver, vf held
.subckt edge_path vdd clk32 sc_d hp_d gp_d vf
xflop_sc clk32 sc_d vdd 0 0 vdd vdd clk_sc sky130_fd_sc_hd__dfrtp_1
xflop_hp clk32 hp_d vdd 0 0 vdd vdd pwm_hp sky130_fd_sc_hd__dfrtp_1
xflop_gp clk32 gp_d vdd 0 0 vdd vdd pwm_gp sky130_fd_sc_hd__dfrtp_1
xphase vdd 0 clk_sc sc_high sc_high_b sc_low sc_low_b nonoverlap
xdriver vdd 0 pwm_hp pwm_gp sel_hp sel_gp_b driver
xf2v vdd 0 sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v
.ends edge_path

* supply end at 1.62 V
vdd_low vdd_low 0 1.62
* clock with 100 ps edges through a small driver's output impedance
vclock_low clock_low 0 pulse(0 1.62 7.8125n 100p 100p 15.525n 31.25n)
rclock_low clock_low clk32_low 2k
cclock_low clk32_low 0 5f
* flip-flop inputs, changing half a clock period before the edges that take them
vsc_low sc_low 0 pulse(0 1.62 54.688n 100p 100p 249.9n 500n)
vw4_low w4_low 0 pulse(0 1.62 54.688n 100p 100p 124.9n 500n)
vw12_low w12_low 0 pulse(0 1.62 54.688n 100p 100p 374.9n 500n)
vhold_sc_low vf_sc_low 0 0.81
xsc_low vdd_low clk32_low sc_low 0 0 vf_sc_low edge_path
vhold_hp4_low vf_hp4_low 0 0.81
xhp4_low vdd_low clk32_low 0 w4_low 0 vf_hp4_low edge_path
vhold_hp12_low vf_hp12_low 0 0.81
xhp12_low vdd_low clk32_low 0 w12_low 0 vf_hp12_low edge_path
vhold_gp4_low vf_gp4_low 0 0.81
xgp4_low vdd_low clk32_low 0 0 w4_low vf_gp4_low edge_path
vhold_gp12_low vf_gp12_low 0 0.81
xgp12_low vdd_low clk32_low 0 0 w12_low vf_gp12_low edge_path

* supply end at 1.98 V
vdd_high vdd_high 0 1.98
* clock with 100 ps edges through a small driver's output impedance
vclock_high clock_high 0 pulse(0 1.98 7.8125n 100p 100p 15.525n 31.25n)
rclock_high clock_high clk32_high 2k
cclock_high clk32_high 0 5f
* flip-flop inputs, changing half a clock period before the edges that take them
vsc_high sc_high 0 pulse(0 1.98 54.688n 100p 100p 249.9n 500n)
vw4_high w4_high 0 pulse(0 1.98 54.688n 100p 100p 124.9n 500n)
vw12_high w12_high 0 pulse(0 1.98 54.688n 100p 100p 374.9n 500n)
vhold_sc_high vf_sc_high 0 0.99
xsc_high vdd_high clk32_high sc_high 0 0 vf_sc_high edge_path
vhold_hp4_high vf_hp4_high 0 0.99
xhp4_high vdd_high clk32_high 0 w4_high 0 vf_hp4_high edge_path
vhold_hp12_high vf_hp12_high 0 0.99
xhp12_high vdd_high clk32_high 0 w12_high 0 vf_hp12_high edge_path
vhold_gp4_high vf_gp4_high 0 0.99
xgp4_high vdd_high clk32_high 0 0 w4_high vf_gp4_high edge_path
vhold_gp12_high vf_gp12_high 0 0.99
xgp12_high vdd_high clk32_high 0 0 w12_high vf_gp12_high edge_path

.control
save i(vhold_sc_low) i(vhold_hp4_low) i(vhold_hp12_low) i(vhold_gp4_low) i(vhold_gp12_low) i(vhold_sc_high) i(vhold_hp4_high) i(vhold_hp12_high) i(vhold_gp4_high) i(vhold_gp12_high)
tran 1n 3035.16n

* charge into vf over four SC cycles, positive into vf
meas tran q_sc_low integ i(vhold_sc_low) from=1003.91n to=3003.91n
meas tran q_hp4_low integ i(vhold_hp4_low) from=1003.91n to=3003.91n
meas tran q_hp12_low integ i(vhold_hp12_low) from=1003.91n to=3003.91n
meas tran q_gp4_low integ i(vhold_gp4_low) from=1003.91n to=3003.91n
meas tran q_gp12_low integ i(vhold_gp12_low) from=1003.91n to=3003.91n
meas tran q_sc_high integ i(vhold_sc_high) from=1003.91n to=3003.91n
meas tran q_hp4_high integ i(vhold_hp4_high) from=1003.91n to=3003.91n
meas tran q_hp12_high integ i(vhold_hp12_high) from=1003.91n to=3003.91n
meas tran q_gp4_high integ i(vhold_gp4_high) from=1003.91n to=3003.91n
meas tran q_gp12_high integ i(vhold_gp12_high) from=1003.91n to=3003.91n

* split each branch into a part per sixteenth and a part per pulse
let packet_low = q_sc_low / 4
let hp_step_low = (q_hp12_low - q_hp4_low) / 32
let hp_edge_low = q_hp4_low / 4 - 4 * hp_step_low
let gp_step_low = (q_gp12_low - q_gp4_low) / 32
let gp_edge_low = q_gp4_low / 4 - 4 * gp_step_low
let packet_eff_low = packet_low + hp_edge_low + gp_edge_low
* lock at pulses of 8 and 5 sixteenths, scaled from the 32 MHz of this run
let f_low = 32 * -(8 * hp_step_low + 5 * gp_step_low) / packet_eff_low
let packet_high = q_sc_high / 4
let hp_step_high = (q_hp12_high - q_hp4_high) / 32
let hp_edge_high = q_hp4_high / 4 - 4 * hp_step_high
let gp_step_high = (q_gp12_high - q_gp4_high) / 32
let gp_edge_high = q_gp4_high / 4 - 4 * gp_step_high
let packet_eff_high = packet_high + hp_edge_high + gp_edge_high
* lock at pulses of 8 and 5 sixteenths, scaled from the 32 MHz of this run
let f_high = 32 * -(8 * hp_step_high + 5 * gp_step_high) / packet_eff_high

* report the edge charges and the lock that they predict
let packet_low_fc = packet_low * 1e15
let hp_edge_low_fc = hp_edge_low * 1e15
let gp_edge_low_fc = gp_edge_low * 1e15
print packet_low_fc hp_edge_low_fc gp_edge_low_fc
let packet_high_fc = packet_high * 1e15
let hp_edge_high_fc = hp_edge_high * 1e15
let gp_edge_high_fc = gp_edge_high * 1e15
print packet_high_fc hp_edge_high_fc gp_edge_high_fc
let f_low_mhz = f_low
let f_high_mhz = f_high
print f_low_mhz f_high_mhz

* split the predicted shift by cause, each as its move of the lock in ppm
let per_volt = (packet_low / 1.62 + packet_high / 1.98) / 2
let sc_ppm = -(packet_high / 1.98 - packet_low / 1.62) / per_volt * 1e6
let hp_edge_ppm = -(hp_edge_high / 1.98 - hp_edge_low / 1.62) / per_volt * 1e6
let gp_edge_ppm = -(gp_edge_high / 1.98 - gp_edge_low / 1.62) / per_volt * 1e6
let net_per_volt = -(8 * (hp_step_low / 1.62 + hp_step_high / 1.98) + 5 * (gp_step_low / 1.62 + gp_step_high / 1.98)) / 2
let hp_switch_ppm = -8 * (hp_step_high / 1.98 - hp_step_low / 1.62) / net_per_volt * 1e6
let gp_switch_ppm = -5 * (gp_step_high / 1.98 - gp_step_low / 1.62) / net_per_volt * 1e6
let shift_ppm = (f_high - f_low) / ((f_high + f_low) / 2) * 1e6
print sc_ppm hp_edge_ppm gp_edge_ppm hp_switch_ppm gp_switch_ppm shift_ppm
.endc
.end
