logic_cells supply current at tt

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/logic/nosto_logic.spice

* Supply through an ammeter
vsupply vsupply 0 {vdd}
vmeter vsupply vdd 0

* Clock through a kit buffer on its own ammeter
vclock_meter vsupply vdd_clock 0
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
xclock clk_source vss_clock vss_clock vdd_clock vdd_clock clk32 sky130_fd_sc_hd__clkbuf_2
vss_clock vss_clock 0 0

* Reset
vreset rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

* Codes 26624 and 40960, with light loads on the outputs
xlogic vdd 0 clk32 rst_n 0 0 0 0 0 0 0 0 0 0 0 vdd 0 vdd vdd 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 vdd 0 vdd clk_sc clk_chop pwm_hp pwm_gp logic_cells
cload1 clk_sc 0 5f
cload2 clk_chop 0 5f
cload3 pwm_hp 0 5f
cload4 pwm_gp 0 5f

.control
set num_threads=1
option klu
save clk32 rst_n clk_sc clk_chop pwm_hp pwm_gp vmeter#branch vclock_meter#branch
tran 1n 4.6u
meas tran idd_avg avg i(vmeter) from=0.55u to=4.55u
meas tran sc_period trig v(clk_sc) val=0.9 rise=2 targ v(clk_sc) val=0.9 rise=3
meas tran chop_high trig v(clk_chop) val=0.9 rise=1 targ v(clk_chop) val=0.9 fall=1
meas tran hp_width trig v(pwm_hp) val=0.9 rise=3 targ v(pwm_hp) val=0.9 fall=3
meas tran gp_width trig v(pwm_gp) val=0.9 rise=3 targ v(pwm_gp) val=0.9 fall=3
meas tran clock_avg avg i(vclock_meter) from=0.55u to=4.55u
let idd_ua = idd_avg * 1e6
let clock_ua = clock_avg * 1e6
print idd_ua clock_ua
.endc
.end
