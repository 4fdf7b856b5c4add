integrator offset before and after chopping
.include $ROOT/spice/f2v.spice
.include $ROOT/benches/loads/bias_source.spice
.include $ROOT/benches/loads/chopper_phases.spice
.include $ROOT/benches/loads/f2v_source.spice
.include $ROOT/benches/loads/ring_load.spice

vsupply vdd 0 {vdd}

* Hold the chopper in phase one, then in phase two, then run it at 250 kHz with 200 ps edges
* Each static phase lasts long enough for the OTA to slew in from its start, which takes
* up to 4 us with the drawn cell's 5.5 pF Miller capacitor.
vclock clock 0 pwl(0 {vdd} 6u {vdd} 6.0002u 0 10u 0 10.0002u {vdd} 12u {vdd} 12.0002u 0 14u 0) r=10u

xphases vdd 0 clock ch1 ch1_b ch2 ch2_b chopper_phases
xbias vdd 0 ib_ring ib_ota bias_source
xf2v vdd 0 vf vref f2v_source
xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator
xring vdd 0 vctl ib_ring ring_load

* Start at mid-supply, because the integrator alone has no DC operating point
.ic v(vctl)={vdd/2} v(xintegrator.ninv)={vdd/2}

.save v(clock) v(ch1) v(ch2) v(vf) v(vref) v(vctl) v(xintegrator.ninv)
.tran 1n 18u

* Static offset in each phase, after the start and the phase change have settled
.meas tran offset_straight avg par('v(xintegrator.ninv)-v(vref)') from=5u to=6u
.meas tran offset_crossed avg par('v(xintegrator.ninv)-v(vref)') from=9u to=10u
.meas tran offset_straight_uv param='1e6*offset_straight'
.meas tran offset_crossed_uv param='1e6*offset_crossed'
.meas tran unchopped_offset_uv param='offset_straight_uv'

* Residual offset over the second chopper period
* The virtual ground's average against vref is the offset, because vf settles to it at lock
* and the OTA's inputs carry no net current.
.meas tran offset avg par('v(xintegrator.ninv)-v(vref)') from=14u to=18u
.meas tran offset_uv param='1e6*offset'
.meas tran offset_magnitude_uv param='1e6*abs(offset)'
.end
