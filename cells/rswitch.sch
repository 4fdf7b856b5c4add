v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switches} -300 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=pm240 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=pm210 lab=vss}
C {devices/ipin.sym} -120 0 0 0 {name=pm170 lab=sel_hp}
C {devices/ipin.sym} -120 240 0 0 {name=pm140 lab=sel_gp_b}
C {devices/iopin.sym} 120 -60 0 0 {name=pm100 lab=hp_low}
C {devices/iopin.sym} 120 300 0 0 {name=pm70 lab=gp_high}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {Ron 350 ohm at tt, 0.18% of R_hp, the same share as the gp switch. Even nf puts the smaller junction on hp_low} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
T {high Vt at L 0.15: 14 pA off at ff, 85 C, 1.98 V, where a standard-Vt device leaks about 45 nA.
Ron 380 ohm at tt, 0.18% of R_gp. W is held at 10 um because the charge that the switch
leaves on gp_high at turn-off grows faster than the packet with the supply above that width
(20 um moved the lock by 1000 ppm across supply, 10 um by 100 ppm)} 160 200 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=hp_low}
N 20 -60 120 -60 {lab=hp_low}
N -20 0 -120 0 {lab=sel_hp}
N 20 30 20 60 {lab=vss}
N 20 0 40 0 {lab=vss}
N 40 0 40 60 {lab=vss}
N 40 60 20 60 {lab=vss}
N 20 270 20 300 {lab=gp_high}
N 20 300 120 300 {lab=gp_high}
N -20 240 -120 240 {lab=sel_gp_b}
N 20 210 20 180 {lab=vdd}
N 20 240 40 240 {lab=vdd}
N 40 240 40 180 {lab=vdd}
N 40 180 20 180 {lab=vdd}
C {devices/lab_pin.sym} 20 60 1 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 180 1 0 {name=l2 sig_type=std_logic lab=vdd}
