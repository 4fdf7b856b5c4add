* start-up from a supply ramp

.include $ROOT/spice/f2v.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/nosto_analog.spice
.include $ROOT/benches/logic_rtl.spice
.include $ROOT/benches/ties.spice

* supply ramp in 1 us, bias current following it, reset released 0.5 us later
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u)
vreset rst_n 0 pwl(0 0 1.5u 0 1.5001u {vdd})

* codes 32768 and 20480, bank 16
vhigh high 0 pwl(0 0 1u {vdd})
xcodes high 0 code_hp0 code_hp1 code_hp2 code_hp3 code_hp4 code_hp5 code_hp6 code_hp7 code_hp8
+ code_hp9 code_hp10 code_hp11 code_hp12 code_hp13 code_hp14 code_hp15 code_gp0 code_gp1 code_gp2
+ code_gp3 code_gp4 code_gp5 code_gp6 code_gp7 code_gp8 code_gp9 code_gp10 code_gp11 code_gp12
+ code_gp13 code_gp14 code_gp15 bank0 bank1 bank2 bank3 bank4 code_ties

xlogic vdd 0 clk_out rst_n code_hp0 code_hp1 code_hp2 code_hp3 code_hp4 code_hp5 code_hp6 code_hp7
+ code_hp8 code_hp9 code_hp10 code_hp11 code_hp12 code_hp13 code_hp14 code_hp15 code_gp0 code_gp1
+ code_gp2 code_gp3 code_gp4 code_gp5 code_gp6 code_gp7 code_gp8 code_gp9 code_gp10 code_gp11
+ code_gp12 code_gp13 code_gp14 code_gp15 clk_sc clk_chop pwm_hp pwm_gp logic_rtl
xanalog vdd 0 ibias bank0 bank1 bank2 bank3 bank4 clk_sc clk_chop pwm_hp pwm_gp clk_out nosto_analog
cload clk_out 0 50f

.tran 0.1n 5.5u uic

* running SC clock: the second dump phase after reset
.meas tran clock_start when v(xanalog.sc_high)={vdd/2} rise=2
.meas tran clock_us param='clock_start*1e6'
.meas tran vctl_at_release find v(xanalog.vctl) at=1.5u
.end
