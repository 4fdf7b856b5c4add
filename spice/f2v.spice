* frequency-to-voltage divider

.subckt f2v vdd vss phi1 phi1_b phi2 phi2_b sel_hp sel_gp_b vf vref

* switched capacitor, charged to vdd in phi1 and dumped into vf in phi2
* 15.6 um square MIM: 0.5 pF, one packet of about 0.45 pC at 1.8 V
xcs cs vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
* The charge phase lasts two sixteenths less two dead times, about 50 ns, so the charge switch
* settles Cs within 20 time constants at ss, -40 C, 1.62 V. Only a PMOS passes vdd. A half-width
* dummy on cs, gated by phi1, takes back the switch's channel charge as it opens.
xmcharge cs phi1_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmcharge_dummy cs phi1 cs vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xdump vdd vss phi2 phi2_b cs vf tgate

* R_hp sinks vf while sel_hp is high
* 4 x 104 um of 0.69 um res_high_po: 198 kohm, which puts the typical trim's code_hp near 1/2
xrhp1 vf hp1 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp2 hp1 hp2 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp3 hp2 hp3 vss sky130_fd_pr__res_high_po_0p69 L=104
xrhp4 hp3 hp_low vss sky130_fd_pr__res_high_po_0p69 L=104

* R_gp sources into vf while sel_gp_b is low
* 8 x 155 um of 0.33 um res_generic_po: 218 kohm, in the same ratio to R_hp as before
xrgp1 gp_high gp1 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp2 gp1 gp2 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp3 gp2 gp3 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp4 gp3 gp4 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp5 gp4 gp5 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp6 gp5 gp6 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp7 gp6 gp7 sky130_fd_pr__res_generic_po W=0.33 L=155
xrgp8 gp7 vf sky130_fd_pr__res_generic_po W=0.33 L=155

* switches at the rail ends, so vf sees no switch junction
xswitch vdd vss sel_hp sel_gp_b hp_low gp_high rswitch

* reference at vdd/2
* 2 x 8 x 131.25 um of 0.69 um res_high_po: 500 kohm each arm, the same material as R_hp,
* drawn interdigitated in pairs between dummies
xref1 vdd up1 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref2 up1 up2 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref3 up2 up3 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref4 up3 up4 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref5 up4 up5 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref6 up5 up6 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref7 up6 up7 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref8 up7 vref vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref9 vref low1 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref10 low1 low2 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref11 low2 low3 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref12 low3 low4 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref13 low4 low5 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref14 low5 low6 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref15 low6 low7 vss sky130_fd_pr__res_high_po_0p69 L=131.25
xref16 low7 vss vss sky130_fd_pr__res_high_po_0p69 L=131.25
* 6 MIM units of 30 um square: 11 pF holds vref against chopper kicks
xcref vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=6 m=6

* filter capacitor: 54 MIM units of 30 um square, 98 pF, ripple under 5 mV a packet
xfilt vf vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=54 m=54

.ends f2v
