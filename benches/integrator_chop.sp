integrator offset before and after chopping
.include $ROOT/spice/f2v.spice
.include $ROOT/benches/loads/bias_source.spice
.include $ROOT/benches/loads/chopper_phases.spice
.include $ROOT/benches/loads/f2v_source.spice
.include $ROOT/benches/loads/ring_load.spice

vsupply vdd 0 {vdd}

* Chop at 250 kHz from the start with 200 ps edges, phase one first
* A held phase before chopping left the drawn OTA slewing out of its operating point for
* up to 5 us and kicked vref, which then settled for over 10 us. Each chopper half-period
* is itself a static phase once the OTA has settled, about 0.6 us after each edge.
vclock clock 0 pulse({vdd} 0 2u 200p 200p 1.9998u 4u)

xphases vdd 0 clock ch1 ch1_b ch2 ch2_b chopper_phases
xbias vdd 0 ib_ring ib_ota bias_source
xf2v vdd 0 vf vref f2v_source
xintegrator vdd 0 ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator
xring vdd 0 vctl ib_ring ring_load

* Start at mid-supply, because the integrator alone has no DC operating point
.ic v(vctl)={vdd/2} v(xintegrator.ninv)={vdd/2}

.save v(clock) v(ch1) v(ch2) v(vf) v(vref) v(vctl) v(xintegrator.ninv)
.tran 1n 24.1u

* Offset before chopping, in the second microsecond of each half-period
.meas tran offset_straight avg par('v(xintegrator.ninv)-v(vref)') from=21u to=22u
.meas tran offset_crossed avg par('v(xintegrator.ninv)-v(vref)') from=23u to=24u
.meas tran offset_straight_uv param='1e6*offset_straight'
.meas tran offset_crossed_uv param='1e6*offset_crossed'
.meas tran unchopped_offset_uv param='offset_straight_uv'

* Residual offset over the fifth and sixth chopper periods
* The virtual ground's average against vref is the offset, because vf settles to it at lock
* as long as the input chopper puts no net current into the virtual ground.
.meas tran offset_fifth avg par('v(xintegrator.ninv)-v(vref)') from=16u to=20u
.meas tran offset_sixth avg par('v(xintegrator.ninv)-v(vref)') from=20u to=24u
.meas tran offset param='(offset_fifth+offset_sixth)/2'
.meas tran offset_uv param='1e6*offset'
.meas tran offset_magnitude_uv param='1e6*abs(offset)'
.meas tran offset_change_uv param='1e6*(offset_sixth-offset_fifth)'

* Terms of the lock offset, which adds R_in C_int times the vctl slope to vf against vref
.meas tran vf_offset avg par('v(vf)-v(vref)') from=16u to=24u
.meas tran vf_offset_uv param='1e6*vf_offset'
.meas tran ramp_start find par('v(vctl)-v(xintegrator.ninv)') at=16u
.meas tran ramp_end find par('v(vctl)-v(xintegrator.ninv)') at=24u
.meas tran vctl_slope_v_per_ms param='(ramp_end-ramp_start)/8e-3'
.end
