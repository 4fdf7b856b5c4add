logic_rtl co-simulation at fixed codes

.param vdd=1.8
.include logic_rtl.spice

vsupply vdd 0 {vdd}

* Clock and reset
vclk clk32 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
vreset rst_n 0 pwl(0 0 200n 0 200.1n {vdd})

* Codes 26624 and 40960, with light loads on the outputs
xlogic vdd 0 clk32 rst_n 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd vdd 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 vdd 0 vdd clk_sc clk_chop pwm_hp pwm_gp logic_rtl
cload1 clk_sc 0 5f
cload2 clk_chop 0 5f
cload3 pwm_hp 0 5f
cload4 pwm_gp 0 5f

.control
set num_threads=1
save clk32 rst_n clk_sc clk_chop pwm_hp pwm_gp
tran 20p 4.6u
meas tran sc_period trig v(clk_sc) val=0.9 rise=2 targ v(clk_sc) val=0.9 rise=3
meas tran sc_high trig v(clk_sc) val=0.9 rise=2 targ v(clk_sc) val=0.9 fall=2
meas tran chop_high trig v(clk_chop) val=0.9 rise=1 targ v(clk_chop) val=0.9 fall=1
meas tran hp_width_a trig v(pwm_hp) val=0.9 rise=3 targ v(pwm_hp) val=0.9 fall=3
meas tran hp_width_b trig v(pwm_hp) val=0.9 rise=4 targ v(pwm_hp) val=0.9 fall=4
meas tran gp_width trig v(pwm_gp) val=0.9 rise=3 targ v(pwm_gp) val=0.9 fall=3
meas tran sc_to_hp trig v(clk_sc) val=0.9 fall=3 targ v(pwm_hp) val=0.9 rise=3
meas tran hp_to_gp trig v(pwm_hp) val=0.9 rise=3 targ v(pwm_gp) val=0.9 rise=3
meas tran clock_to_sc trig v(clk32) val=0.9 td=1.77u rise=1 targ v(clk_sc) val=0.9 td=1.77u rise=1
meas tran sc_rise trig v(clk_sc) val=0.36 rise=3 targ v(clk_sc) val=1.44 rise=3
meas tran sc_fall trig v(clk_sc) val=1.44 fall=3 targ v(clk_sc) val=0.36 fall=3
meas tran sc_max max v(clk_sc)
.endc
.end
