v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate} -160 -240 0 0 0.4 0.4 {}
T {W 1 um each side: Ron near 2 kohm at mid-rail, 0.2 ns into 0.5 pF} 60 -60 0 0 0.2 0.2 {}
T {W 2 um: PMOS matched to the NMOS near mid-rail} 60 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -110 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=on_b}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=a}
C {devices/iopin.sym} -300 -10 0 0 {name=p6 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=on_b}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 lab=vdd}
