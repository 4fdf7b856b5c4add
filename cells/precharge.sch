v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset precharge of vref and vf} -160 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -110 0 0 {name=p3 lab=rst_n}
C {devices/iopin.sym} -300 -70 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=vf}
T {reset inverter} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=rst_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=rst_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=rst_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {mid-supply divider on vf, on only while rst_n is low} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.5 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=rst_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=top}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {W 32: about 0.25 kohm at ss, 1.62 V, -40 C; L 0.5 um: picoamperes off into vf at ff, 85 C} 450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 200 0 0 {name=R1 W=1.41 L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 400 230 0 1 {name=l14 lab=vf}
C {devices/lab_pin.sym} 380 200 0 0 {name=l15 lab=vss}
T {about 2.5 kohm: 100 pF on vf settles in about 0.2 us; draws 0.3 to 0.5 mA, but only while reset is asserted} 450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 400 0 0 {name=R2 W=1.41 L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l16 lab=vf}
C {devices/lab_pin.sym} 400 430 0 1 {name=l17 lab=bottom}
C {devices/lab_pin.sym} 380 400 0 0 {name=l18 lab=vss}
T {matched arm} 450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l19 lab=bottom}
C {devices/lab_pin.sym} 380 600 0 0 {name=l20 lab=rst_b}
C {devices/lab_pin.sym} 420 630 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l22 lab=vss}
T {W 8: Ron near that of M3 at every corner, so the tap sits near vdd/2} 450 640 0 0 0.2 0.2 {}
T {vref to vf} 1000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vf}
C {devices/lab_pin.sym} 980 0 0 0 {name=l24 lab=rst_b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l25 lab=vref}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l26 lab=vss}
T {low Vt: only vdd/2 of gate drive at mid-supply; 10 pF on vref follows in tens of ns, and vf and vref differ by millivolts when off, so it hardly leaks} 1050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l27 lab=vref}
C {devices/lab_pin.sym} 980 200 0 0 {name=l28 lab=rst_n}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l29 lab=vf}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l30 lab=vdd}
