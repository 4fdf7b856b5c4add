v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switch drivers} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=pm240 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=pm210 lab=vss}
C {devices/ipin.sym} -300 -170 0 0 {name=pm170 lab=hp}
C {devices/ipin.sym} -300 -140 0 0 {name=pm140 lab=gp}
C {devices/opin.sym} -300 -100 0 0 {name=pm100 lab=sel_hp}
C {devices/opin.sym} -300 -70 0 0 {name=pm70 lab=sel_gp_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=lM1d lab=hp_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lM1g lab=hp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=lM1s lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=lM1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM2d lab=hp_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM2g lab=hp}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM2s lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM2b lab=vss}
T {first stage small, so the flip-flop sees a light load} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=lM3d lab=sel_hp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lM3g lab=hp_b}
C {devices/lab_pin.sym} 220 -130 0 1 {name=lM3s lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=lM3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM4d lab=sel_hp}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM4g lab=hp_b}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM4s lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM4b lab=vss}
T {drives the 7.5 um switch gate (about 15 fF) in under 0.2 ns} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=lM5d lab=gp_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=lM5g lab=gp}
C {devices/lab_pin.sym} 20 170 0 1 {name=lM5s lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=lM5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=lM6d lab=gp_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM6g lab=gp}
C {devices/lab_pin.sym} 20 330 0 1 {name=lM6s lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=lM6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=lM7d lab=gp_c}
C {devices/lab_pin.sym} 180 200 0 0 {name=lM7g lab=gp_b}
C {devices/lab_pin.sym} 220 170 0 1 {name=lM7s lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=lM7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=lM8d lab=gp_c}
C {devices/lab_pin.sym} 180 300 0 0 {name=lM8g lab=gp_b}
C {devices/lab_pin.sym} 220 330 0 1 {name=lM8s lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=lM8b lab=vss}
T {one more small stage gives the PMOS switch its active-low gate} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=lM9d lab=sel_gp_b}
C {devices/lab_pin.sym} 380 200 0 0 {name=lM9g lab=gp_c}
C {devices/lab_pin.sym} 420 170 0 1 {name=lM9s lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=lM9b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=lM10d lab=sel_gp_b}
C {devices/lab_pin.sym} 380 300 0 0 {name=lM10g lab=gp_c}
C {devices/lab_pin.sym} 420 330 0 1 {name=lM10s lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=lM10b lab=vss}
T {same output stage as the hp side, so both edges match} 460 340 0 0 0.2 0.2 {}
