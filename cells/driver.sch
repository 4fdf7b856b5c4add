v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switch drivers} -300 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vg_hp}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vg_gp}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=hp}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=gp}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=sel_hp}
C {devices/opin.sym} -300 -90 0 0 {name=p8 lab=sel_hp_b}
C {devices/opin.sym} -300 -60 0 0 {name=p9 lab=sel_gp}
C {devices/opin.sym} -300 -30 0 0 {name=p10 lab=sel_gp_b}
T {Each input is buffered, then split into two phases of equal delay, an inverter on one side and an always-on pass gate on the other, and a weak cross-coupled pair pulls both crossings together. The output inverters run between vss and vg_hp, or between vg_gp and vdd.} -300 30 0 0 0.15 0.15 {}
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
T {W 2.5 and 1.25: sharp edges through the splitter into the output stage, whose trip points are not a fixed share of vdd} -940 380 0 0 0.15 0.15 {}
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
T {W 1.68 and 0.84} 60 -20 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 370 20 350 {lab=hp_2}
C {devices/lab_pin.sym} 20 350 0 0 {name=l25 sig_type=std_logic lab=hp_2}
N -20 400 -40 400 {lab=vdd}
C {devices/lab_pin.sym} -40 400 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 20 430 20 450 {lab=hp_p}
C {devices/lab_pin.sym} 20 450 0 0 {name=l27 sig_type=std_logic lab=hp_p}
N 20 400 40 400 {lab=vss}
C {devices/lab_pin.sym} 40 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {pass gate, about the inverter's delay} 60 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 20 570 20 550 {lab=hp_2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l29 sig_type=std_logic lab=hp_2}
N -20 600 -40 600 {lab=vss}
C {devices/lab_pin.sym} -40 600 0 0 {name=l30 sig_type=std_logic lab=vss}
N 20 630 20 650 {lab=hp_p}
C {devices/lab_pin.sym} 20 650 0 0 {name=l31 sig_type=std_logic lab=hp_p}
N 20 600 40 600 {lab=vdd}
C {devices/lab_pin.sym} 40 600 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 20 770 20 750 {lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l33 sig_type=std_logic lab=vdd}
N -20 800 -40 800 {lab=hp_n}
C {devices/lab_pin.sym} -40 800 0 0 {name=l34 sig_type=std_logic lab=hp_n}
N 20 830 20 850 {lab=hp_p}
C {devices/lab_pin.sym} 20 850 0 0 {name=l35 sig_type=std_logic lab=hp_p}
N 20 800 40 800 {lab=vdd}
C {devices/lab_pin.sym} 40 800 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {W 0.42 L 0.5: weak cross-coupled pair, aligns the two crossings} 60 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 970 20 950 {lab=hp_p}
C {devices/lab_pin.sym} 20 950 0 0 {name=l37 sig_type=std_logic lab=hp_p}
N -20 1000 -40 1000 {lab=hp_n}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l38 sig_type=std_logic lab=hp_n}
N 20 1030 20 1050 {lab=vss}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l39 sig_type=std_logic lab=vss}
N 20 1000 40 1000 {lab=vss}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 20 1170 20 1150 {lab=vdd}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l41 sig_type=std_logic lab=vdd}
N -20 1200 -40 1200 {lab=hp_p}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l42 sig_type=std_logic lab=hp_p}
N 20 1230 20 1250 {lab=hp_n}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l43 sig_type=std_logic lab=hp_n}
N 20 1200 40 1200 {lab=vdd}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 1370 20 1350 {lab=hp_n}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l45 sig_type=std_logic lab=hp_n}
N -20 1400 -40 1400 {lab=hp_p}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l46 sig_type=std_logic lab=hp_p}
N 20 1430 20 1450 {lab=vss}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l47 sig_type=std_logic lab=vss}
N 20 1400 40 1400 {lab=vss}
C {devices/lab_pin.sym} 40 1400 0 0 {name=l48 sig_type=std_logic lab=vss}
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
T {W 3 L 0.35 low Vt: drives the 6 um switch gate, about 12 fF, from vg_hp. Low Vt, so it turns on early in the fall of its gate from vdd and the switch's turn-on edge barely follows the supply} 1060 -20 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MP6 L=0.35 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N 1020 370 1020 350 {lab=vg_hp}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l57 sig_type=std_logic lab=vg_hp}
N 980 400 960 400 {lab=hp_p}
C {devices/lab_pin.sym} 960 400 0 0 {name=l58 sig_type=std_logic lab=hp_p}
N 1020 430 1020 450 {lab=sel_hp_b}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l59 sig_type=std_logic lab=sel_hp_b}
N 1020 400 1040 400 {lab=vg_hp}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l60 sig_type=std_logic lab=vg_hp}
T {half size: drives the half-width dummy with the same edge} 1060 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1020 570 1020 550 {lab=sel_hp_b}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l61 sig_type=std_logic lab=sel_hp_b}
N 980 600 960 600 {lab=hp_p}
C {devices/lab_pin.sym} 960 600 0 0 {name=l62 sig_type=std_logic lab=hp_p}
N 1020 630 1020 650 {lab=vss}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l63 sig_type=std_logic lab=vss}
N 1020 600 1040 600 {lab=vss}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l64 sig_type=std_logic lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 -30 2020 -50 {lab=vdd}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 1980 0 1960 0 {lab=gp_2}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l82 sig_type=std_logic lab=gp_2}
N 2020 30 2020 50 {lab=gp_n}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l83 sig_type=std_logic lab=gp_n}
N 2020 0 2040 0 {lab=vdd}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {same splitter as the R_hp side} 2060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 170 2020 150 {lab=gp_n}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l85 sig_type=std_logic lab=gp_n}
N 1980 200 1960 200 {lab=gp_2}
C {devices/lab_pin.sym} 1960 200 0 0 {name=l86 sig_type=std_logic lab=gp_2}
N 2020 230 2020 250 {lab=vss}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l87 sig_type=std_logic lab=vss}
N 2020 200 2040 200 {lab=vss}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 370 2020 350 {lab=gp_2}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l89 sig_type=std_logic lab=gp_2}
N 1980 400 1960 400 {lab=vdd}
C {devices/lab_pin.sym} 1960 400 0 0 {name=l90 sig_type=std_logic lab=vdd}
N 2020 430 2020 450 {lab=gp_p}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l91 sig_type=std_logic lab=gp_p}
N 2020 400 2040 400 {lab=vss}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP8 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 570 2020 550 {lab=gp_2}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l93 sig_type=std_logic lab=gp_2}
N 1980 600 1960 600 {lab=vss}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l94 sig_type=std_logic lab=vss}
N 2020 630 2020 650 {lab=gp_p}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l95 sig_type=std_logic lab=gp_p}
N 2020 600 2040 600 {lab=vdd}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MP9 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 770 2020 750 {lab=vdd}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 1980 800 1960 800 {lab=gp_n}
C {devices/lab_pin.sym} 1960 800 0 0 {name=l98 sig_type=std_logic lab=gp_n}
N 2020 830 2020 850 {lab=gp_p}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l99 sig_type=std_logic lab=gp_p}
N 2020 800 2040 800 {lab=vdd}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 970 2020 950 {lab=gp_p}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l101 sig_type=std_logic lab=gp_p}
N 1980 1000 1960 1000 {lab=gp_n}
C {devices/lab_pin.sym} 1960 1000 0 0 {name=l102 sig_type=std_logic lab=gp_n}
N 2020 1030 2020 1050 {lab=vss}
C {devices/lab_pin.sym} 2020 1050 0 0 {name=l103 sig_type=std_logic lab=vss}
N 2020 1000 2040 1000 {lab=vss}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 1170 2020 1150 {lab=vdd}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l105 sig_type=std_logic lab=vdd}
N 1980 1200 1960 1200 {lab=gp_p}
C {devices/lab_pin.sym} 1960 1200 0 0 {name=l106 sig_type=std_logic lab=gp_p}
N 2020 1230 2020 1250 {lab=gp_n}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l107 sig_type=std_logic lab=gp_n}
N 2020 1200 2040 1200 {lab=vdd}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 1370 2020 1350 {lab=gp_n}
C {devices/lab_pin.sym} 2020 1350 0 0 {name=l109 sig_type=std_logic lab=gp_n}
N 1980 1400 1960 1400 {lab=gp_p}
C {devices/lab_pin.sym} 1960 1400 0 0 {name=l110 sig_type=std_logic lab=gp_p}
N 2020 1430 2020 1450 {lab=vss}
C {devices/lab_pin.sym} 2020 1450 0 0 {name=l111 sig_type=std_logic lab=vss}
N 2020 1400 2040 1400 {lab=vss}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP11 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 3020 -30 3020 -50 {lab=vdd}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l113 sig_type=std_logic lab=vdd}
N 2980 0 2960 0 {lab=gp_p}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l114 sig_type=std_logic lab=gp_p}
N 3020 30 3020 50 {lab=sel_gp_b}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l115 sig_type=std_logic lab=sel_gp_b}
N 3020 0 3040 0 {lab=vdd}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {W 8 and 1.5: drive the 20 um switch gate, about 55 fF. The PMOS sees the whole supply, so it is made strong to keep its supply-dependent edge short} 3060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MN11 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3020 170 3020 150 {lab=sel_gp_b}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l117 sig_type=std_logic lab=sel_gp_b}
N 2980 200 2960 200 {lab=gp_p}
C {devices/lab_pin.sym} 2960 200 0 0 {name=l118 sig_type=std_logic lab=gp_p}
N 3020 230 3020 250 {lab=vg_gp}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l119 sig_type=std_logic lab=vg_gp}
N 3020 200 3040 200 {lab=vss}
C {devices/lab_pin.sym} 3040 200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {low Vt, for the same reason on the R_gp side, where the source sits at vg_gp} 3060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MP12 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 3020 370 3020 350 {lab=vdd}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l121 sig_type=std_logic lab=vdd}
N 2980 400 2960 400 {lab=gp_n}
C {devices/lab_pin.sym} 2960 400 0 0 {name=l122 sig_type=std_logic lab=gp_n}
N 3020 430 3020 450 {lab=sel_gp}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l123 sig_type=std_logic lab=sel_gp}
N 3020 400 3040 400 {lab=vdd}
C {devices/lab_pin.sym} 3040 400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {half size for the half-width dummy} 3060 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 600 0 0 {name=MN12 L=0.15 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
N 3020 570 3020 550 {lab=sel_gp}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l125 sig_type=std_logic lab=sel_gp}
N 2980 600 2960 600 {lab=gp_n}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l126 sig_type=std_logic lab=gp_n}
N 3020 630 3020 650 {lab=vg_gp}
C {devices/lab_pin.sym} 3020 650 0 0 {name=l127 sig_type=std_logic lab=vg_gp}
N 3020 600 3040 600 {lab=vss}
C {devices/lab_pin.sym} 3040 600 0 0 {name=l128 sig_type=std_logic lab=vss}
