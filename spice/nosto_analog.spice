* nosto-clock analog core

.subckt nosto_analog vdd vss ibias rst_n bank0 bank1 bank2 bank3 bank4 clk_sc clk_chop pwm_hp pwm_gp clk_out

* bias from the SoC's 1 uA
xbias vdd vss ibias ib_ring ib_ota bias

* ring oscillator
xring vdd vss vctl bank0 bank1 bank2 bank3 bank4 ib_ring clk_out ring

* clock phases
* The capacitor charges while clk_sc is low (sc_low) and dumps while it is high (sc_high), so that a
* reset, which holds clk_sc low, leaves the capacitor off vf.
xphase_sc vdd vss clk_sc sc_high sc_high_b sc_low sc_low_b nonoverlap
xphase_chop vdd vss clk_chop ch1 ch1_b ch2 ch2_b nonoverlap

* resistor switch drivers, between the rails and the gate levels that hold each Ron to its poly
xswitch_bias vdd vss vg_hp vg_gp switch_bias
xdriver vdd vss vg_hp vg_gp pwm_hp pwm_gp sel_hp sel_gp_b driver

* divider and integrator
xf2v vdd vss sc_low sc_low_b sc_high sc_high_b sel_hp sel_gp_b vf vref f2v
xintegrator vdd vss ib_ota vf vref ch1 ch1_b ch2 ch2_b vctl integrator

* vf and vref held at mid-supply while reset is asserted
* vctl then starts near vref at power-up; a reset during operation pulls vref, and vctl with it,
* to the precharge's tap, so the loop locks again after release.
xprecharge vdd vss rst_n vref vf precharge

.ends nosto_analog
