* frequency-to-voltage divider, head-rich R_hp (attempt against the bow)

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
* 97 x 3.22 um of 0.69 um res_high_po: 198 kohm, a fifth of it in the segments' heads
xrhp1 vf hp1 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp2 hp1 hp2 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp3 hp2 hp3 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp4 hp3 hp4 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp5 hp4 hp5 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp6 hp5 hp6 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp7 hp6 hp7 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp8 hp7 hp8 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp9 hp8 hp9 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp10 hp9 hp10 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp11 hp10 hp11 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp12 hp11 hp12 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp13 hp12 hp13 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp14 hp13 hp14 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp15 hp14 hp15 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp16 hp15 hp16 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp17 hp16 hp17 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp18 hp17 hp18 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp19 hp18 hp19 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp20 hp19 hp20 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp21 hp20 hp21 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp22 hp21 hp22 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp23 hp22 hp23 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp24 hp23 hp24 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp25 hp24 hp25 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp26 hp25 hp26 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp27 hp26 hp27 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp28 hp27 hp28 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp29 hp28 hp29 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp30 hp29 hp30 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp31 hp30 hp31 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp32 hp31 hp32 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp33 hp32 hp33 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp34 hp33 hp34 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp35 hp34 hp35 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp36 hp35 hp36 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp37 hp36 hp37 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp38 hp37 hp38 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp39 hp38 hp39 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp40 hp39 hp40 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp41 hp40 hp41 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp42 hp41 hp42 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp43 hp42 hp43 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp44 hp43 hp44 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp45 hp44 hp45 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp46 hp45 hp46 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp47 hp46 hp47 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp48 hp47 hp48 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp49 hp48 hp49 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp50 hp49 hp50 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp51 hp50 hp51 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp52 hp51 hp52 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp53 hp52 hp53 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp54 hp53 hp54 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp55 hp54 hp55 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp56 hp55 hp56 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp57 hp56 hp57 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp58 hp57 hp58 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp59 hp58 hp59 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp60 hp59 hp60 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp61 hp60 hp61 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp62 hp61 hp62 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp63 hp62 hp63 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp64 hp63 hp64 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp65 hp64 hp65 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp66 hp65 hp66 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp67 hp66 hp67 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp68 hp67 hp68 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp69 hp68 hp69 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp70 hp69 hp70 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp71 hp70 hp71 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp72 hp71 hp72 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp73 hp72 hp73 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp74 hp73 hp74 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp75 hp74 hp75 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp76 hp75 hp76 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp77 hp76 hp77 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp78 hp77 hp78 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp79 hp78 hp79 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp80 hp79 hp80 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp81 hp80 hp81 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp82 hp81 hp82 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp83 hp82 hp83 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp84 hp83 hp84 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp85 hp84 hp85 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp86 hp85 hp86 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp87 hp86 hp87 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp88 hp87 hp88 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp89 hp88 hp89 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp90 hp89 hp90 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp91 hp90 hp91 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp92 hp91 hp92 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp93 hp92 hp93 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp94 hp93 hp94 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp95 hp94 hp95 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp96 hp95 hp96 vss sky130_fd_pr__res_high_po_0p69 L=3.22
xrhp97 hp96 hp_low vss sky130_fd_pr__res_high_po_0p69 L=3.22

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

* substrate capacitance of R_gp, an estimate until the block is drawn and extracted
* The kit's res_generic_po has none. Each segment gets 0.106 fF/um2 of area and 0.054 fF/um of
* edge, 22.2 fF, split between its ends.
csub_gp1a gp_high vss 11.1f
csub_gp1b gp1 vss 11.1f
csub_gp2a gp1 vss 11.1f
csub_gp2b gp2 vss 11.1f
csub_gp3a gp2 vss 11.1f
csub_gp3b gp3 vss 11.1f
csub_gp4a gp3 vss 11.1f
csub_gp4b gp4 vss 11.1f
csub_gp5a gp4 vss 11.1f
csub_gp5b gp5 vss 11.1f
csub_gp6a gp5 vss 11.1f
csub_gp6b gp6 vss 11.1f
csub_gp7a gp6 vss 11.1f
csub_gp7b gp7 vss 11.1f
csub_gp8a gp7 vss 11.1f
csub_gp8b vf vss 11.1f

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
