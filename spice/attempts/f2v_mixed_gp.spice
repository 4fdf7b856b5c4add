* frequency-to-voltage divider, R_gp with a third of res_high_po (attempt against the bow)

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
* 8 x 108.5 um of 0.33 um res_generic_po and 2 x 68.2 um of 0.69 um res_high_po: 218 kohm,
* 30% of it in res_high_po
xrgp1 gp_high gp1 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp2 gp1 gp2 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp3 gp2 gp3 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp4 gp3 gp4 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp5 gp4 gp5 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp6 gp5 gp6 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp7 gp6 gp7 sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp8 gp7 gpm sky130_fd_pr__res_generic_po W=0.33 L=108.5
xrgp9 gpm gph vss sky130_fd_pr__res_high_po_0p69 L=68.2
xrgp10 gph vf vss sky130_fd_pr__res_high_po_0p69 L=68.2

* substrate capacitance of the res_generic_po segments, an estimate until the block is drawn
* and extracted: 15.6 fF a segment, split between its ends
csub_gp1a gp_high vss 7.8f
csub_gp1b gp1 vss 7.8f
csub_gp2a gp1 vss 7.8f
csub_gp2b gp2 vss 7.8f
csub_gp3a gp2 vss 7.8f
csub_gp3b gp3 vss 7.8f
csub_gp4a gp3 vss 7.8f
csub_gp4b gp4 vss 7.8f
csub_gp5a gp4 vss 7.8f
csub_gp5b gp5 vss 7.8f
csub_gp6a gp5 vss 7.8f
csub_gp6b gp6 vss 7.8f
csub_gp7a gp6 vss 7.8f
csub_gp7b gp7 vss 7.8f
csub_gp8a gp7 vss 7.8f
csub_gp8b gpm vss 7.8f

* switches at the rail ends, so vf sees no switch junction
xswitch vdd vss sel_hp sel_gp_b hp_low gp_high rswitch

* reference at vdd/2
* 2 x 2 x 525 um of 0.69 um res_high_po: 500 kohm each arm, the same material as R_hp
xref1 vdd ref1 vss sky130_fd_pr__res_high_po_0p69 L=525
xref2 ref1 vref vss sky130_fd_pr__res_high_po_0p69 L=525
xref3 vref ref2 vss sky130_fd_pr__res_high_po_0p69 L=525
xref4 ref2 vss vss sky130_fd_pr__res_high_po_0p69 L=525
* 70 um square MIM: 10 pF holds vref against chopper kicks
xcref vref vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* filter capacitor: 10 x 70 um square MIM, 100 pF, ripple under 5 mV a packet
xfilt vf vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=10 m=10

* estimated wire loads, removed once the block is drawn
Cwire_cs cs vss 3f
Cwire_vf vf vss 20f
Cwire_hp hp_low vss 5f
Cwire_gp gp_high vss 8f
Cwire_vref vref vss 10f

.ends f2v
