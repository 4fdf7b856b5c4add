v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset precharge of vref and vf} -160 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 60 0 0 {name=p3 lab=rst_n}
C {devices/iopin.sym} -120 640 0 1 {name=p4 lab=vref}
C {devices/iopin.sym} 280 500 0 0 {name=p5 lab=vf}
T {reset inverter} -40 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {mid-supply divider on vf, on only while rst_n is low} 340 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.5 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {W 32: about 0.25 kohm at ss, 1.62 V, -40 C; L 0.5 um: picoamperes off into vf at ff, 85 C} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 100 0 0 {name=R1 W=1.41 L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
T {about 2.5 kohm: 100 pF on vf settles in about 0.2 us; draws 0.3 to 0.5 mA, but only while reset is asserted} 470 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 200 0 0 {name=R2 W=1.41 L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
T {matched arm} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {W 8: Ron near that of M3 at every corner, so the tap sits near vdd/2} 470 290 0 0 0.2 0.2 {}
T {vref to vf} -40 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {low Vt: only vdd/2 of gate drive at mid-supply; 10 pF on vref follows in tens of ns, and vf and vref differ by millivolts when off, so it hardly leaks} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
N -20 0 -20 60 {lab=rst_n}
N -20 60 -20 120 {lab=rst_n}
N 20 30 20 60 {lab=rst_b}
N 20 60 20 90 {lab=rst_b}
N 20 -30 20 -60 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -60 {lab=vdd}
N 40 -60 20 -60 {lab=vdd}
N 20 150 20 180 {lab=vss}
N 20 120 40 120 {lab=vss}
N 40 120 40 180 {lab=vss}
N 40 180 20 180 {lab=vss}
N -20 60 -120 60 {lab=rst_n}
N 20 60 120 60 {lab=rst_b}
N 420 -30 420 -60 {lab=vdd}
N 420 0 440 0 {lab=vdd}
N 440 0 440 -60 {lab=vdd}
N 440 -60 420 -60 {lab=vdd}
N 420 330 420 360 {lab=vss}
N 420 300 440 300 {lab=vss}
N 440 300 440 360 {lab=vss}
N 440 360 420 360 {lab=vss}
N 420 30 420 50 {lab=top}
N 420 50 420 70 {lab=top}
N 420 130 420 150 {lab=vf}
N 420 150 420 170 {lab=vf}
N 420 150 560 150 {lab=vf}
N 420 230 420 250 {lab=bottom}
N 420 250 420 270 {lab=bottom}
N 400 100 360 100 {lab=vss}
N 360 100 360 150 {lab=vss}
N 360 150 360 200 {lab=vss}
N 360 200 400 200 {lab=vss}
N 380 0 340 0 {lab=rst_n}
N 380 300 340 300 {lab=rst_b}
N -20 560 -60 560 {lab=rst_b}
N -20 720 -60 720 {lab=rst_n}
N 20 560 60 560 {lab=vss}
N 20 720 60 720 {lab=vdd}
N 20 590 20 640 {lab=vref}
N 20 640 20 690 {lab=vref}
N 20 640 -120 640 {lab=vref}
N 20 530 20 500 {lab=vf}
N 20 500 200 500 {lab=vf}
N 200 500 200 780 {lab=vf}
N 200 780 20 780 {lab=vf}
N 20 780 20 750 {lab=vf}
N 200 500 280 500 {lab=vf}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 180 1 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 1 {name=l3 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 420 -60 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 360 1 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 560 150 0 1 {name=l7 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 420 250 0 1 {name=l8 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 360 150 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 340 300 0 0 {name=l11 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} -60 560 0 0 {name=l12 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} -60 720 0 0 {name=l13 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 60 560 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 720 0 1 {name=l15 sig_type=std_logic lab=vdd}
