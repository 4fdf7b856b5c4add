* nosto_logic RTL in Icarus through d_cosim

.subckt logic_rtl vdd vss clk32 rst_n code_hp0 code_hp1 code_hp2 code_hp3
+ code_hp4 code_hp5 code_hp6 code_hp7 code_hp8 code_hp9 code_hp10 code_hp11
+ code_hp12 code_hp13 code_hp14 code_hp15 code_gp0 code_gp1 code_gp2 code_gp3
+ code_gp4 code_gp5 code_gp6 code_gp7 code_gp8 code_gp9 code_gp10 code_gp11
+ code_gp12 code_gp13 code_gp14 code_gp15 clk_sc clk_chop pwm_hp pwm_gp

* Sense the inputs at half the supply
asense [ %vd(clk32 vss) %vd(rst_n vss) %vd(code_hp15 vss) %vd(code_hp14 vss)
+ %vd(code_hp13 vss) %vd(code_hp12 vss) %vd(code_hp11 vss) %vd(code_hp10 vss)
+ %vd(code_hp9 vss) %vd(code_hp8 vss) %vd(code_hp7 vss) %vd(code_hp6 vss)
+ %vd(code_hp5 vss) %vd(code_hp4 vss) %vd(code_hp3 vss) %vd(code_hp2 vss)
+ %vd(code_hp1 vss) %vd(code_hp0 vss) %vd(code_gp15 vss) %vd(code_gp14 vss)
+ %vd(code_gp13 vss) %vd(code_gp12 vss) %vd(code_gp11 vss) %vd(code_gp10 vss)
+ %vd(code_gp9 vss) %vd(code_gp8 vss) %vd(code_gp7 vss) %vd(code_gp6 vss)
+ %vd(code_gp5 vss) %vd(code_gp4 vss) %vd(code_gp3 vss) %vd(code_gp2 vss)
+ %vd(code_gp1 vss) %vd(code_gp0 vss) ] [ d_clk32 d_rst_n d_code_hp15
+ d_code_hp14 d_code_hp13 d_code_hp12 d_code_hp11 d_code_hp10 d_code_hp9
+ d_code_hp8 d_code_hp7 d_code_hp6 d_code_hp5 d_code_hp4 d_code_hp3 d_code_hp2
+ d_code_hp1 d_code_hp0 d_code_gp15 d_code_gp14 d_code_gp13 d_code_gp12
+ d_code_gp11 d_code_gp10 d_code_gp9 d_code_gp8 d_code_gp7 d_code_gp6
+ d_code_gp5 d_code_gp4 d_code_gp3 d_code_gp2 d_code_gp1 d_code_gp0 ]
+ logic_sense
.model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Run the RTL
* Delay and edges follow sky130_fd_sc_hd__dfxtp_1 at tt in the kit's Liberty,
* with a 53 ps clock slew and a 3.4 fF load: clock to Q 0.307 ns rising and
* 0.297 ns falling, 20-80% slew 47 ps rising and 30 ps falling. The bridge
* ramps run from rail to rail, so they are the slews divided by 0.6, and the
* cosim delay is cut by half a ramp to put the 50% point at clock to Q.
* Hold rst_n low at the start of every run, because the registers start
* unknown in Icarus and stay so until reset.
* The Icarus shim takes the module's ports in order and the first node of a
* bus as its most significant bit, so the codes are listed from bit 15 down.
alogic [ d_clk32 d_rst_n d_code_hp15 d_code_hp14 d_code_hp13 d_code_hp12
+ d_code_hp11 d_code_hp10 d_code_hp9 d_code_hp8 d_code_hp7 d_code_hp6
+ d_code_hp5 d_code_hp4 d_code_hp3 d_code_hp2 d_code_hp1 d_code_hp0
+ d_code_gp15 d_code_gp14 d_code_gp13 d_code_gp12 d_code_gp11 d_code_gp10
+ d_code_gp9 d_code_gp8 d_code_gp7 d_code_gp6 d_code_gp5 d_code_gp4 d_code_gp3
+ d_code_gp2 d_code_gp1 d_code_gp0 ] [ d_clk_sc d_clk_chop d_pwm_hp d_pwm_gp ]
+ logic_model
.model logic_model d_cosim simulation="ivlng" delay=0.27n
+ sim_args=["$ROOT/build/rtl/nosto_logic.vvp"]

* Drive the outputs rail to rail
* The levels follow the vdd parameter, not the vdd node, so the outputs swing
* to the final supply while the node ramps.
adrive [ d_clk_sc d_clk_chop d_pwm_hp d_pwm_gp ] [ %vd(clk_sc vss)
+ %vd(clk_chop vss) %vd(pwm_hp vss) %vd(pwm_gp vss) ] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=79p t_fall=51p

.ends logic_rtl
