v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {non-overlap clock generator} -160 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 60 0 0 {name=p3 lab=in}
C {devices/opin.sym} 580 20 3 0 {name=p4 lab=p1}
C {devices/opin.sym} 1060 20 3 0 {name=p5 lab=p1_b}
C {devices/opin.sym} 580 620 3 0 {name=p6 lab=p2}
C {devices/opin.sym} 1060 620 3 0 {name=p7 lab=p2_b}
C {sky130_fd_pr/pfet_01v8.sym} -320 600 0 0 {name=M0p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input inverter for phase 2} -360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 720 0 0 {name=M0n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {phase 1 gate: waits for the other phase to be off} -20 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 1 {name=M10pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=M10na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 1 {name=M10nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M11p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {driver: 50 fF in under 1 ns} 460 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=M11n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M12p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {complement after p1, so the gate closes on p1_b rising} 940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=M12n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M13p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dead-time delay, long channel} 1420 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 0 {name=M13n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M14p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dead-time delay, long channel} 1900 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 120 0 0 {name=M14n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 120 0 0 {name=C11 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 120 0 0 {name=C12 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 1900 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 120 0 0 {name=Cwire_p1 value=2f m=1}
T {estimated output wire} 460 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 120 0 0 {name=Cwire_p1_b value=2f m=1}
T {estimated output wire} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M20pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {phase 2 gate: waits for the other phase to be off} -20 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 1 {name=M20pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 720 0 0 {name=M20na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 1 {name=M20nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M21p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {driver: 50 fF in under 1 ns} 460 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=M21n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M22p L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {complement after p2, so the gate closes on p2_b rising} 940 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=M22n L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=M23p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dead-time delay, long channel} 1420 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=M23n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=M24p L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dead-time delay, long channel} 1900 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 720 0 0 {name=M24n L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 720 0 0 {name=C21 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 720 0 0 {name=C22 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
T {delay load, 2.6 um square: 2 to 5 ns dead time at tt} 1900 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 720 0 0 {name=Cwire_p2 value=2f m=1}
T {estimated output wire} 460 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 720 0 0 {name=Cwire_p2_b value=2f m=1}
T {estimated output wire} 940 840 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -60 {lab=vdd}
N 180 -30 180 -60 {lab=vdd}
N 180 0 160 0 {lab=vdd}
N 160 0 160 -60 {lab=vdd}
N 180 270 180 300 {lab=vss}
N 180 240 160 240 {lab=vss}
N 160 240 160 300 {lab=vss}
N 160 300 180 300 {lab=vss}
N -20 0 -20 60 {lab=in}
N -20 60 -20 120 {lab=in}
N -20 120 140 120 {lab=in}
N 220 0 280 0 {lab=d2}
N 280 0 280 240 {lab=d2}
N 280 240 220 240 {lab=d2}
N 280 120 340 120 {lab=d2}
N 20 30 20 60 {lab=n1}
N 180 30 180 60 {lab=n1}
N 180 60 180 90 {lab=n1}
N 20 60 100 60 {lab=n1}
N 100 60 180 60 {lab=n1}
N 180 150 180 180 {lab=n1_x}
N 180 180 180 210 {lab=n1_x}
N 180 120 210 120 {lab=vss}
N 460 0 460 60 {lab=n1}
N 460 60 460 120 {lab=n1}
N 500 30 500 60 {lab=p1}
N 500 60 500 90 {lab=p1}
N 500 -30 500 -60 {lab=vdd}
N 500 0 520 0 {lab=vdd}
N 520 0 520 -60 {lab=vdd}
N 500 150 500 180 {lab=vss}
N 500 120 520 120 {lab=vss}
N 520 120 520 180 {lab=vss}
N 940 0 940 60 {lab=p1}
N 940 60 940 120 {lab=p1}
N 980 30 980 60 {lab=p1_b}
N 980 60 980 90 {lab=p1_b}
N 980 -30 980 -60 {lab=vdd}
N 980 0 1000 0 {lab=vdd}
N 1000 0 1000 -60 {lab=vdd}
N 980 150 980 180 {lab=vss}
N 980 120 1000 120 {lab=vss}
N 1000 120 1000 180 {lab=vss}
N 1420 0 1420 60 {lab=p1_b}
N 1420 60 1420 120 {lab=p1_b}
N 1460 30 1460 60 {lab=e1}
N 1460 60 1460 90 {lab=e1}
N 1460 -30 1460 -60 {lab=vdd}
N 1460 0 1480 0 {lab=vdd}
N 1480 0 1480 -60 {lab=vdd}
N 1460 150 1460 180 {lab=vss}
N 1460 120 1480 120 {lab=vss}
N 1480 120 1480 180 {lab=vss}
N 1900 0 1900 60 {lab=e1}
N 1900 60 1900 120 {lab=e1}
N 1940 30 1940 60 {lab=d1}
N 1940 60 1940 90 {lab=d1}
N 1940 -30 1940 -60 {lab=vdd}
N 1940 0 1960 0 {lab=vdd}
N 1960 0 1960 -60 {lab=vdd}
N 1960 -60 1940 -60 {lab=vdd}
N 1940 150 1940 180 {lab=vss}
N 1940 120 1960 120 {lab=vss}
N 1960 120 1960 180 {lab=vss}
N 400 60 460 60 {lab=n1}
N 500 60 580 60 {lab=p1}
N 580 60 640 60 {lab=p1}
N 640 60 940 60 {lab=p1}
N 580 60 580 20 {lab=p1}
N 640 60 640 90 {lab=p1}
N 640 150 640 180 {lab=vss}
N 980 60 1060 60 {lab=p1_b}
N 1060 60 1120 60 {lab=p1_b}
N 1120 60 1420 60 {lab=p1_b}
N 1060 60 1060 20 {lab=p1_b}
N 1120 60 1120 90 {lab=p1_b}
N 1120 150 1120 180 {lab=vss}
N 1460 60 1500 60 {lab=e1}
N 1500 60 1540 60 {lab=e1}
N 1540 60 1600 60 {lab=e1}
N 1600 60 1900 60 {lab=e1}
N 1600 60 1600 90 {lab=e1}
N 1600 150 1600 180 {lab=vss}
N 1940 60 1980 60 {lab=d1}
N 1980 60 2020 60 {lab=d1}
N 2020 60 2080 60 {lab=d1}
N 2080 60 2140 60 {lab=d1}
N 2080 60 2080 90 {lab=d1}
N 2080 150 2080 180 {lab=vss}
N 500 180 1940 180 {lab=vss}
N -60 -60 1940 -60 {lab=vdd}
N 1940 180 2140 180 {lab=vss}
N -20 60 -120 60 {lab=in}
N 20 570 20 540 {lab=vdd}
N 20 600 40 600 {lab=vdd}
N 40 600 40 540 {lab=vdd}
N 180 570 180 540 {lab=vdd}
N 180 600 160 600 {lab=vdd}
N 160 600 160 540 {lab=vdd}
N 180 870 180 900 {lab=vss}
N 180 840 160 840 {lab=vss}
N 160 840 160 900 {lab=vss}
N 160 900 180 900 {lab=vss}
N -20 600 -20 660 {lab=in_b}
N -20 660 -20 720 {lab=in_b}
N -20 720 140 720 {lab=in_b}
N 220 600 280 600 {lab=d1}
N 280 600 280 840 {lab=d1}
N 280 840 220 840 {lab=d1}
N 280 720 340 720 {lab=d1}
N 20 630 20 660 {lab=n2}
N 180 630 180 660 {lab=n2}
N 180 660 180 690 {lab=n2}
N 20 660 100 660 {lab=n2}
N 100 660 180 660 {lab=n2}
N 180 750 180 780 {lab=n2_x}
N 180 780 180 810 {lab=n2_x}
N 180 720 210 720 {lab=vss}
N 460 600 460 660 {lab=n2}
N 460 660 460 720 {lab=n2}
N 500 630 500 660 {lab=p2}
N 500 660 500 690 {lab=p2}
N 500 570 500 540 {lab=vdd}
N 500 600 520 600 {lab=vdd}
N 520 600 520 540 {lab=vdd}
N 500 750 500 780 {lab=vss}
N 500 720 520 720 {lab=vss}
N 520 720 520 780 {lab=vss}
N 940 600 940 660 {lab=p2}
N 940 660 940 720 {lab=p2}
N 980 630 980 660 {lab=p2_b}
N 980 660 980 690 {lab=p2_b}
N 980 570 980 540 {lab=vdd}
N 980 600 1000 600 {lab=vdd}
N 1000 600 1000 540 {lab=vdd}
N 980 750 980 780 {lab=vss}
N 980 720 1000 720 {lab=vss}
N 1000 720 1000 780 {lab=vss}
N 1420 600 1420 660 {lab=p2_b}
N 1420 660 1420 720 {lab=p2_b}
N 1460 630 1460 660 {lab=e2}
N 1460 660 1460 690 {lab=e2}
N 1460 570 1460 540 {lab=vdd}
N 1460 600 1480 600 {lab=vdd}
N 1480 600 1480 540 {lab=vdd}
N 1460 750 1460 780 {lab=vss}
N 1460 720 1480 720 {lab=vss}
N 1480 720 1480 780 {lab=vss}
N 1900 600 1900 660 {lab=e2}
N 1900 660 1900 720 {lab=e2}
N 1940 630 1940 660 {lab=d2}
N 1940 660 1940 690 {lab=d2}
N 1940 570 1940 540 {lab=vdd}
N 1940 600 1960 600 {lab=vdd}
N 1960 600 1960 540 {lab=vdd}
N 1960 540 1940 540 {lab=vdd}
N 1940 750 1940 780 {lab=vss}
N 1940 720 1960 720 {lab=vss}
N 1960 720 1960 780 {lab=vss}
N 400 660 460 660 {lab=n2}
N 500 660 580 660 {lab=p2}
N 580 660 640 660 {lab=p2}
N 640 660 940 660 {lab=p2}
N 580 660 580 620 {lab=p2}
N 640 660 640 690 {lab=p2}
N 640 750 640 780 {lab=vss}
N 980 660 1060 660 {lab=p2_b}
N 1060 660 1120 660 {lab=p2_b}
N 1120 660 1420 660 {lab=p2_b}
N 1060 660 1060 620 {lab=p2_b}
N 1120 660 1120 690 {lab=p2_b}
N 1120 750 1120 780 {lab=vss}
N 1460 660 1500 660 {lab=e2}
N 1500 660 1540 660 {lab=e2}
N 1540 660 1600 660 {lab=e2}
N 1600 660 1900 660 {lab=e2}
N 1600 660 1600 690 {lab=e2}
N 1600 750 1600 780 {lab=vss}
N 1940 660 1980 660 {lab=d2}
N 1980 660 2020 660 {lab=d2}
N 2020 660 2080 660 {lab=d2}
N 2080 660 2140 660 {lab=d2}
N 2080 660 2080 690 {lab=d2}
N 2080 750 2080 780 {lab=vss}
N 500 780 1940 780 {lab=vss}
N -60 540 1940 540 {lab=vdd}
N 1940 780 2140 780 {lab=vss}
N -340 600 -340 660 {lab=in}
N -340 660 -340 720 {lab=in}
N -300 630 -300 660 {lab=in_b}
N -300 660 -300 690 {lab=in_b}
N -300 570 -300 540 {lab=vdd}
N -300 600 -280 600 {lab=vdd}
N -280 600 -280 540 {lab=vdd}
N -280 540 -300 540 {lab=vdd}
N -300 750 -300 780 {lab=vss}
N -300 720 -280 720 {lab=vss}
N -280 720 -280 780 {lab=vss}
N -280 780 -300 780 {lab=vss}
N -340 660 -400 660 {lab=in}
N -300 660 -160 660 {lab=in_b}
N -160 660 -20 660 {lab=in_b}
C {devices/lab_pin.sym} 180 300 1 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 120 0 1 {name=l2 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 100 60 1 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 180 0 0 {name=l4 sig_type=std_logic lab=n1_x}
C {devices/lab_pin.sym} 210 120 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1500 60 1 0 {name=l7 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1980 60 1 0 {name=l8 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2140 60 0 1 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 900 1 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 720 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 100 660 1 0 {name=l14 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 180 780 0 0 {name=l15 sig_type=std_logic lab=n2_x}
C {devices/lab_pin.sym} 210 720 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 660 0 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1500 660 1 0 {name=l18 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1980 660 1 0 {name=l19 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2140 660 0 1 {name=l20 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -60 540 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 780 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 540 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 780 1 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 660 0 0 {name=l25 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -160 660 1 0 {name=l26 sig_type=std_logic lab=in_b}
