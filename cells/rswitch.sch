v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor switches} -300 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=sel_hp}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=sel_gp_b}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=hp_low}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=gp_high}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4.5 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=hp_low}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=hp_low}
N -20 0 -40 0 {lab=sel_hp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=sel_hp}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 4.5 in 9 fingers of 0.5 um: about 0.46 kohm, 0.23% of R_hp, at the gate level set by the replica of one finger. Its channel and overlap charge do not follow the supply once the gate level is fixed and pull the lock down across supply, against R_gp's switch, which pushes it up: nine fingers in place of three took the drawn divider's lock shift from 1252-1265 to 865-937 ppm (doc/supply_split.rst, attempt 4). No dummy, because that charge leaves mostly through the source} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.25 W=5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
N 1020 -30 1020 -50 {lab=vdd}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 980 0 960 0 {lab=sel_gp_b}
C {devices/lab_pin.sym} 960 0 0 0 {name=l10 sig_type=std_logic lab=sel_gp_b}
N 1020 30 1020 50 {lab=gp_high}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l11 sig_type=std_logic lab=gp_high}
N 1020 0 1040 0 {lab=vdd}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W 5 L 0.25 in 5 fingers: about 2.7 kohm, 1.25% of R_gp, sized as the R_hp switch. The replica needs at most 1.45 V of gate drive at ss, -40 C, passives low. Standard Vt at L 0.25 leaks under 0.05 nA at ff, 85 C, 1.98 V, and its ff model is stronger than its tt} 1060 -20 0 0 0.15 0.15 {}
