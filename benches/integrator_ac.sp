integrator open-loop gain and loop phase margin
.include $ROOT/spice/f2v.spice
.include $ROOT/benches/loads/bias_source.spice
.include $ROOT/benches/loads/chopper_phases.spice
.include $ROOT/benches/loads/f2v_source.spice
.include $ROOT/benches/loads/ring_load.spice

vsupply vdd 0 {vdd}

* Hold the chopper in phase one
vclock clock 0 {vdd}
xphases vdd 0 clock ch1 ch1_b ch2 ch2_b chopper_phases

* Drive the OTA's non-inverting input in series with vref
* The integrator is drawn as one cell, so its loop can't be broken at vctl. With the
* drive at vref, vctl/(vref - ninv) is the OTA's gain in place, and ninv/(vref - ninv)
* is the loop gain through C_int, with the real loads on both.
xbias vdd 0 ib_ring ib_ota bias_source
xf2v vdd 0 vf vref_source f2v_source
vdrive vref_source vref dc 0 ac 1
xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator
xring vdd 0 vctl ib_ring ring_load

* Close the loop at DC only, so that vctl sits at vref
lfeedback vctl vf 1e15

.control
op
let vctl_dc_v = v(vctl)
echo "vctl_dc_v = $&vctl_dc_v"
ac dec 20 1m 1g
let error = v(vref) - v(xintegrator.ninv)
let gain = v(vctl) / error
let loop = v(xintegrator.ninv) / error

* Gain at 1 mHz, where it is flat
meas ac dc_gain_db find vdb(gain) at=1m

* Phase margin where the loop gain crosses unity
meas ac unity_gain_hz when vdb(loop)=0 cross=last
meas ac loop_phase_rad find vp(loop) when vdb(loop)=0 cross=last
let phase_margin_deg = 180 + loop_phase_rad*180/pi
let unity_gain_mhz = unity_gain_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"

* Loop gain and phase for the datasheet's plot (scripts/plots.tcl), in the run's folder
let loop_db = vdb(loop)
let loop_phase = vp(loop)
wrdata loop.txt loop_db loop_phase
rusage time
.endc
.end
