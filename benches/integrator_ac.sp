integrator open-loop gain and loop phase margin
.include $ROOT/spice/f2v.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/benches/loads/bias_source.spice
.include $ROOT/benches/loads/chopper_phases.spice
.include $ROOT/benches/loads/f2v_source.spice
.include $ROOT/benches/loads/ring_load.spice

vsupply vdd 0 {vdd}

* Hold the chopper in phase one
vclock clock 0 {vdd}
xphases vdd 0 clock ch1 ch1_b ch2 ch2_b chopper_phases

vac ac 0 dc 0 ac 1

* Open loop: DC follower through L, AC into inn
xbiasa vdd 0 ib_ringa ib_otaa bias_source
xf2va vdd 0 vfa vrefa f2v_source
xota_a vdd 0 ib_otaa vrefa inna ch1 ch1_b ch2 ch2_b outa ota
xringa vdd 0 outa ib_ringa ring_load
lfba outa inna 1e12
cina ac inna 1

* Loop broken at vctl: the real C_int and ring on vctlb, a replica of that load on the OTA output
xbiasb vdd 0 ib_ringb ib_otab bias_source
xf2vb vdd 0 vfb vrefb f2v_source
xrinb vfb ninvb 0 integrator_rin
xcintb vctlb ninvb integrator_cint
xota_b vdd 0 ib_otab vrefb ninvb ch1 ch1_b ch2 ch2_b outb ota
xringb vdd 0 vctlb ib_ringb ring_load
lbreak outb vctlb 1e12
cbreak ac vctlb 1
lfbb outb ninvb 1e12

* Replica of the vctl load
xbiasr vdd 0 ib_ringr vdd bias_source
xf2vr vdd 0 vfr vrefr f2v_source
xrinr vfr ninvr 0 integrator_rin
xcintr outb ninvr integrator_cint
xringr vdd 0 outb ib_ringr ring_load

* Solve the operating point on its own first, because the .ac's own operating point
* fails to converge on this deck.
.control
op
let vctl_dc_v = v(outa)
let supply_ua = -i(vsupply)*1e6
echo "vctl_dc_v = $&vctl_dc_v"
ac dec 20 1m 1g

* Gain at 1 mHz, far below the dominant pole
meas ac gain_out_db find vdb(outa) at=1m
meas ac gain_in_db find vdb(inna) at=1m
let dc_gain_db = gain_out_db - gain_in_db

* cbreak holds vctlb at exactly 1 V of AC, so v(outb) is the loop gain with its sign
* inverted, and its phase is the phase margin itself.
meas ac unity_gain_hz when vdb(outb)=0 cross=last
meas ac phase_rad find vp(outb) when vdb(outb)=0 cross=last
let phase_margin_deg = phase_rad*180/pi
let unity_gain_mhz = unity_gain_hz/1e6

echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
rusage time
.endc
.end
