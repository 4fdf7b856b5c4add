v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=pm240 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=pm210 lab=vss}
C {devices/ipin.sym} -120 -60 0 0 {name=pm170 lab=ibias}
C {devices/opin.sym} 320 -60 0 0 {name=pm130 lab=ib_ring}
C {devices/opin.sym} 320 140 0 0 {name=pm100 lab=ib_ota}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 1 {name=M1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {L 4 um: output resistance and matching at 1 uA} -260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {1:1 sink for the ring's bias} 280 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {1:1 sink for the integrator's bias} 280 180 0 0 0.2 0.2 {}
N 20 0 100 0 {lab=ibias}
N 100 0 180 0 {lab=ibias}
N 180 0 180 200 {lab=ibias}
N -20 -30 -20 -60 {lab=ibias}
N -20 -60 100 -60 {lab=ibias}
N 100 -60 100 0 {lab=ibias}
N -20 -60 -120 -60 {lab=ibias}
N 220 -30 220 -60 {lab=ib_ring}
N 220 -60 320 -60 {lab=ib_ring}
N 220 170 220 140 {lab=ib_ota}
N 220 140 320 140 {lab=ib_ota}
N -20 30 -20 60 {lab=vss}
N -20 0 -40 0 {lab=vss}
N -40 0 -40 60 {lab=vss}
N -40 60 -20 60 {lab=vss}
N 220 30 220 60 {lab=vss}
N 220 0 240 0 {lab=vss}
N 240 0 240 60 {lab=vss}
N 240 60 220 60 {lab=vss}
N 220 230 220 260 {lab=vss}
N 220 200 240 200 {lab=vss}
N 240 200 240 260 {lab=vss}
N 240 260 220 260 {lab=vss}
C {devices/lab_pin.sym} -20 60 1 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 60 1 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 260 1 1 {name=l3 sig_type=std_logic lab=vss}
