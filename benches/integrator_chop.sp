integrator slope and residual offset with the chopper running
.include $ROOT/spice/integrator.spice

* Reference divider, as in the F2V
.subckt refdiv vdd vss vref
XRT vdd vref vss sky130_fd_pr__res_high_po W=0.35 L=497 mult=1 m=1
XRB vref vss vss sky130_fd_pr__res_high_po W=0.35 L=497 mult=1 m=1
XC vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5
.ends refdiv

* F2V output as a source, 100 kohm and C_filt
.subckt f2vsource vdd vss vf offset=0
Vmid mid vss {vdd/2+offset}
Rsrc mid vf 100k
XCfilt vf vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
.ends f2vsource

.param vin_offset=10m

Vdd vdd 0 {vdd}

* Chopper phases, 4 us period with 2 to 3 ns of dead time and 1 ns edges
Vch1 ch1s 0 pulse({vdd} 0 1996n 1n 1n 2002n 4u)
Vch1b ch1bs 0 pulse(0 {vdd} 1996n 1n 1n 2002n 4u)
Vch2 ch2s 0 pulse(0 {vdd} 2000n 1n 1n 1995n 4u)
Vch2b ch2bs 0 pulse({vdd} 0 2000n 1n 1n 1995n 4u)
Rch1 ch1s ch1 1k
Rch1b ch1bs ch1_b 1k
Rch2 ch2s ch2 1k
Rch2b ch2bs ch2_b 1k

* Integrator with vf offset from vref
Iba iba 0 1u
Xrefa vdd 0 vrefa refdiv
Xsrca vdd 0 vfa f2vsource offset={vin_offset}
Xinta vdd 0 iba vfa vrefa ch1 ch1_b ch2 ch2_b vctla integrator
Cringa vctla 0 50f

* Integrator with vf at vref
Ibb ibb 0 1u
Xrefb vdd 0 vrefb refdiv
Xsrcb vdd 0 vfb f2vsource offset=0
Xintb vdd 0 ibb vfb vrefb ch1 ch1_b ch2 ch2_b vctlb integrator
Cringb vctlb 0 50f

* Ideal integrator on replicas of R_in and C_int, fed with the same vf - vref
Vrepcm repcm 0 {vdd/2}
Erep repin repcm vfa vrefa 1
Xrinrep repin repout 0 integrator_rin
Vsense repout repcm 0
Frep 0 rep Vsense 1
Xcintrep rep 0 integrator_cint
Rrepleak rep 0 1e15

* Start both integrators balanced, with the virtual ground at vref, because the
* integrator alone has no DC operating point.
.ic v(vctla)={vdd/2} v(xinta.ninv)={vdd/2} v(vctlb)={vdd/2} v(xintb.ninv)={vdd/2} v(rep)=0

.option reltol=1e-5
.tran 1n 17u

* Whole chopper periods, sampled 1 us into the straight phase
.meas tran vctla_start find v(vctla) at=5u
.meas tran vctla_end find v(vctla) at=17u
.meas tran rep_start find v(rep) at=5u
.meas tran rep_end find v(rep) at=17u
.meas tran vin_avg avg par('v(vfa)-v(vrefa)') from=5u to=17u
.meas tran vinb_avg avg par('v(vfb)-v(vrefb)') from=5u to=17u
.meas tran vgnd_straight avg par('v(xintb.ninv)-v(vrefb)') from=4.1u to=5.9u
.meas tran vgnd_crossed avg par('v(xintb.ninv)-v(vrefb)') from=6.1u to=7.9u
.meas tran vctlb_start find v(vctlb) at=5u
.meas tran vctlb_end find v(vctlb) at=17u

* The expected slope carries the integrator's inversion, so a sign error gives -1.
.meas tran slope_ratio param='(vctla_end-vctla_start)/(rep_start-rep_end)'
.meas tran time_constant_us param='1e6*vin_avg*12e-6/(rep_end-rep_start)'

* The offset before chopping is half the step of the virtual ground between phases.
.meas tran unchopped_offset_uv param='1e6*(vgnd_straight-vgnd_crossed)/2'

* The residual offset is where the virtual ground sits against vref on average. The
* second term removes the reference divider's own mismatch, which is not the OTA's.
.meas tran offset_uv param='(vctlb_end-vctlb_start)/12e-6*time_constant_us+1e6*vinb_avg'
.end
