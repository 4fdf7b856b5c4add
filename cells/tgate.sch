v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate} -160 -240 0 0 0.4 0.4 {}
T {low Vt, W 0.5 um, L 0.5 um: 35 kohm at mid-rail at ss, 1.62 V, -40 C, so 0.5 pF settles to 1e-5 in a phase} 160 -100 0 0 0.2 0.2 {}
T {standard Vt, least W, L 0.3 um: a low-Vt PMOS leaks 50 nA off at ff, 85 C, and a larger one injects more charge onto the capacitor} 160 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -120 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -120 140 0 0 {name=p4 lab=on_b}
C {devices/iopin.sym} -120 10 0 1 {name=p5 lab=a}
C {devices/iopin.sym} 120 10 0 0 {name=p6 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 3 1 {name=M1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 3 0 {name=M2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -30 -40 -30 10 {lab=a}
N -30 10 -30 60 {lab=a}
N -30 10 -120 10 {lab=a}
N 30 -40 30 10 {lab=b}
N 30 10 30 60 {lab=b}
N 30 10 120 10 {lab=b}
N 0 -80 0 -120 {lab=on}
N 0 -120 -120 -120 {lab=on}
N 0 100 0 140 {lab=on_b}
N 0 140 -120 140 {lab=on_b}
N 0 -40 0 -10 {lab=vss}
N 0 60 0 30 {lab=vdd}
C {devices/lab_pin.sym} 0 -10 1 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 30 1 0 {name=l2 sig_type=std_logic lab=vdd}
