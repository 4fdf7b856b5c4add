v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switch drivers} -300 -400 0 0 0.4 0.4 {}
T {Each input is buffered on vdd and drives one output inverter, which runs between vss and vg_hp for R_hp and between vg_gp and vdd for R_gp. The R_hp side has one inverter more, so that sel_hp follows hp and sel_gp_b is the inverse of gp} -300 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vg_hp}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vg_gp}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=hp}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=gp}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=sel_hp}
C {devices/opin.sym} -300 -30 0 0 {name=p10 lab=sel_gp_b}
C {sky130_fd_pr/pfet_01v8.sym} -1000 0 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 -30 -980 -50 {lab=vdd}
C {devices/lab_pin.sym} -980 -50 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -1020 0 -1040 0 {lab=hp}
C {devices/lab_pin.sym} -1040 0 0 0 {name=l2 sig_type=std_logic lab=hp}
N -980 30 -980 50 {lab=hp_1}
C {devices/lab_pin.sym} -980 50 0 0 {name=l3 sig_type=std_logic lab=hp_1}
N -980 0 -960 0 {lab=vdd}
C {devices/lab_pin.sym} -960 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W 0.84 and 0.42: light load on the flip-flop} -940 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -980 170 -980 150 {lab=hp_1}
C {devices/lab_pin.sym} -980 150 0 0 {name=l5 sig_type=std_logic lab=hp_1}
N -1020 200 -1040 200 {lab=hp}
C {devices/lab_pin.sym} -1040 200 0 0 {name=l6 sig_type=std_logic lab=hp}
N -980 230 -980 250 {lab=vss}
C {devices/lab_pin.sym} -980 250 0 0 {name=l7 sig_type=std_logic lab=vss}
N -980 200 -960 200 {lab=vss}
C {devices/lab_pin.sym} -960 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 400 0 0 {name=MP14 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 370 -980 350 {lab=vdd}
C {devices/lab_pin.sym} -980 350 0 0 {name=l9 sig_type=std_logic lab=vdd}
N -1020 400 -1040 400 {lab=hp_1}
C {devices/lab_pin.sym} -1040 400 0 0 {name=l10 sig_type=std_logic lab=hp_1}
N -980 430 -980 450 {lab=hp_2}
C {devices/lab_pin.sym} -980 450 0 0 {name=l11 sig_type=std_logic lab=hp_2}
N -980 400 -960 400 {lab=vdd}
C {devices/lab_pin.sym} -960 400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W 2.5 and 1.25: sharp edges into the output stage, whose trip points are not a fixed share of vdd} -940 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 600 0 0 {name=MN14 L=0.15 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -980 570 -980 550 {lab=hp_2}
C {devices/lab_pin.sym} -980 550 0 0 {name=l13 sig_type=std_logic lab=hp_2}
N -1020 600 -1040 600 {lab=hp_1}
C {devices/lab_pin.sym} -1040 600 0 0 {name=l14 sig_type=std_logic lab=hp_1}
N -980 630 -980 650 {lab=vss}
C {devices/lab_pin.sym} -980 650 0 0 {name=l15 sig_type=std_logic lab=vss}
N -980 600 -960 600 {lab=vss}
C {devices/lab_pin.sym} -960 600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l17 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=hp_2}
C {devices/lab_pin.sym} -40 0 0 0 {name=l18 sig_type=std_logic lab=hp_2}
N 20 30 20 50 {lab=hp_n}
C {devices/lab_pin.sym} 20 50 0 0 {name=l19 sig_type=std_logic lab=hp_n}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=hp_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l21 sig_type=std_logic lab=hp_n}
N -20 200 -40 200 {lab=hp_2}
C {devices/lab_pin.sym} -40 200 0 0 {name=l22 sig_type=std_logic lab=hp_2}
N 20 230 20 250 {lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=vss}
N 20 200 40 200 {lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP5 L=0.35 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N 1020 -30 1020 -50 {lab=vg_hp}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l49 sig_type=std_logic lab=vg_hp}
N 980 0 960 0 {lab=hp_n}
C {devices/lab_pin.sym} 960 0 0 0 {name=l50 sig_type=std_logic lab=hp_n}
N 1020 30 1020 50 {lab=sel_hp}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l51 sig_type=std_logic lab=sel_hp}
N 1020 0 1040 0 {lab=vg_hp}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l52 sig_type=std_logic lab=vg_hp}
T {W 3 L 0.35 low Vt: drives the 1.5 um switch gate, about 3 fF, from vg_hp. Low Vt, so it turns on early in the fall of its gate from vdd and the switch's turn-on edge barely follows the supply} 1060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN5 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1020 170 1020 150 {lab=sel_hp}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l53 sig_type=std_logic lab=sel_hp}
N 980 200 960 200 {lab=hp_n}
C {devices/lab_pin.sym} 960 200 0 0 {name=l54 sig_type=std_logic lab=hp_n}
N 1020 230 1020 250 {lab=vss}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l55 sig_type=std_logic lab=vss}
N 1020 200 1040 200 {lab=vss}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W 3: its gate swings to vdd, so its edge follows the supply; kept short in time so that the pulse width moves little} 1060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1000 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 970 -980 950 {lab=vdd}
C {devices/lab_pin.sym} -980 950 0 0 {name=l65 sig_type=std_logic lab=vdd}
N -1020 1000 -1040 1000 {lab=gp}
C {devices/lab_pin.sym} -1040 1000 0 0 {name=l66 sig_type=std_logic lab=gp}
N -980 1030 -980 1050 {lab=gp_1}
C {devices/lab_pin.sym} -980 1050 0 0 {name=l67 sig_type=std_logic lab=gp_1}
N -980 1000 -960 1000 {lab=vdd}
C {devices/lab_pin.sym} -960 1000 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {same buffer as the R_hp side} -940 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1200 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -980 1170 -980 1150 {lab=gp_1}
C {devices/lab_pin.sym} -980 1150 0 0 {name=l69 sig_type=std_logic lab=gp_1}
N -1020 1200 -1040 1200 {lab=gp}
C {devices/lab_pin.sym} -1040 1200 0 0 {name=l70 sig_type=std_logic lab=gp}
N -980 1230 -980 1250 {lab=vss}
C {devices/lab_pin.sym} -980 1250 0 0 {name=l71 sig_type=std_logic lab=vss}
N -980 1200 -960 1200 {lab=vss}
C {devices/lab_pin.sym} -960 1200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1400 0 0 {name=MP16 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 1370 -980 1350 {lab=vdd}
C {devices/lab_pin.sym} -980 1350 0 0 {name=l73 sig_type=std_logic lab=vdd}
N -1020 1400 -1040 1400 {lab=gp_1}
C {devices/lab_pin.sym} -1040 1400 0 0 {name=l74 sig_type=std_logic lab=gp_1}
N -980 1430 -980 1450 {lab=gp_2}
C {devices/lab_pin.sym} -980 1450 0 0 {name=l75 sig_type=std_logic lab=gp_2}
N -980 1400 -960 1400 {lab=vdd}
C {devices/lab_pin.sym} -960 1400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1600 0 0 {name=MN16 L=0.15 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -980 1570 -980 1550 {lab=gp_2}
C {devices/lab_pin.sym} -980 1550 0 0 {name=l77 sig_type=std_logic lab=gp_2}
N -1020 1600 -1040 1600 {lab=gp_1}
C {devices/lab_pin.sym} -1040 1600 0 0 {name=l78 sig_type=std_logic lab=gp_1}
N -980 1630 -980 1650 {lab=vss}
C {devices/lab_pin.sym} -980 1650 0 0 {name=l79 sig_type=std_logic lab=vss}
N -980 1600 -960 1600 {lab=vss}
C {devices/lab_pin.sym} -960 1600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP11 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 3020 -30 3020 -50 {lab=vdd}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l113 sig_type=std_logic lab=vdd}
N 2980 0 2960 0 {lab=gp_2}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l114 sig_type=std_logic lab=gp_2}
N 3020 30 3020 50 {lab=sel_gp_b}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l115 sig_type=std_logic lab=sel_gp_b}
N 3020 0 3040 0 {lab=vdd}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {W 8 and 1.5: drive the 5 um switch gate, about 14 fF. The PMOS sees the whole supply, so it is made strong to keep its supply-dependent edge short} 3060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MN11 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3020 170 3020 150 {lab=sel_gp_b}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l117 sig_type=std_logic lab=sel_gp_b}
N 2980 200 2960 200 {lab=gp_2}
C {devices/lab_pin.sym} 2960 200 0 0 {name=l118 sig_type=std_logic lab=gp_2}
N 3020 230 3020 250 {lab=vg_gp}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l119 sig_type=std_logic lab=vg_gp}
N 3020 200 3040 200 {lab=vss}
C {devices/lab_pin.sym} 3040 200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {low Vt, for the same reason on the R_gp side, where the source sits at vg_gp} 3060 180 0 0 0.15 0.15 {}