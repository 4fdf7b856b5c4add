v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switch gate levels} -300 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=vg_hp}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=vg_gp}
T {Each loop holds a replica of its resistor switch at a fixed fraction of a segment of the same poly, so the switch's Ron follows its resistor and not the supply} -300 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=nbias}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=nbias}
N -20 0 -40 0 {lab=nbias}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 1 L 4: NMOS unit diode, long L for mirror accuracy} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 170 20 150 {lab=pbias}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 sig_type=std_logic lab=pbias}
N -20 200 -40 200 {lab=nbias}
C {devices/lab_pin.sym} -40 200 0 0 {name=l6 sig_type=std_logic lab=nbias}
N 20 230 20 250 {lab=degen}
C {devices/lab_pin.sym} 20 250 0 0 {name=l7 sig_type=std_logic lab=degen}
N 20 200 40 200 {lab=vss}
C {devices/lab_pin.sym} 40 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W 4 L 4: four units against the diode, so the unit current is set by about n Ut ln 4 across RB and not by the supply} 60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RB L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
N 0 370 0 350 {lab=degen}
C {devices/lab_pin.sym} 0 350 0 0 {name=l9 sig_type=std_logic lab=degen}
N 0 430 0 450 {lab=vss}
C {devices/lab_pin.sym} 0 450 0 0 {name=l10 sig_type=std_logic lab=vss}
N -20 400 -40 400 {lab=vss}
C {devices/lab_pin.sym} -40 400 0 0 {name=l11 sig_type=std_logic lab=vss}
T {0.35 um res_high_po, L 320, 300 kohm: unit current 0.16 to 0.21 uA across the corners} 60 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 20 630 20 650 {lab=pbias}
C {devices/lab_pin.sym} 20 650 0 0 {name=l12 sig_type=std_logic lab=pbias}
N -20 600 -40 600 {lab=pbias}
C {devices/lab_pin.sym} -40 600 0 0 {name=l13 sig_type=std_logic lab=pbias}
N 20 570 20 550 {lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 20 600 40 600 {lab=vdd}
C {devices/lab_pin.sym} 40 600 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {W 2 L 4: PMOS unit diode} 60 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 20 830 20 850 {lab=nbias}
C {devices/lab_pin.sym} 20 850 0 0 {name=l16 sig_type=std_logic lab=nbias}
N -20 800 -40 800 {lab=pbias}
C {devices/lab_pin.sym} -40 800 0 0 {name=l17 sig_type=std_logic lab=pbias}
N 20 770 20 750 {lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 20 800 40 800 {lab=vdd}
C {devices/lab_pin.sym} 40 800 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {W 2 L 4: one unit into the NMOS diode, closes the loop of the reference} 60 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 -30 -980 -50 {lab=vdd}
C {devices/lab_pin.sym} -980 -50 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -1020 0 -1040 0 {lab=vss}
C {devices/lab_pin.sym} -1040 0 0 0 {name=l21 sig_type=std_logic lab=vss}
N -980 30 -980 50 {lab=start1}
C {devices/lab_pin.sym} -980 50 0 0 {name=l22 sig_type=std_logic lab=start1}
N -980 0 -960 0 {lab=vdd}
C {devices/lab_pin.sym} -960 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {five of W 0.42 L 20 in series: weak pull-up, about 0.1 uA once the reference runs} -940 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 200 0 0 {name=MS4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 170 -980 150 {lab=start1}
C {devices/lab_pin.sym} -980 150 0 0 {name=l24 sig_type=std_logic lab=start1}
N -1020 200 -1040 200 {lab=vss}
C {devices/lab_pin.sym} -1040 200 0 0 {name=l25 sig_type=std_logic lab=vss}
N -980 230 -980 250 {lab=start2}
C {devices/lab_pin.sym} -980 250 0 0 {name=l26 sig_type=std_logic lab=start2}
N -980 200 -960 200 {lab=vdd}
C {devices/lab_pin.sym} -960 200 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 400 0 0 {name=MS5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 370 -980 350 {lab=start2}
C {devices/lab_pin.sym} -980 350 0 0 {name=l28 sig_type=std_logic lab=start2}
N -1020 400 -1040 400 {lab=vss}
C {devices/lab_pin.sym} -1040 400 0 0 {name=l29 sig_type=std_logic lab=vss}
N -980 430 -980 450 {lab=start3}
C {devices/lab_pin.sym} -980 450 0 0 {name=l30 sig_type=std_logic lab=start3}
N -980 400 -960 400 {lab=vdd}
C {devices/lab_pin.sym} -960 400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 600 0 0 {name=MS6 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 570 -980 550 {lab=start3}
C {devices/lab_pin.sym} -980 550 0 0 {name=l32 sig_type=std_logic lab=start3}
N -1020 600 -1040 600 {lab=vss}
C {devices/lab_pin.sym} -1040 600 0 0 {name=l33 sig_type=std_logic lab=vss}
N -980 630 -980 650 {lab=start4}
C {devices/lab_pin.sym} -980 650 0 0 {name=l34 sig_type=std_logic lab=start4}
N -980 600 -960 600 {lab=vdd}
C {devices/lab_pin.sym} -960 600 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 800 0 0 {name=MS7 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N -980 770 -980 750 {lab=start4}
C {devices/lab_pin.sym} -980 750 0 0 {name=l36 sig_type=std_logic lab=start4}
N -1020 800 -1040 800 {lab=vss}
C {devices/lab_pin.sym} -1040 800 0 0 {name=l37 sig_type=std_logic lab=vss}
N -980 830 -980 850 {lab=start}
C {devices/lab_pin.sym} -980 850 0 0 {name=l38 sig_type=std_logic lab=start}
N -980 800 -960 800 {lab=vdd}
C {devices/lab_pin.sym} -960 800 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1000 0 0 {name=MS2 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -980 970 -980 950 {lab=start}
C {devices/lab_pin.sym} -980 950 0 0 {name=l40 sig_type=std_logic lab=start}
N -1020 1000 -1040 1000 {lab=nbias}
C {devices/lab_pin.sym} -1040 1000 0 0 {name=l41 sig_type=std_logic lab=nbias}
N -980 1030 -980 1050 {lab=vss}
C {devices/lab_pin.sym} -980 1050 0 0 {name=l42 sig_type=std_logic lab=vss}
N -980 1000 -960 1000 {lab=vss}
C {devices/lab_pin.sym} -960 1000 0 0 {name=l43 sig_type=std_logic lab=vss}
T {W 2 L 1: holds start low while nbias is up} -940 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1200 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N -980 1170 -980 1150 {lab=pbias}
C {devices/lab_pin.sym} -980 1150 0 0 {name=l44 sig_type=std_logic lab=pbias}
N -1020 1200 -1040 1200 {lab=start}
C {devices/lab_pin.sym} -1040 1200 0 0 {name=l45 sig_type=std_logic lab=start}
N -980 1230 -980 1250 {lab=vss}
C {devices/lab_pin.sym} -980 1250 0 0 {name=l46 sig_type=std_logic lab=vss}
N -980 1200 -960 1200 {lab=vss}
C {devices/lab_pin.sym} -960 1200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {W 0.42 L 1: pulls pbias down until the reference carries current} -940 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP1 L=4 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 1020 30 1020 50 {lab=rep_hp}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l48 sig_type=std_logic lab=rep_hp}
N 980 0 960 0 {lab=pbias}
C {devices/lab_pin.sym} 960 0 0 0 {name=l49 sig_type=std_logic lab=pbias}
N 1020 -30 1020 -50 {lab=vdd}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 1020 0 1040 0 {lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {W 32 L 4, 16 units, about 3 uA into the replica} 1060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1020 170 1020 150 {lab=rep_hp}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l52 sig_type=std_logic lab=rep_hp}
N 980 200 960 200 {lab=vg_hp}
C {devices/lab_pin.sym} 960 200 0 0 {name=l53 sig_type=std_logic lab=vg_hp}
N 1020 230 1020 250 {lab=rep_hp1}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l54 sig_type=std_logic lab=rep_hp1}
N 1020 200 1040 200 {lab=vss}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l55 sig_type=std_logic lab=vss}
T {replica: three fingers of the R_hp switch in series, 27 times its Ron} 1060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1020 370 1020 350 {lab=rep_hp1}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l56 sig_type=std_logic lab=rep_hp1}
N 980 400 960 400 {lab=vg_hp}
C {devices/lab_pin.sym} 960 400 0 0 {name=l57 sig_type=std_logic lab=vg_hp}
N 1020 430 1020 450 {lab=rep_hp2}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l58 sig_type=std_logic lab=rep_hp2}
N 1020 400 1040 400 {lab=vss}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 1020 570 1020 550 {lab=rep_hp2}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l60 sig_type=std_logic lab=rep_hp2}
N 980 600 960 600 {lab=vg_hp}
C {devices/lab_pin.sym} 960 600 0 0 {name=l61 sig_type=std_logic lab=vg_hp}
N 1020 630 1020 650 {lab=vss}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l62 sig_type=std_logic lab=vss}
N 1020 600 1040 600 {lab=vss}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MP2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 1020 830 1020 850 {lab=seg_hp}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l64 sig_type=std_logic lab=seg_hp}
N 980 800 960 800 {lab=pbias}
C {devices/lab_pin.sym} 960 800 0 0 {name=l65 sig_type=std_logic lab=pbias}
N 1020 770 1020 750 {lab=vdd}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l66 sig_type=std_logic lab=vdd}
N 1020 800 1040 800 {lab=vdd}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {W 2 L 4, one unit into the poly piece, a sixteenth of the replica's current} 1060 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1000 0 0 {name=RS1 L=416 model=res_high_po_0p69 spiceprefix=X mult=1}
N 1000 970 1000 950 {lab=seg_hp}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l68 sig_type=std_logic lab=seg_hp}
N 1000 1030 1000 1050 {lab=vss}
C {devices/lab_pin.sym} 1000 1050 0 0 {name=l69 sig_type=std_logic lab=vss}
N 980 1000 960 1000 {lab=vss}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l70 sig_type=std_logic lab=vss}
T {four segments of R_hp in one piece, 198 kohm: the loop holds the replica at a sixteenth of it, one finger at 1/48 of R_hp. The piece sits at about 35 mV, so that the pair's offset of a few mV under mismatch moves Ron by a tenth at most; on one segment at 9 mV one of five mismatch samples put vg_hp at the rail (doc/switch_bias.rst)} 1060 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 30 2020 50 {lab=tail_hp}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l71 sig_type=std_logic lab=tail_hp}
N 1980 0 1960 0 {lab=pbias}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l72 sig_type=std_logic lab=pbias}
N 2020 -30 2020 -50 {lab=vdd}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 2020 0 2040 0 {lab=vdd}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {W 2 L 4: tail, one unit} 2060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MA1 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 230 2020 250 {lab=out_hp}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l75 sig_type=std_logic lab=out_hp}
N 1980 200 1960 200 {lab=rep_hp}
C {devices/lab_pin.sym} 1960 200 0 0 {name=l76 sig_type=std_logic lab=rep_hp}
N 2020 170 2020 150 {lab=tail_hp}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l77 sig_type=std_logic lab=tail_hp}
N 2020 200 2040 200 {lab=vdd}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {W 4 L 4: PMOS pair, because both inputs sit about 35 mV above vss. Long L for gain and matching, since an offset of 0.35 mV is 1% of the replica's Ron} 2060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MA2 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 430 2020 450 {lab=mir_hp}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l79 sig_type=std_logic lab=mir_hp}
N 1980 400 1960 400 {lab=seg_hp}
C {devices/lab_pin.sym} 1960 400 0 0 {name=l80 sig_type=std_logic lab=seg_hp}
N 2020 370 2020 350 {lab=tail_hp}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l81 sig_type=std_logic lab=tail_hp}
N 2020 400 2040 400 {lab=vdd}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MA3 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 570 2020 550 {lab=mir_hp}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l83 sig_type=std_logic lab=mir_hp}
N 1980 600 1960 600 {lab=mir_hp}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l84 sig_type=std_logic lab=mir_hp}
N 2020 630 2020 650 {lab=vss}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l85 sig_type=std_logic lab=vss}
N 2020 600 2040 600 {lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {W 0.5 L 4: mirror load} 2060 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MA4 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 770 2020 750 {lab=out_hp}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l87 sig_type=std_logic lab=out_hp}
N 1980 800 1960 800 {lab=mir_hp}
C {devices/lab_pin.sym} 1960 800 0 0 {name=l88 sig_type=std_logic lab=mir_hp}
N 2020 830 2020 850 {lab=vss}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l89 sig_type=std_logic lab=vss}
N 2020 800 2040 800 {lab=vss}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MA5 L=4 W=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 2020 970 2020 950 {lab=vg_hp}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l91 sig_type=std_logic lab=vg_hp}
N 1980 1000 1960 1000 {lab=out_hp}
C {devices/lab_pin.sym} 1960 1000 0 0 {name=l92 sig_type=std_logic lab=out_hp}
N 2020 1030 2020 1050 {lab=vss}
C {devices/lab_pin.sym} 2020 1050 0 0 {name=l93 sig_type=std_logic lab=vss}
N 2020 1000 2040 1000 {lab=vss}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {W 4 L 4 in eight fingers: eight times the mirror at eight times its current, so the pair sees no systematic offset} 2060 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP4 L=4 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 2020 1230 2020 1250 {lab=vg_hp}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l95 sig_type=std_logic lab=vg_hp}
N 1980 1200 1960 1200 {lab=pbias}
C {devices/lab_pin.sym} 1960 1200 0 0 {name=l96 sig_type=std_logic lab=pbias}
N 2020 1170 2020 1150 {lab=vdd}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 2020 1200 2040 1200 {lab=vdd}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {W 8 L 4: output pull-up, four units, because it also feeds the gate charge of the switch and the driver's output stages} 2060 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1400 0 0 {name=CCH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 2200 1370 2200 1350 {lab=vg_hp}
C {devices/lab_pin.sym} 2200 1350 0 0 {name=l99 sig_type=std_logic lab=vg_hp}
N 2200 1430 2200 1450 {lab=out_hp}
C {devices/lab_pin.sym} 2200 1450 0 0 {name=l100 sig_type=std_logic lab=out_hp}
T {32 um square, 2 pF Miller capacitor: moves the dominant pole to the amplifier, because the replica's gain would otherwise put the crossing past the second pole; four times the first cut's, as the replica's current and gain are} 2260 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
N 2000 1570 2000 1550 {lab=vg_hp}
C {devices/lab_pin.sym} 2000 1550 0 0 {name=l101 sig_type=std_logic lab=vg_hp}
N 2000 1630 2000 1650 {lab=vss}
C {devices/lab_pin.sym} 2000 1650 0 0 {name=l102 sig_type=std_logic lab=vss}
T {5 MIM units of 30 um square, 9 pF: about 1 mV per switch edge} 2060 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MN2 L=4 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3020 -30 3020 -50 {lab=rep_gp}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l103 sig_type=std_logic lab=rep_gp}
N 2980 0 2960 0 {lab=nbias}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l104 sig_type=std_logic lab=nbias}
N 3020 30 3020 50 {lab=vss}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l105 sig_type=std_logic lab=vss}
N 3020 0 3040 0 {lab=vss}
C {devices/lab_pin.sym} 3040 0 0 0 {name=l106 sig_type=std_logic lab=vss}
T {W 8 L 4, 8 units, about 1.5 uA out of the replica} 3060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MR4 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 3020 170 3020 150 {lab=vdd}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l107 sig_type=std_logic lab=vdd}
N 2980 200 2960 200 {lab=vg_gp}
C {devices/lab_pin.sym} 2960 200 0 0 {name=l108 sig_type=std_logic lab=vg_gp}
N 3020 230 3020 250 {lab=rep_gp1}
C {devices/lab_pin.sym} 3020 250 0 0 {name=l109 sig_type=std_logic lab=rep_gp1}
N 3020 200 3040 200 {lab=vdd}
C {devices/lab_pin.sym} 3040 200 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {replica: two fingers of the R_gp switch in series, 10 times its Ron} 3060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MR5 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 3020 370 3020 350 {lab=rep_gp1}
C {devices/lab_pin.sym} 3020 350 0 0 {name=l111 sig_type=std_logic lab=rep_gp1}
N 2980 400 2960 400 {lab=vg_gp}
C {devices/lab_pin.sym} 2960 400 0 0 {name=l112 sig_type=std_logic lab=vg_gp}
N 3020 430 3020 450 {lab=rep_gp}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l113 sig_type=std_logic lab=rep_gp}
N 3020 400 3040 400 {lab=vdd}
C {devices/lab_pin.sym} 3040 400 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MN3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 3020 570 3020 550 {lab=seg_gp}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l115 sig_type=std_logic lab=seg_gp}
N 2980 600 2960 600 {lab=nbias}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l116 sig_type=std_logic lab=nbias}
N 3020 630 3020 650 {lab=vss}
C {devices/lab_pin.sym} 3020 650 0 0 {name=l117 sig_type=std_logic lab=vss}
N 3020 600 3040 600 {lab=vss}
C {devices/lab_pin.sym} 3040 600 0 0 {name=l118 sig_type=std_logic lab=vss}
T {W 1 L 4, one unit out of the segments} 3060 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3000 800 0 0 {name=RS2 W=0.33 L=620 model=res_generic_po spiceprefix=X mult=1}
N 3000 770 3000 750 {lab=vdd}
C {devices/lab_pin.sym} 3000 750 0 0 {name=l119 sig_type=std_logic lab=vdd}
N 3000 830 3000 850 {lab=seg_gp1}
C {devices/lab_pin.sym} 3000 850 0 0 {name=l120 sig_type=std_logic lab=seg_gp1}
T {eight segments of R_gp in two pieces, 218 kohm: the loop holds the replica at an eighth of it, one finger at 1/16 of R_gp, at about 39 mV below vdd, so that the pair's offset moves Ron by a tenth at most} 3060 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 3000 1000 0 0 {name=RS3 W=0.33 L=620 model=res_generic_po spiceprefix=X mult=1}
N 3000 970 3000 950 {lab=seg_gp1}
C {devices/lab_pin.sym} 3000 950 0 0 {name=l121 sig_type=std_logic lab=seg_gp1}
N 3000 1030 3000 1050 {lab=seg_gp}
C {devices/lab_pin.sym} 3000 1050 0 0 {name=l122 sig_type=std_logic lab=seg_gp}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MN4 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4020 -30 4020 -50 {lab=tail_gp}
C {devices/lab_pin.sym} 4020 -50 0 0 {name=l123 sig_type=std_logic lab=tail_gp}
N 3980 0 3960 0 {lab=nbias}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l124 sig_type=std_logic lab=nbias}
N 4020 30 4020 50 {lab=vss}
C {devices/lab_pin.sym} 4020 50 0 0 {name=l125 sig_type=std_logic lab=vss}
N 4020 0 4040 0 {lab=vss}
C {devices/lab_pin.sym} 4040 0 0 0 {name=l126 sig_type=std_logic lab=vss}
T {W 1 L 4: tail, one unit} 4060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MA6 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4020 170 4020 150 {lab=out_gp}
C {devices/lab_pin.sym} 4020 150 0 0 {name=l127 sig_type=std_logic lab=out_gp}
N 3980 200 3960 200 {lab=rep_gp}
C {devices/lab_pin.sym} 3960 200 0 0 {name=l128 sig_type=std_logic lab=rep_gp}
N 4020 230 4020 250 {lab=tail_gp}
C {devices/lab_pin.sym} 4020 250 0 0 {name=l129 sig_type=std_logic lab=tail_gp}
N 4020 200 4040 200 {lab=vss}
C {devices/lab_pin.sym} 4040 200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {W 1 L 4: NMOS pair, both inputs sit about 39 mV below vdd. Narrow, so its Vgs leaves the pair's drain headroom at ss, -40 C, 1.62 V} 4060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MA7 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4020 370 4020 350 {lab=mir_gp}
C {devices/lab_pin.sym} 4020 350 0 0 {name=l131 sig_type=std_logic lab=mir_gp}
N 3980 400 3960 400 {lab=seg_gp}
C {devices/lab_pin.sym} 3960 400 0 0 {name=l132 sig_type=std_logic lab=seg_gp}
N 4020 430 4020 450 {lab=tail_gp}
C {devices/lab_pin.sym} 4020 450 0 0 {name=l133 sig_type=std_logic lab=tail_gp}
N 4020 400 4040 400 {lab=vss}
C {devices/lab_pin.sym} 4040 400 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 600 0 0 {name=MA8 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N 4020 630 4020 650 {lab=mir_gp}
C {devices/lab_pin.sym} 4020 650 0 0 {name=l135 sig_type=std_logic lab=mir_gp}
N 3980 600 3960 600 {lab=mir_gp}
C {devices/lab_pin.sym} 3960 600 0 0 {name=l136 sig_type=std_logic lab=mir_gp}
N 4020 570 4020 550 {lab=vdd}
C {devices/lab_pin.sym} 4020 550 0 0 {name=l137 sig_type=std_logic lab=vdd}
N 4020 600 4040 600 {lab=vdd}
C {devices/lab_pin.sym} 4040 600 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {W 4 L 4 low Vt: mirror load, low Vt and wide to leave the pair its drain headroom} 4060 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 800 0 0 {name=MA9 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N 4020 830 4020 850 {lab=out_gp}
C {devices/lab_pin.sym} 4020 850 0 0 {name=l139 sig_type=std_logic lab=out_gp}
N 3980 800 3960 800 {lab=mir_gp}
C {devices/lab_pin.sym} 3960 800 0 0 {name=l140 sig_type=std_logic lab=mir_gp}
N 4020 770 4020 750 {lab=vdd}
C {devices/lab_pin.sym} 4020 750 0 0 {name=l141 sig_type=std_logic lab=vdd}
N 4020 800 4040 800 {lab=vdd}
C {devices/lab_pin.sym} 4040 800 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1000 0 0 {name=MA10 L=4 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N 4020 1030 4020 1050 {lab=vg_gp}
C {devices/lab_pin.sym} 4020 1050 0 0 {name=l143 sig_type=std_logic lab=vg_gp}
N 3980 1000 3960 1000 {lab=out_gp}
C {devices/lab_pin.sym} 3960 1000 0 0 {name=l144 sig_type=std_logic lab=out_gp}
N 4020 970 4020 950 {lab=vdd}
C {devices/lab_pin.sym} 4020 950 0 0 {name=l145 sig_type=std_logic lab=vdd}
N 4020 1000 4040 1000 {lab=vdd}
C {devices/lab_pin.sym} 4040 1000 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {W 32 L 4 in eight fingers: eight times the mirror at eight times its current, so the pair sees no systematic offset} 4060 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=MN5 L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 4020 1170 4020 1150 {lab=vg_gp}
C {devices/lab_pin.sym} 4020 1150 0 0 {name=l147 sig_type=std_logic lab=vg_gp}
N 3980 1200 3960 1200 {lab=nbias}
C {devices/lab_pin.sym} 3960 1200 0 0 {name=l148 sig_type=std_logic lab=nbias}
N 4020 1230 4020 1250 {lab=vss}
C {devices/lab_pin.sym} 4020 1250 0 0 {name=l149 sig_type=std_logic lab=vss}
N 4020 1200 4040 1200 {lab=vss}
C {devices/lab_pin.sym} 4040 1200 0 0 {name=l150 sig_type=std_logic lab=vss}
T {W 4 L 4: output pull-down, four units, because the switch's gate returns its charge into vg_gp at each edge} 4060 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1400 0 0 {name=CCG model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
N 4200 1370 4200 1350 {lab=vg_gp}
C {devices/lab_pin.sym} 4200 1350 0 0 {name=l151 sig_type=std_logic lab=vg_gp}
N 4200 1430 4200 1450 {lab=out_gp}
C {devices/lab_pin.sym} 4200 1450 0 0 {name=l152 sig_type=std_logic lab=out_gp}
T {44 um square, 4 pF Miller capacitor: the PMOS replica has more loop gain than the NMOS one, and four times the first cut's current} 4260 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1600 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
N 4000 1570 4000 1550 {lab=vdd}
C {devices/lab_pin.sym} 4000 1550 0 0 {name=l153 sig_type=std_logic lab=vdd}
N 4000 1630 4000 1650 {lab=vg_gp}
C {devices/lab_pin.sym} 4000 1650 0 0 {name=l154 sig_type=std_logic lab=vg_gp}
T {10 MIM units to vdd, 18 pF: each turn-on edge of the switch moves vg_gp by about 1 mV, and the capacitor to vdd makes vg_gp follow a supply step} 4060 1580 0 0 0.15 0.15 {}
