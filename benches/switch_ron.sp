* resistor branch resistance across supply

* one copy of both branches, switched on through the driver
.subckt branches vdd vss vf_hp vf_gp
xbias vdd vss vg_hp vg_gp switch_bias
xdriver vdd vss vg_hp vg_gp vdd vdd sel_hp sel_gp_b driver
xswitch vdd vss sel_hp sel_gp_b hp_low gp_high rswitch
xrhp1 vf_hp hp1 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp2 hp1 hp2 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp3 hp2 hp3 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp4 hp3 hp_low vss sky130_fd_pr__res_high_po_0p69 L=104
xrgp1 gp_high gp1 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp2 gp1 gp2 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp3 gp2 gp3 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp4 gp3 gp4 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp5 gp4 gp5 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp6 gp5 gp6 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp7 gp6 gp7 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp8 gp7 vf_gp sky130_fd_pr__res_generic_po W=0.33 L=155
.ends branches

* the two resistors alone, ends on the rails
.subckt resistors vdd vss vf_hp vf_gp
xrhp1 vf_hp hp1 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp2 hp1 hp2 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp3 hp2 hp3 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp4 hp3 vss vss sky130_fd_pr__res_high_po_0p69 L=104
xrgp1 vdd gp1 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp2 gp1 gp2 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp3 gp2 gp3 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp4 gp3 gp4 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp5 gp4 gp5 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp6 gp5 gp6 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp7 gp6 gp7 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp8 gp7 vf_gp sky130_fd_pr__res_generic_po W=0.33 L=155
.ends resistors

* both branches with each switch gate 1 mV weaker than its loop sets it
.subckt nudged vdd vss vf_hp vf_gp sel_hp sel_gp_b
xswitch vdd vss sel_hp sel_gp_b hp_low gp_high rswitch
xrhp1 vf_hp hp1 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp2 hp1 hp2 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp3 hp2 hp3 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp4 hp3 hp_low vss sky130_fd_pr__res_high_po_0p69 L=104
xrgp1 gp_high gp1 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp2 gp1 gp2 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp3 gp2 gp3 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp4 gp3 gp4 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp5 gp4 gp5 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp6 gp5 gp6 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp7 gp6 gp7 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp8 gp7 vf_gp sky130_fd_pr__res_generic_po W=0.33 L=155
.ends nudged

* both supply ends side by side, and the resistors alone at the corner supply, vf held at vdd/2
.param vlow=1.62 vhigh=1.98
vlow vdd_low 0 {vlow}
vhp_low vf_hp_low 0 {vlow/2}
vgp_low vf_gp_low 0 {vlow/2}
xlow vdd_low 0 vf_hp_low vf_gp_low branches
vhigh vdd_high 0 {vhigh}
vhp_high vf_hp_high 0 {vhigh/2}
vgp_high vf_gp_high 0 {vhigh/2}
xhigh vdd_high 0 vf_hp_high vf_gp_high branches
vref vdd_ref 0 {vdd}
vhp_ref vf_hp_ref 0 {vdd/2}
vgp_ref vf_gp_ref 0 {vdd/2}
xref vdd_ref 0 vf_hp_ref vf_gp_ref resistors

* gate sensitivity at 1.62 V: the low copy's gate levels, 1 mV weaker
bnudge_hp sel_hp_nudge 0 v=v(xlow.vg_hp)-1m
bnudge_gp sel_gp_nudge 0 v=v(xlow.vg_gp)+1m
vhp_nudge vf_hp_nudge 0 {vlow/2}
vgp_nudge vf_gp_nudge 0 {vlow/2}
xnudge vdd_low 0 vf_hp_nudge vf_gp_nudge sel_hp_nudge sel_gp_nudge nudged

.control
op

* report the gate levels at both ends
let vg_hp_low = v(xlow.vg_hp)
let vg_hp_high = v(xhigh.vg_hp)
let vg_gp_low = v(vdd_low) - v(xlow.vg_gp)
let vg_gp_high = v(vdd_high) - v(xhigh.vg_gp)
print vg_hp_low vg_hp_high vg_gp_low vg_gp_high

* take each branch's resistance from its current at vf = vdd/2
let r_hp = -v(vf_hp_ref) / i(vhp_ref)
let r_gp = v(vf_gp_ref) / i(vgp_ref)
let r_hp_low = -v(vf_hp_low) / i(vhp_low)
let r_hp_high = -v(vf_hp_high) / i(vhp_high)
let r_gp_low = v(vf_gp_low) / i(vgp_low)
let r_gp_high = v(vf_gp_high) / i(vgp_high)
print r_hp r_hp_low r_hp_high r_gp r_gp_low r_gp_high

* find the switch share against the resistor alone
let ron_hp_low = r_hp_low - r_hp
let ron_hp_high = r_hp_high - r_hp
let ron_gp_low = r_gp_low - r_gp
let ron_gp_high = r_gp_high - r_gp
let ron_hp_share_pct = 100 * ron_hp_low / r_hp_low
let ron_gp_share_pct = 100 * ron_gp_low / r_gp_low
print ron_hp_low ron_hp_high ron_gp_low ron_gp_high ron_hp_share_pct ron_gp_share_pct

* move across supply, in ppm of the branch
let ron_hp_move_ppm = 1e6 * (r_hp_high - r_hp_low) / r_hp_low
let ron_gp_move_ppm = 1e6 * (r_gp_high - r_gp_low) / r_gp_low
print ron_hp_move_ppm ron_gp_move_ppm

* branch change for 1 mV less gate drive, in ppm of the branch
let r_hp_nudge = -v(vf_hp_nudge) / i(vhp_nudge)
let r_gp_nudge = v(vf_gp_nudge) / i(vgp_nudge)
let gate_hp_ppm_per_mv = 1e6 * (r_hp_nudge - r_hp_low) / r_hp_low
let gate_gp_ppm_per_mv = 1e6 * (r_gp_nudge - r_gp_low) / r_gp_low
print gate_hp_ppm_per_mv gate_gp_ppm_per_mv
.endc
.end
