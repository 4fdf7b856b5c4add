integrator open-loop gain, drawn cell alone
* The drawn integrator's own configuration holds no other cell, so its neighbours are
* bench elements here: the bias mirror's 1 uA, the chopper phases through 2 kohm, vref
* through the divider's 250 kohm and 10 pF, vf on the filter's 100 pF, and the ring's
* input as 50 fF.

vsupply vdd 0 {vdd}
ibias ib_ota 0 1u

* Hold the chopper in phase one
vch1 ch1_source 0 {vdd}
vch1b ch1_b_source 0 0
vch2 ch2_source 0 0
vch2b ch2_b_source 0 {vdd}
rch1 ch1_source ch1 2k
rch1b ch1_b_source ch1_b 2k
rch2 ch2_source ch2 2k
rch2b ch2_b_source ch2_b 2k

* Divider outputs and the drive in series with vref
vmid mid 0 {vdd/2}
rref mid vref_source 250k
cref vref_source 0 10p
vdrive vref_source vref dc 0 ac 1
cfilter vf 0 100p
xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator
cring vctl 0 50f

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
meas ac dc_gain_db find vdb(gain) at=1m
meas ac unity_gain_hz when vdb(loop)=0 cross=last
meas ac loop_phase_rad find vp(loop) when vdb(loop)=0 cross=last
let phase_margin_deg = 180 + loop_phase_rad*180/pi
echo "phase_margin_deg = $&phase_margin_deg"
rusage time
.endc
.end
