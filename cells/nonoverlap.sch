v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {non-overlap clock generator} -160 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -90 0 0 {name=p4 lab=p1}
C {devices/opin.sym} -300 -60 0 0 {name=p5 lab=p1_b}
C {devices/opin.sym} -300 -30 0 0 {name=p6 lab=p2}
C {devices/opin.sym} -300 0 0 0 {name=p7 lab=p2_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter for phase 2} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M0n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=in_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {input inverter for phase 2} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M10pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {phase 1 gate: waits for the other phase to be off} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M10pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=d2}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {phase 1 gate: waits for the other phase to be off} 1310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M10na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=n1_x}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {phase 1 gate: waits for the other phase to be off} 1730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M10nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=n1_x}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {phase 1 gate: waits for the other phase to be off} 2150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M11p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=p1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {driver: 50 fF in under 1 ns} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M11n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l29 lab=p1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 440 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l32 lab=vss}
T {driver: 50 fF in under 1 ns} 470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=M12p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l33 lab=p1_b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 860 170 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 lab=vdd}
T {complement after p1, so the gate closes on p1_b rising} 890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=M12n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 lab=p1_b}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l38 lab=p1}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l40 lab=vss}
T {complement after p1, so the gate closes on p1_b rising} 1310 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=M13p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l41 lab=e1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l42 lab=p1_b}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l44 lab=vdd}
T {dead-time delay, long channel} 1730 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M13n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 lab=e1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 lab=p1_b}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 lab=vss}
T {dead-time delay, long channel} 2150 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M14p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=d1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=e1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {dead-time delay, long channel} 50 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M14n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l53 lab=d1}
C {devices/lab_pin.sym} 400 400 0 0 {name=l54 lab=e1}
C {devices/lab_pin.sym} 440 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 440 400 0 1 {name=l56 lab=vss}
T {dead-time delay, long channel} 470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=C11 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l57 lab=e1}
C {devices/lab_pin.sym} 840 430 0 1 {name=l58 lab=vss}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 890 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=C12 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l59 lab=d1}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l60 lab=vss}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 1310 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 400 0 0 {name=Cwire_p1 value=2f m=1}
C {devices/lab_pin.sym} 1680 370 0 1 {name=l61 lab=p1}
C {devices/lab_pin.sym} 1680 430 0 1 {name=l62 lab=vss}
T {estimated output wire} 1730 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 400 0 0 {name=Cwire_p1_b value=2f m=1}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l63 lab=p1_b}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l64 lab=vss}
T {estimated output wire} 2150 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M20pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l65 lab=n2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=in_b}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {phase 2 gate: waits for the other phase to be off} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=M20pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l69 lab=n2}
C {devices/lab_pin.sym} 400 600 0 0 {name=l70 lab=d1}
C {devices/lab_pin.sym} 440 570 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 440 600 0 1 {name=l72 lab=vdd}
T {phase 2 gate: waits for the other phase to be off} 470 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M20na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l73 lab=n2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l74 lab=in_b}
C {devices/lab_pin.sym} 860 630 0 1 {name=l75 lab=n2_x}
C {devices/lab_pin.sym} 860 600 0 1 {name=l76 lab=vss}
T {phase 2 gate: waits for the other phase to be off} 890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M20nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l77 lab=n2_x}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l78 lab=d1}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l80 lab=vss}
T {phase 2 gate: waits for the other phase to be off} 1310 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=M21p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l81 lab=p2}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l82 lab=n2}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l84 lab=vdd}
T {driver: 50 fF in under 1 ns} 1730 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M21n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l85 lab=p2}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l86 lab=n2}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l88 lab=vss}
T {driver: 50 fF in under 1 ns} 2150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M22p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l89 lab=p2_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l90 lab=p2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l92 lab=vdd}
T {complement after p2, so the gate closes on p2_b rising} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=M22n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 770 0 1 {name=l93 lab=p2_b}
C {devices/lab_pin.sym} 400 800 0 0 {name=l94 lab=p2}
C {devices/lab_pin.sym} 440 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l96 lab=vss}
T {complement after p2, so the gate closes on p2_b rising} 470 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=M23p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 830 0 1 {name=l97 lab=e2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l98 lab=p2_b}
C {devices/lab_pin.sym} 860 770 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 860 800 0 1 {name=l100 lab=vdd}
T {dead-time delay, long channel} 890 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=M23n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l101 lab=e2}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l102 lab=p2_b}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l104 lab=vss}
T {dead-time delay, long channel} 1310 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=M24p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l105 lab=d2}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l106 lab=e2}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l108 lab=vdd}
T {dead-time delay, long channel} 1730 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M24n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l109 lab=d2}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l110 lab=e2}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l112 lab=vss}
T {dead-time delay, long channel} 2150 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C21 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l113 lab=e2}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l114 lab=vss}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 0 {name=C22 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l115 lab=d2}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l116 lab=vss}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 470 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1000 0 0 {name=Cwire_p2 value=2f m=1}
C {devices/lab_pin.sym} 840 970 0 1 {name=l117 lab=p2}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l118 lab=vss}
T {estimated output wire} 890 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1000 0 0 {name=Cwire_p2_b value=2f m=1}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l119 lab=p2_b}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l120 lab=vss}
T {estimated output wire} 1310 1040 0 0 0.2 0.2 {}
