* switch gate levels from a supply ramp

* supply ramp through the pad resistance, then a small load step on each level
.param ramp=10u step=550u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
vbias vdd vdd_bias 0
xbias vdd_bias 0 vg_hp vg_gp switch_bias
istep_hp 0 vg_hp pwl(0 0 {step} 0 {step+10n} 20n)
istep_gp 0 vg_gp pwl(0 0 {step} 0 {step+10n} 20n)

* pulse inputs from 650 us, 2 MHz, R_gp half a clk32 period after R_hp, through a flip-flop's output resistance
vhp_pulse hp_pulse 0 pulse(0 {vdd} 650u 200p 200p 250n 500n)
vgp_pulse gp_pulse 0 pulse(0 {vdd} {650u+15.625n} 200p 200p 250n 500n)
rhp_source hp_pulse hp 2k
rgp_source gp_pulse gp 2k

* real load: driver and switches, resistors to vf at vdd/2
xdriver vdd 0 vg_hp vg_gp hp gp sel_hp sel_gp_b driver
xswitch vdd 0 sel_hp sel_gp_b hp_low gp_high rswitch
evf vf 0 vdd 0 0.5
xrhp1 vf hp1 0 sky130_fd_pr__res_high_po_0p69 L=104
xrhp2 hp1 hp2 0 sky130_fd_pr__res_high_po_0p69 L=104
xrhp3 hp2 hp3 0 sky130_fd_pr__res_high_po_0p69 L=104
xrhp4 hp3 hp_low 0 sky130_fd_pr__res_high_po_0p69 L=104
xrgp1 gp_high gp1 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp2 gp1 gp2 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp3 gp2 gp3 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp4 gp3 gp4 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp5 gp4 gp5 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp6 gp5 gp6 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp7 gp6 gp7 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp8 gp7 vf sky130_fd_pr__res_generic_po W=0.33 L=155

.control
save vdd vg_hp vg_gp i(vbias) hp gp sel_hp sel_gp_b
tran 20n 700u 0 50n uic

* refer vg_gp to vdd
let vsg_gp = v(vdd) - v(vg_gp)

* settled levels, and their drift over the last 100 us before the step
meas tran vg_hp_final find v(vg_hp) at=545u
meas tran vsg_gp_final find vsg_gp at=545u
meas tran vg_hp_early find v(vg_hp) at=445u
meas tran vsg_gp_early find vsg_gp at=445u
let vg_hp_drift_mv = 1000 * (vg_hp_final - vg_hp_early)
let vsg_gp_drift_mv = 1000 * (vsg_gp_final - vsg_gp_early)
print vg_hp_final vsg_gp_final vg_hp_drift_mv vsg_gp_drift_mv

* time from the start of the ramp to the last exit from 1 mV
let error_hp = abs(v(vg_hp) - vg_hp_final)
let error_gp = abs(vsg_gp - vsg_gp_final)
meas tran settle_hp when error_hp=1m fall=last from=0 to=545u
meas tran settle_gp when error_gp=1m fall=last from=0 to=545u
let settle_hp_us = settle_hp * 1e6
let settle_gp_us = settle_gp * 1e6
print settle_hp_us settle_gp_us

* block current, settled
meas tran idd_bias avg i(vbias) from=540u to=545u
let block_current_ua = idd_bias * 1e6
print block_current_ua

* 20 nA load step at 550 us: peak, the level it returns to by 650 us, and any swing past that level
meas tran hp_before find v(vg_hp) at=549u
meas tran gp_before find v(vg_gp) at=549u
meas tran hp_peak max v(vg_hp) from=550u to=650u
meas tran gp_peak max v(vg_gp) from=550u to=650u
let hp_mark = hp_peak - 10u
let gp_mark = gp_peak - 10u
meas tran hp_past_peak when v(vg_hp)=$&hp_mark fall=1 from=550u to=650u
meas tran gp_past_peak when v(vg_gp)=$&gp_mark fall=1 from=550u to=650u
meas tran hp_end find v(vg_hp) at=650u
meas tran gp_end find v(vg_gp) at=650u
meas tran hp_low min v(vg_hp) from=$&hp_past_peak to=650u
meas tran gp_low min v(vg_gp) from=$&gp_past_peak to=650u
let step_hp_peak_mv = 1000 * (hp_peak - hp_before)
let step_gp_peak_mv = 1000 * (gp_peak - gp_before)
let step_hp_end_mv = 1000 * (hp_end - hp_before)
let step_gp_end_mv = 1000 * (gp_end - gp_before)
let step_hp_ringing_pct = 100 * (hp_end - hp_low) / (hp_peak - hp_end)
let step_gp_ringing_pct = 100 * (gp_end - gp_low) / (gp_peak - gp_end)
print step_hp_peak_mv step_hp_end_mv step_hp_ringing_pct
print step_gp_peak_mv step_gp_end_mv step_gp_ringing_pct

* switching from 650 us: mean shift of each level under its driver's load, and its ripple
meas tran hp_switching avg v(vg_hp) from=680u to=700u
meas tran gp_switching avg v(vg_gp) from=680u to=700u
meas tran hp_ripple pp v(vg_hp) from=680u to=700u
meas tran gp_ripple pp v(vg_gp) from=680u to=700u
let switching_hp_shift_mv = 1000 * (hp_switching - hp_end)
let switching_gp_shift_mv = 1000 * (gp_switching - gp_end)
let switching_hp_ripple_mv = 1000 * hp_ripple
let switching_gp_ripple_mv = 1000 * gp_ripple
print switching_hp_shift_mv switching_hp_ripple_mv switching_gp_shift_mv switching_gp_ripple_mv

* mid-swing of each gate, last cycle
let hp_middle = hp_switching / 2
let gp_middle = (v(vdd)[length(v(vdd)) - 1] + gp_switching) / 2

* pulse width at each switch gate against its input pulse, last cycle
let input_middle = v(vdd)[length(v(vdd)) - 1] / 2
meas tran width_hp_in trig v(hp) val=$&input_middle rise=last targ v(hp) val=$&input_middle fall=last
meas tran width_gp_in trig v(gp) val=$&input_middle rise=last targ v(gp) val=$&input_middle fall=last
meas tran width_hp trig v(sel_hp) val=$&hp_middle rise=last targ v(sel_hp) val=$&hp_middle fall=last
meas tran width_gp trig v(sel_gp_b) val=$&gp_middle fall=last targ v(sel_gp_b) val=$&gp_middle rise=last
let width_hp_error_ps = 1e12 * (width_hp - width_hp_in)
let width_gp_error_ps = 1e12 * (width_gp - width_gp_in)
print width_hp_error_ps width_gp_error_ps
.endc
.end
