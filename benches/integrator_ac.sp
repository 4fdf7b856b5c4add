integrator open-loop gain and loop phase margin
.include $ROOT/spice/integrator.spice

* Reference divider, as in the F2V
.subckt refdiv vdd vss vref
XRT vdd vref vss sky130_fd_pr__res_high_po W=0.35 L=497 mult=1 m=1
XRB vref vss vss sky130_fd_pr__res_high_po W=0.35 L=497 mult=1 m=1
XC vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5
.ends refdiv

* F2V output as a source, 100 kohm and C_filt
.subckt f2vsource vdd vss vf
Vmid mid vss {vdd/2}
Rsrc mid vf 100k
XCfilt vf vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
.ends f2vsource

Vdd vdd 0 {vdd}

* Hold the chopper in the straight phase
Vch1 ch1s 0 {vdd}
Vch1b ch1bs 0 0
Vch2 ch2s 0 0
Vch2b ch2bs 0 {vdd}
Rch1 ch1s ch1 1k
Rch1b ch1bs ch1_b 1k
Rch2 ch2s ch2 1k
Rch2b ch2bs ch2_b 1k

Vac ac 0 dc 0 ac 1

* Open loop: DC follower through L, AC into inn
Iba iba 0 1u
Xrefa vdd 0 refa refdiv
Vdda vdda 0 {vdd}
Xota_a vdda 0 iba refa inna ch1 ch1_b ch2 ch2_b outa ota
Cringa outa 0 50f
Lfba outa inna 1e12
Cina ac inna 1

* Loop: broken at vctl, with the OTA output carrying a replica of the load
Ibb ibb 0 1u
Xrefb vdd 0 refb refdiv
Xsrcb vdd 0 vfb f2vsource
Xrinb vfb ninvb 0 integrator_rin
Xcintb vctlb ninvb integrator_cint
Xota_b vdd 0 ibb refb ninvb ch1 ch1_b ch2 ch2_b outb ota
Cringb vctlb 0 50f
Lbreak outb vctlb 1e12
Cbreak ac vctlb 1
Lfbb outb ninvb 1e12

* Replica of the vctl load on the OTA output
Xsrcr vdd 0 vfr f2vsource
Xrinr vfr ninvr 0 integrator_rin
Xcintr outb ninvr integrator_cint
Cringr outb 0 50f

* Solve the operating point on its own first, because the .ac's own operating point
* fails to converge on this deck.
.control
op
let vctl_dc_v = v(outa)
let supply_ua = -i(vdda)*1e6
echo "vctl_dc_v = $&vctl_dc_v"
echo "ota_current_ua = $&supply_ua"
ac dec 20 1m 1g

* Gain at 1 mHz, far below the dominant pole
meas ac gain_out_db find vdb(outa) at=1m
meas ac gain_in_db find vdb(inna) at=1m
let dc_gain_db = gain_out_db - gain_in_db

* Cbreak holds vctlb at exactly 1 V of AC, so v(outb) is the loop gain with its sign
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
