v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=pm240 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=pm210 lab=vss}
C {devices/ipin.sym} -300 -170 0 0 {name=pm170 lab=ibias}
C {devices/opin.sym} -300 -130 0 0 {name=pm130 lab=ib_ring}
C {devices/opin.sym} -300 -100 0 0 {name=pm100 lab=ib_ota}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1d lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1s lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b lab=vss}
T {L 4 um: output resistance and matching at 1 uA} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lM2d lab=ib_ring}
C {devices/lab_pin.sym} -20 200 0 0 {name=lM2g lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=lM2s lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=lM2b lab=vss}
T {1:1 sink for the ring's bias} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lM3d lab=ib_ota}
C {devices/lab_pin.sym} -20 400 0 0 {name=lM3g lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=lM3s lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=lM3b lab=vss}
T {1:1 sink for the integrator's bias} 60 420 0 0 0.2 0.2 {}
