* leakage into vf with the switches off

.include $ROOT/spice/f2v.spice

vsupply vdd 0 {vdd}

* resistor switches off through their driver, switched ends held at vf
xbias vdd 0 vg_hp vg_gp switch_bias
xdriver vdd 0 vg_hp vg_gp 0 0 sel_hp sel_gp_b driver
vhp_end hp_low 0 {vdd/2}
vgp_end gp_high 0 {vdd/2}
xswitch vdd 0 sel_hp sel_gp_b hp_low gp_high rswitch

* dump switch off with the capacitor charged
vcs_full cs_full 0 {vdd}
vvf_dump vf_dump 0 {vdd/2}
xdump vdd 0 0 vdd cs_full vf_dump tgate

* charge switch off while the capacitor sits on vf, the divider's xmcharge
vvf_charge vf_charge 0 {vdd/2}
xmcharge vf_charge vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* whole divider in the charge phase, vf held
* Its net current also holds the junctions on vf and both resistors' leakage paths.
vphase_on phase_on 0 {vdd}
vvf vf 0 {vdd/2}
xf2v vdd 0 phase_on 0 0 phase_on sel_hp sel_gp_b vf vref f2v

.control
op

* report each path into vf in nA, positive into vf
let gp_switch_na = i(vgp_end) * 1e9
let hp_switch_na = i(vhp_end) * 1e9
let dump_switch_na = i(vvf_dump) * 1e9
let charge_switch_na = i(vvf_charge) * 1e9
let f2v_net_na = i(vvf) * 1e9
print gp_switch_na hp_switch_na dump_switch_na charge_switch_na f2v_net_na

* sum the paths by magnitude, so that opposite signs cannot hide one
let leakage_na = abs(gp_switch_na) + abs(hp_switch_na) + abs(dump_switch_na) + abs(charge_switch_na)
print leakage_na
.endc
.end
