* ring frequency noise from its control path, an estimate from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so this deck
* estimates one part of the clock's jitter from .noise at the ring's operating point: the noise of
* the ring's bias and control branch (its degeneration resistor, its pair and mirrors, the bias
* cell and ibias's mirror), referred to vctl, times the ring's gain. The starving sources' gates
* are common to all five stages, so this noise moves every stage's delay together and appears as
* frequency noise. It leaves out the stages' own noise, which is white and uncorrelated from stage to
* stage, and the noise of the divider, vref and the integrator, which the loop passes below its
* bandwidth; the loop's high pass on the ring's own noise is taken as first order.
* Run by make ring-noise, outside CI.

vsupply vdd 0 {vdd}
ibias vdd ibias 1u
xbias vdd 0 ibias ib_ring ib_ota bias
xload vdd ib_ota ota_bias_input
.include $ROOT/benches/loads/ota_bias_input.spice

* vctl at the tt lock of bank 15 (0.894 V, make trim's ring table) from an ideal source, so that
* the input-referred noise is the ring's own
vcontrol vctl 0 dc 0.894 ac 1
xring vdd 0 vctl vdd vdd vdd vdd 0 ib_ring clk_out ring
cload clk_out 0 50f

* K_vco at the tt lock, 86.3 MHz/V, from the loop bench (signoff sim of loop at tt_1v80_27,
* 2026-12-23)
.param kvco=86.3e6

.control
op
noise v(xring.vbp) vcontrol dec 20 1 100meg
setplot noise1
* frequency noise density referred to vctl, in Hz per root Hz
let sf = inoise_spectrum * 86.3e6
* rms of the frequency averaged over 32 us windows and over one 31.25 ns period, each the
* integral of the density weighted by the window's sinc squared and by the loop's high pass, whose
* corner 1/(2 pi tau) is 236 Hz at tt's time constant of 0.674 ms (loop bench, same run)
let hp = (frequency / 236) * (frequency / 236) / (1 + (frequency / 236) * (frequency / 236))
let x32 = pi * frequency * 32e-6
let w32 = sf * sf * hp * (sin(x32) / x32) * (sin(x32) / x32)
let x1 = pi * frequency * 31.25e-9
let w1 = sf * sf * hp * (sin(x1) / x1) * (sin(x1) / x1)
* cumulative integrals over frequency, whose last points are the totals
let c32 = integ(w32)
let c1 = integ(w1)
let var32 = c32[length(c32) - 1]
let var1 = c1[length(c1) - 1]
* 20 points a decade from 1 Hz: point 60 is 1 kHz, point 120 is 1 MHz
let density_1k = inoise_spectrum[60]
let density_1meg = inoise_spectrum[120]
let window_ppm = sqrt(var32) / 32e6 * 1e6
let period_ppm = sqrt(var1) / 32e6 * 1e6
let period_jitter_ps = period_ppm * 1e-6 * 31.25e-9 * 1e12
let vctl_noise_1k_nv = density_1k * 1e9
let vctl_noise_1meg_nv = density_1meg * 1e9
echo "vctl_noise_1k_nv = $&vctl_noise_1k_nv"
echo "vctl_noise_1meg_nv = $&vctl_noise_1meg_nv"
echo "window_ppm = $&window_ppm"
echo "period_ppm = $&period_ppm"
echo "period_jitter_ps = $&period_jitter_ps"
.endc
.end
