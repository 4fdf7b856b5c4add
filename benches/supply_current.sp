* supply current with the logic as kit cells

.include $ROOT/spice/f2v.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/nosto_analog.spice
.include $ROOT/build/logic/nosto_logic.spice
.include $ROOT/benches/ties.spice

* supply, bias current drawn from it, reset released early
vsupply vdd 0 {vdd}
ibias vdd ibias 1u
vreset rst_n 0 pwl(0 0 0.3u 0 0.3001u {vdd})

* codes 32768 and 20480, bank 16
xcodes vdd 0 code_hp0 code_hp1 code_hp2 code_hp3 code_hp4 code_hp5 code_hp6 code_hp7 code_hp8
+ code_hp9 code_hp10 code_hp11 code_hp12 code_hp13 code_hp14 code_hp15 code_gp0 code_gp1 code_gp2
+ code_gp3 code_gp4 code_gp5 code_gp6 code_gp7 code_gp8 code_gp9 code_gp10 code_gp11 code_gp12
+ code_gp13 code_gp14 code_gp15 bank0 bank1 bank2 bank3 bank4 code_ties

xlogic vdd 0 clk_out rst_n code_hp0 code_hp1 code_hp2 code_hp3 code_hp4 code_hp5 code_hp6 code_hp7
+ code_hp8 code_hp9 code_hp10 code_hp11 code_hp12 code_hp13 code_hp14 code_hp15 code_gp0 code_gp1
+ code_gp2 code_gp3 code_gp4 code_gp5 code_gp6 code_gp7 code_gp8 code_gp9 code_gp10 code_gp11
+ code_gp12 code_gp13 code_gp14 code_gp15 clk_sc clk_chop pwm_hp pwm_gp logic_cells
xanalog vdd 0 ibias bank0 bank1 bank2 bank3 bank4 clk_sc clk_chop pwm_hp pwm_gp clk_out nosto_analog
cload clk_out 0 50f

* start the loop near mid-range
.ic v(xanalog.vctl)={vdd/2} v(xanalog.vf)={vdd/2} v(xanalog.xintegrator.ninv)={vdd/2}
.option klu
.tran 1n 5.6u

* average over 4 us, one chopper period only at 32 MHz (about 108 clk32 cycles with bank 16)
.meas tran idd avg i(vsupply) from=1.6u to=5.6u
.meas tran idd_ua param='-idd*1e6'
.meas tran clock_periods trig v(clk_out) val={vdd/2} rise=20 targ v(clk_out) val={vdd/2} rise=148
.end
