v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switch drivers} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=pm240 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=pm210 lab=vss}
C {devices/ipin.sym} -120 60 0 0 {name=pm170 lab=hp}
C {devices/ipin.sym} -120 460 0 0 {name=pm140 lab=gp}
C {devices/opin.sym} 480 60 0 0 {name=pm100 lab=sel_hp}
C {devices/opin.sym} 840 460 0 0 {name=pm70 lab=sel_gp_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {first stage small, so the flip-flop sees a light load} -20 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {drives the 7.5 um switch gate (about 15 fF) in under 0.2 ns} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {one more small stage gives the PMOS switch its active-low gate} -20 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {same output stage as the hp side, so both edges match} 700 640 0 0 0.2 0.2 {}
N -20 0 -20 60 {lab=hp}
N -20 60 -20 120 {lab=hp}
N 20 30 20 60 {lab=hp_b}
N 20 60 20 90 {lab=hp_b}
N 20 -30 20 -60 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -60 {lab=vdd}
N 20 150 20 180 {lab=vss}
N 20 120 40 120 {lab=vss}
N 40 120 40 180 {lab=vss}
N 340 0 340 60 {lab=hp_b}
N 340 60 340 120 {lab=hp_b}
N 380 30 380 60 {lab=sel_hp}
N 380 60 380 90 {lab=sel_hp}
N 380 -30 380 -60 {lab=vdd}
N 380 0 400 0 {lab=vdd}
N 400 0 400 -60 {lab=vdd}
N 400 -60 380 -60 {lab=vdd}
N 380 150 380 180 {lab=vss}
N 380 120 400 120 {lab=vss}
N 400 120 400 180 {lab=vss}
N 400 180 380 180 {lab=vss}
N 20 60 180 60 {lab=hp_b}
N 180 60 340 60 {lab=hp_b}
N -40 -60 20 -60 {lab=vdd}
N 20 -60 380 -60 {lab=vdd}
N -40 180 20 180 {lab=vss}
N 20 180 380 180 {lab=vss}
N -20 60 -120 60 {lab=hp}
N 380 60 480 60 {lab=sel_hp}
N -20 400 -20 460 {lab=gp}
N -20 460 -20 520 {lab=gp}
N 20 430 20 460 {lab=gp_b}
N 20 460 20 490 {lab=gp_b}
N 20 370 20 340 {lab=vdd}
N 20 400 40 400 {lab=vdd}
N 40 400 40 340 {lab=vdd}
N 20 550 20 580 {lab=vss}
N 20 520 40 520 {lab=vss}
N 40 520 40 580 {lab=vss}
N 340 400 340 460 {lab=gp_b}
N 340 460 340 520 {lab=gp_b}
N 380 430 380 460 {lab=gp_c}
N 380 460 380 490 {lab=gp_c}
N 380 370 380 340 {lab=vdd}
N 380 400 400 400 {lab=vdd}
N 400 400 400 340 {lab=vdd}
N 380 550 380 580 {lab=vss}
N 380 520 400 520 {lab=vss}
N 400 520 400 580 {lab=vss}
N 700 400 700 460 {lab=gp_c}
N 700 460 700 520 {lab=gp_c}
N 740 430 740 460 {lab=sel_gp_b}
N 740 460 740 490 {lab=sel_gp_b}
N 740 370 740 340 {lab=vdd}
N 740 400 760 400 {lab=vdd}
N 760 400 760 340 {lab=vdd}
N 760 340 740 340 {lab=vdd}
N 740 550 740 580 {lab=vss}
N 740 520 760 520 {lab=vss}
N 760 520 760 580 {lab=vss}
N 760 580 740 580 {lab=vss}
N 20 460 180 460 {lab=gp_b}
N 180 460 340 460 {lab=gp_b}
N 380 460 540 460 {lab=gp_c}
N 540 460 700 460 {lab=gp_c}
N -40 340 20 340 {lab=vdd}
N 20 340 740 340 {lab=vdd}
N -40 580 20 580 {lab=vss}
N 20 580 740 580 {lab=vss}
N -20 460 -120 460 {lab=gp}
N 740 460 840 460 {lab=sel_gp_b}
C {devices/lab_pin.sym} 180 60 1 0 {name=l1 sig_type=std_logic lab=hp_b}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 460 1 0 {name=l4 sig_type=std_logic lab=gp_b}
C {devices/lab_pin.sym} 540 460 1 0 {name=l5 sig_type=std_logic lab=gp_c}
C {devices/lab_pin.sym} -40 340 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 580 0 0 {name=l7 sig_type=std_logic lab=vss}
