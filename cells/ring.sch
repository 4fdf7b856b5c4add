v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved five-stage ring oscillator} -160 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 700 -800 0 0 {name=p3 lab=vctl}
C {devices/ipin.sym} -100 1760 0 0 {name=p4 lab=bank0}
C {devices/ipin.sym} 260 1760 0 0 {name=p5 lab=bank1}
C {devices/ipin.sym} 620 1760 0 0 {name=p6 lab=bank2}
C {devices/ipin.sym} 980 1760 0 0 {name=p7 lab=bank3}
C {devices/ipin.sym} 1340 1760 0 0 {name=p8 lab=bank4}
C {devices/iopin.sym} -120 -740 0 1 {name=p9 lab=ibias}
C {devices/opin.sym} 740 860 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 1 {name=M1 L=2 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ibias diode, 5 x 1/2: 1 uA from the outside sink} -100 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M2 L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 of 5 units of ibias: 0.4 uA into the nfix diode} -100 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -640 0 1 {name=M3 L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfix diode, 2 units of 0.2 uA, L 2 for matching} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -640 0 0 {name=M4 L=2 W=1 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fixed share, 3 units: 0.6 uA, under half the 1.6 uA at the centre} -100 -465 0 0 0.2 0.2 {}
T {vctl pair against mid-supply} 700 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -800 0 0 {name=M5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {vctl half of the pair, LVT W 4 L 1 for headroom at ss, about 7 fF at vctl} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -800 0 1 {name=M40 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {mid-supply half, matched to M5} 700 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -700 3 0 {name=R1 W=0.35 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 110 kohm between the sources sets K_vco near 80 MHz/V at every corner} 700 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -580 0 0 {name=M41 L=2 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {tail, 5 units of the nfix diode: 1 uA} 700 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -580 0 1 {name=M42 L=2 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -850 0 1 {name=R2 W=0.35 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {about 1.4 Mohm: 0.65 uA at 1.8 V} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -750 0 1 {name=R3 W=0.35 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mid-supply tap, ratiometric like vref} 700 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -800 0 1 {name=M6 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {summing diode, LVT W 2: low Vsg leaves the pair headroom at ss} 1420 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -800 0 0 {name=M7 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copies the sum into the NMOS diode} 1420 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -640 0 1 {name=M8 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS starving diode} 1420 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M10 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starver, 2 x the diode} -40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: the starvers set the delay} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M13 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 140 240 0 0 {name=Cwire_n1 value=0.5f m=1}
T {estimated stage wire} -40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=M14 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starver, 2 x the diode} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 120 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: the starvers set the delay} 440 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 360 0 0 {name=M17 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 620 240 0 0 {name=Cwire_n2 value=0.5f m=1}
T {estimated stage wire} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M18 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starver, 2 x the diode} 920 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 120 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: the starvers set the delay} 920 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 360 0 0 {name=M21 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1100 240 0 0 {name=Cwire_n3 value=0.5f m=1}
T {estimated stage wire} 920 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M22 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starver, 2 x the diode} 1400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 120 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: the starvers set the delay} 1400 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=M25 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1580 240 0 0 {name=Cwire_n4 value=0.5f m=1}
T {estimated stage wire} 1400 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=M26 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starver, 2 x the diode} 1880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 120 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size: the starvers set the delay} 1880 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 360 0 0 {name=M29 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2060 240 0 0 {name=Cwire_n5 value=0.5f m=1}
T {estimated stage wire} 1880 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1300 0 0 {name=C1 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
T {bank0, 1 unit of 1.0 x 1.0 um} -20 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 1420 0 1 {name=M30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bank switch: Ron C far below the stage edge} -20 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C2 model=cap_mim_m3_1 W=1.0 L=1.0 MF=2 spiceprefix=X}
T {bank1, 2 units of 1.0 x 1.0 um} 460 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1420 0 1 {name=M31 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bank switch: Ron C far below the stage edge} 460 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1300 0 0 {name=C3 model=cap_mim_m3_1 W=1.0 L=1.0 MF=4 spiceprefix=X}
T {bank2, 4 units of 1.0 x 1.0 um} 940 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1420 0 1 {name=M32 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bank switch: Ron C far below the stage edge} 940 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1300 0 0 {name=C4 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
T {bank3, 8 units of 1.0 x 1.0 um} 1420 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1420 0 1 {name=M33 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bank switch: Ron C far below the stage edge} 1420 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 1300 0 0 {name=C5 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
T {bank4, 8 units of 1.0 x 1.0 um} 1900 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1420 0 1 {name=M34 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bank switch: Ron C far below the stage edge} 1900 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1300 0 0 {name=C6 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
T {bank4, 8 units of 1.0 x 1.0 um} 2380 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1420 0 1 {name=M35 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bank switch: Ron C far below the stage edge} 2380 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restorer input, long to limit crowbar current} -40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {restorer input} -40 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver, 60 fF load} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 920 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver} -40 1075 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 920 0 0 {name=Cwire_out value=2f m=1}
T {estimated output wire} -40 1100 0 0 0.2 0.2 {}
T {bank bit inverters, static} -40 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MI0P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 1700 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=MI2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1700 0 0 {name=MI3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1700 0 0 {name=MI4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {off bits short each capacitor to its own stage node, so that no plate floats and drifts} -40 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 2 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=MS2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 2 0 {name=MS2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=MS3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 2 0 {name=MS3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=MS4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 2 0 {name=MS4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1300 0 0 {name=MS5N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1300 2 0 {name=MS5P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MS6N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1300 2 0 {name=MS6P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {minimum size: only a short when the bit is off, and little junction load on the stage} -40 1190 0 0 0.2 0.2 {}
N -20 -830 -20 -860 {lab=vdd}
N -20 -800 -40 -800 {lab=vdd}
N -40 -800 -40 -860 {lab=vdd}
N -40 -860 -20 -860 {lab=vdd}
N 220 -830 220 -860 {lab=vdd}
N 220 -800 240 -800 {lab=vdd}
N 240 -800 240 -860 {lab=vdd}
N 240 -860 220 -860 {lab=vdd}
N 220 -610 220 -580 {lab=vss}
N 220 -640 200 -640 {lab=vss}
N 200 -640 200 -580 {lab=vss}
N 200 -580 220 -580 {lab=vss}
N 420 -610 420 -580 {lab=vss}
N 420 -640 440 -640 {lab=vss}
N 440 -640 440 -580 {lab=vss}
N 440 -580 420 -580 {lab=vss}
N 20 -800 100 -800 {lab=ibias}
N 100 -800 180 -800 {lab=ibias}
N -20 -770 -20 -740 {lab=ibias}
N -20 -740 100 -740 {lab=ibias}
N 100 -740 100 -800 {lab=ibias}
N -20 -740 -120 -740 {lab=ibias}
N 220 -770 220 -720 {lab=nfix}
N 220 -720 220 -670 {lab=nfix}
N 220 -720 260 -720 {lab=nfix}
N 260 -720 300 -720 {lab=nfix}
N 300 -720 300 -640 {lab=nfix}
N 260 -640 300 -640 {lab=nfix}
N 300 -640 380 -640 {lab=nfix}
N 420 -670 420 -710 {lab=vbp}
N 820 -830 820 -860 {lab=vbp}
N 780 -800 700 -800 {lab=vctl}
N 820 -800 860 -800 {lab=vss}
N 1080 -830 1080 -860 {lab=vdd}
N 1080 -800 1040 -800 {lab=vss}
N 820 -770 820 -700 {lab=pair_a}
N 820 -700 820 -610 {lab=pair_a}
N 820 -700 870 -700 {lab=pair_a}
N 870 -700 920 -700 {lab=pair_a}
N 1080 -770 1080 -700 {lab=pair_b}
N 1080 -700 1080 -610 {lab=pair_b}
N 980 -700 1030 -700 {lab=pair_b}
N 1030 -700 1080 -700 {lab=pair_b}
N 820 -550 820 -520 {lab=vss}
N 820 -580 840 -580 {lab=vss}
N 840 -580 840 -520 {lab=vss}
N 1080 -550 1080 -520 {lab=vss}
N 1080 -580 1060 -580 {lab=vss}
N 1060 -580 1060 -520 {lab=vss}
N 820 -520 950 -520 {lab=vss}
N 950 -520 1080 -520 {lab=vss}
N 950 -680 950 -520 {lab=vss}
N 780 -580 760 -580 {lab=nfix}
N 760 -580 760 -460 {lab=nfix}
N 760 -460 1140 -460 {lab=nfix}
N 1140 -460 1140 -580 {lab=nfix}
N 1140 -580 1120 -580 {lab=nfix}
N 760 -460 720 -460 {lab=nfix}
N 1250 -820 1250 -810 {lab=vmid}
N 1250 -810 1250 -800 {lab=vmid}
N 1250 -800 1250 -780 {lab=vmid}
N 1120 -800 1250 -800 {lab=vmid}
N 1250 -880 1250 -910 {lab=vdd}
N 1250 -720 1250 -690 {lab=vss}
N 1270 -850 1300 -850 {lab=vss}
N 1300 -850 1300 -800 {lab=vss}
N 1300 -800 1300 -750 {lab=vss}
N 1300 -750 1270 -750 {lab=vss}
N 1300 -800 1330 -800 {lab=vss}
N 1480 -830 1480 -860 {lab=vdd}
N 1480 -800 1460 -800 {lab=vdd}
N 1460 -800 1460 -860 {lab=vdd}
N 1460 -860 1480 -860 {lab=vdd}
N 1720 -830 1720 -860 {lab=vdd}
N 1720 -800 1740 -800 {lab=vdd}
N 1740 -800 1740 -860 {lab=vdd}
N 1740 -860 1720 -860 {lab=vdd}
N 1720 -610 1720 -580 {lab=vss}
N 1720 -640 1700 -640 {lab=vss}
N 1700 -640 1700 -580 {lab=vss}
N 1700 -580 1720 -580 {lab=vss}
N 1520 -800 1600 -800 {lab=vbp}
N 1600 -800 1680 -800 {lab=vbp}
N 1480 -770 1480 -740 {lab=vbp}
N 1480 -740 1600 -740 {lab=vbp}
N 1600 -740 1600 -800 {lab=vbp}
N 1480 -740 1420 -740 {lab=vbp}
N 1720 -770 1720 -720 {lab=vbn}
N 1720 -720 1720 -670 {lab=vbn}
N 1720 -720 1800 -720 {lab=vbn}
N 1800 -720 1800 -640 {lab=vbn}
N 1760 -640 1800 -640 {lab=vbn}
N 1800 -640 1860 -640 {lab=vbn}
N 20 -30 20 -60 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 40 0 40 -60 {lab=vdd}
N 40 -60 20 -60 {lab=vdd}
N 20 390 20 420 {lab=vss}
N 20 360 40 360 {lab=vss}
N 40 360 40 420 {lab=vss}
N 40 420 20 420 {lab=vss}
N 20 30 20 60 {lab=pt1}
N 20 60 20 90 {lab=pt1}
N 20 270 20 300 {lab=nb1}
N 20 300 20 330 {lab=nb1}
N 20 120 60 120 {lab=vdd}
N 20 240 60 240 {lab=vss}
N -20 120 -20 180 {lab=n5}
N -20 180 -20 240 {lab=n5}
N 20 150 20 180 {lab=n1}
N 20 180 20 210 {lab=n1}
N -20 0 -40 0 {lab=vbp}
N -40 0 -40 -120 {lab=vbp}
N -20 360 -40 360 {lab=vbn}
N -40 360 -40 480 {lab=vbn}
N 20 180 50 180 {lab=n1}
N 50 180 80 180 {lab=n1}
N 80 180 140 180 {lab=n1}
N 140 180 140 210 {lab=n1}
N 140 270 140 300 {lab=vss}
N 140 180 460 180 {lab=n1}
N 500 -30 500 -60 {lab=vdd}
N 500 0 520 0 {lab=vdd}
N 520 0 520 -60 {lab=vdd}
N 520 -60 500 -60 {lab=vdd}
N 500 390 500 420 {lab=vss}
N 500 360 520 360 {lab=vss}
N 520 360 520 420 {lab=vss}
N 520 420 500 420 {lab=vss}
N 500 30 500 60 {lab=pt2}
N 500 60 500 90 {lab=pt2}
N 500 270 500 300 {lab=nb2}
N 500 300 500 330 {lab=nb2}
N 500 120 540 120 {lab=vdd}
N 500 240 540 240 {lab=vss}
N 460 120 460 180 {lab=n1}
N 460 180 460 240 {lab=n1}
N 500 150 500 180 {lab=n2}
N 500 180 500 210 {lab=n2}
N 460 0 440 0 {lab=vbp}
N 440 0 440 -120 {lab=vbp}
N 460 360 440 360 {lab=vbn}
N 440 360 440 480 {lab=vbn}
N 500 180 530 180 {lab=n2}
N 530 180 560 180 {lab=n2}
N 560 180 620 180 {lab=n2}
N 620 180 620 210 {lab=n2}
N 620 270 620 300 {lab=vss}
N 620 180 940 180 {lab=n2}
N 980 -30 980 -60 {lab=vdd}
N 980 0 1000 0 {lab=vdd}
N 1000 0 1000 -60 {lab=vdd}
N 1000 -60 980 -60 {lab=vdd}
N 980 390 980 420 {lab=vss}
N 980 360 1000 360 {lab=vss}
N 1000 360 1000 420 {lab=vss}
N 1000 420 980 420 {lab=vss}
N 980 30 980 60 {lab=pt3}
N 980 60 980 90 {lab=pt3}
N 980 270 980 300 {lab=nb3}
N 980 300 980 330 {lab=nb3}
N 980 120 1020 120 {lab=vdd}
N 980 240 1020 240 {lab=vss}
N 940 120 940 180 {lab=n2}
N 940 180 940 240 {lab=n2}
N 980 150 980 180 {lab=n3}
N 980 180 980 210 {lab=n3}
N 940 0 920 0 {lab=vbp}
N 920 0 920 -120 {lab=vbp}
N 940 360 920 360 {lab=vbn}
N 920 360 920 480 {lab=vbn}
N 980 180 1010 180 {lab=n3}
N 1010 180 1040 180 {lab=n3}
N 1040 180 1100 180 {lab=n3}
N 1100 180 1100 210 {lab=n3}
N 1100 270 1100 300 {lab=vss}
N 1100 180 1420 180 {lab=n3}
N 1460 -30 1460 -60 {lab=vdd}
N 1460 0 1480 0 {lab=vdd}
N 1480 0 1480 -60 {lab=vdd}
N 1480 -60 1460 -60 {lab=vdd}
N 1460 390 1460 420 {lab=vss}
N 1460 360 1480 360 {lab=vss}
N 1480 360 1480 420 {lab=vss}
N 1480 420 1460 420 {lab=vss}
N 1460 30 1460 60 {lab=pt4}
N 1460 60 1460 90 {lab=pt4}
N 1460 270 1460 300 {lab=nb4}
N 1460 300 1460 330 {lab=nb4}
N 1460 120 1500 120 {lab=vdd}
N 1460 240 1500 240 {lab=vss}
N 1420 120 1420 180 {lab=n3}
N 1420 180 1420 240 {lab=n3}
N 1460 150 1460 180 {lab=n4}
N 1460 180 1460 210 {lab=n4}
N 1420 0 1400 0 {lab=vbp}
N 1400 0 1400 -120 {lab=vbp}
N 1420 360 1400 360 {lab=vbn}
N 1400 360 1400 480 {lab=vbn}
N 1460 180 1490 180 {lab=n4}
N 1490 180 1520 180 {lab=n4}
N 1520 180 1580 180 {lab=n4}
N 1580 180 1580 210 {lab=n4}
N 1580 270 1580 300 {lab=vss}
N 1580 180 1900 180 {lab=n4}
N 1940 -30 1940 -60 {lab=vdd}
N 1940 0 1960 0 {lab=vdd}
N 1960 0 1960 -60 {lab=vdd}
N 1960 -60 1940 -60 {lab=vdd}
N 1940 390 1940 420 {lab=vss}
N 1940 360 1960 360 {lab=vss}
N 1960 360 1960 420 {lab=vss}
N 1960 420 1940 420 {lab=vss}
N 1940 30 1940 60 {lab=pt5}
N 1940 60 1940 90 {lab=pt5}
N 1940 270 1940 300 {lab=nb5}
N 1940 300 1940 330 {lab=nb5}
N 1940 120 1980 120 {lab=vdd}
N 1940 240 1980 240 {lab=vss}
N 1900 120 1900 180 {lab=n4}
N 1900 180 1900 240 {lab=n4}
N 1940 150 1940 180 {lab=n5}
N 1940 180 1940 210 {lab=n5}
N 1900 0 1880 0 {lab=vbp}
N 1880 0 1880 -120 {lab=vbp}
N 1900 360 1880 360 {lab=vbn}
N 1880 360 1880 480 {lab=vbn}
N 1940 180 1970 180 {lab=n5}
N 1970 180 2000 180 {lab=n5}
N 2000 180 2060 180 {lab=n5}
N 2060 180 2060 210 {lab=n5}
N 2060 270 2060 300 {lab=vss}
N 2060 180 2100 180 {lab=n5}
N 2100 180 2100 -180 {lab=n5}
N 2100 -180 -80 -180 {lab=n5}
N -80 -180 -80 180 {lab=n5}
N -80 180 -20 180 {lab=n5}
N -40 -120 440 -120 {lab=vbp}
N -40 480 440 480 {lab=vbn}
N 440 -120 920 -120 {lab=vbp}
N 440 480 920 480 {lab=vbn}
N 920 -120 1400 -120 {lab=vbp}
N 920 480 1400 480 {lab=vbn}
N 1400 -120 1880 -120 {lab=vbp}
N 1400 480 1880 480 {lab=vbn}
N 1880 -120 1980 -120 {lab=vbp}
N 1880 480 1980 480 {lab=vbn}
N -20 800 -20 860 {lab=n5}
N -20 860 -20 920 {lab=n5}
N 20 830 20 860 {lab=r1}
N 20 860 20 890 {lab=r1}
N 20 770 20 740 {lab=vdd}
N 20 800 40 800 {lab=vdd}
N 40 800 40 740 {lab=vdd}
N 40 740 20 740 {lab=vdd}
N 20 950 20 980 {lab=vss}
N 20 920 40 920 {lab=vss}
N 40 920 40 980 {lab=vss}
N 40 980 20 980 {lab=vss}
N -20 860 -80 860 {lab=n5}
N 460 800 460 860 {lab=r1}
N 460 860 460 920 {lab=r1}
N 500 830 500 860 {lab=out}
N 500 860 500 890 {lab=out}
N 500 770 500 740 {lab=vdd}
N 500 800 520 800 {lab=vdd}
N 520 800 520 740 {lab=vdd}
N 520 740 500 740 {lab=vdd}
N 500 950 500 980 {lab=vss}
N 500 920 520 920 {lab=vss}
N 520 920 520 980 {lab=vss}
N 520 980 500 980 {lab=vss}
N 20 860 60 860 {lab=r1}
N 60 860 100 860 {lab=r1}
N 100 860 460 860 {lab=r1}
N 500 860 640 860 {lab=out}
N 640 860 640 890 {lab=out}
N 640 950 640 980 {lab=vss}
N 640 860 740 860 {lab=out}
N 20 1270 120 1270 {lab=n4}
N 120 1270 220 1270 {lab=n4}
N 20 1330 120 1330 {lab=bb1}
N 120 1330 220 1330 {lab=bb1}
N 120 1270 120 1230 {lab=n4}
N 120 1330 120 1360 {lab=bb1}
N 120 1360 120 1390 {lab=bb1}
N 20 1300 50 1300 {lab=vss}
N 220 1300 190 1300 {lab=vdd}
N -20 1300 -60 1300 {lab=bank_b0}
N 120 1450 120 1480 {lab=vss}
N 120 1420 100 1420 {lab=vss}
N 100 1420 100 1480 {lab=vss}
N 100 1480 120 1480 {lab=vss}
N 160 1420 280 1420 {lab=bank0}
N 280 1420 280 1300 {lab=bank0}
N 280 1300 260 1300 {lab=bank0}
N 280 1420 320 1420 {lab=bank0}
N 500 1270 600 1270 {lab=n5}
N 600 1270 700 1270 {lab=n5}
N 500 1330 600 1330 {lab=bb2}
N 600 1330 700 1330 {lab=bb2}
N 600 1270 600 1230 {lab=n5}
N 600 1330 600 1360 {lab=bb2}
N 600 1360 600 1390 {lab=bb2}
N 500 1300 530 1300 {lab=vss}
N 700 1300 670 1300 {lab=vdd}
N 460 1300 420 1300 {lab=bank_b1}
N 600 1450 600 1480 {lab=vss}
N 600 1420 580 1420 {lab=vss}
N 580 1420 580 1480 {lab=vss}
N 580 1480 600 1480 {lab=vss}
N 640 1420 760 1420 {lab=bank1}
N 760 1420 760 1300 {lab=bank1}
N 760 1300 740 1300 {lab=bank1}
N 760 1420 800 1420 {lab=bank1}
N 980 1270 1080 1270 {lab=n4}
N 1080 1270 1180 1270 {lab=n4}
N 980 1330 1080 1330 {lab=bb3}
N 1080 1330 1180 1330 {lab=bb3}
N 1080 1270 1080 1230 {lab=n4}
N 1080 1330 1080 1360 {lab=bb3}
N 1080 1360 1080 1390 {lab=bb3}
N 980 1300 1010 1300 {lab=vss}
N 1180 1300 1150 1300 {lab=vdd}
N 940 1300 900 1300 {lab=bank_b2}
N 1080 1450 1080 1480 {lab=vss}
N 1080 1420 1060 1420 {lab=vss}
N 1060 1420 1060 1480 {lab=vss}
N 1060 1480 1080 1480 {lab=vss}
N 1120 1420 1240 1420 {lab=bank2}
N 1240 1420 1240 1300 {lab=bank2}
N 1240 1300 1220 1300 {lab=bank2}
N 1240 1420 1280 1420 {lab=bank2}
N 1460 1270 1560 1270 {lab=n2}
N 1560 1270 1660 1270 {lab=n2}
N 1460 1330 1560 1330 {lab=bb4}
N 1560 1330 1660 1330 {lab=bb4}
N 1560 1270 1560 1230 {lab=n2}
N 1560 1330 1560 1360 {lab=bb4}
N 1560 1360 1560 1390 {lab=bb4}
N 1460 1300 1490 1300 {lab=vss}
N 1660 1300 1630 1300 {lab=vdd}
N 1420 1300 1380 1300 {lab=bank_b3}
N 1560 1450 1560 1480 {lab=vss}
N 1560 1420 1540 1420 {lab=vss}
N 1540 1420 1540 1480 {lab=vss}
N 1540 1480 1560 1480 {lab=vss}
N 1600 1420 1720 1420 {lab=bank3}
N 1720 1420 1720 1300 {lab=bank3}
N 1720 1300 1700 1300 {lab=bank3}
N 1720 1420 1760 1420 {lab=bank3}
N 1940 1270 2040 1270 {lab=n1}
N 2040 1270 2140 1270 {lab=n1}
N 1940 1330 2040 1330 {lab=bb5}
N 2040 1330 2140 1330 {lab=bb5}
N 2040 1270 2040 1230 {lab=n1}
N 2040 1330 2040 1360 {lab=bb5}
N 2040 1360 2040 1390 {lab=bb5}
N 1940 1300 1970 1300 {lab=vss}
N 2140 1300 2110 1300 {lab=vdd}
N 1900 1300 1860 1300 {lab=bank_b4}
N 2040 1450 2040 1480 {lab=vss}
N 2040 1420 2020 1420 {lab=vss}
N 2020 1420 2020 1480 {lab=vss}
N 2020 1480 2040 1480 {lab=vss}
N 2080 1420 2200 1420 {lab=bank4}
N 2200 1420 2200 1300 {lab=bank4}
N 2200 1300 2180 1300 {lab=bank4}
N 2200 1420 2240 1420 {lab=bank4}
N 2420 1270 2520 1270 {lab=n3}
N 2520 1270 2620 1270 {lab=n3}
N 2420 1330 2520 1330 {lab=bb6}
N 2520 1330 2620 1330 {lab=bb6}
N 2520 1270 2520 1230 {lab=n3}
N 2520 1330 2520 1360 {lab=bb6}
N 2520 1360 2520 1390 {lab=bb6}
N 2420 1300 2450 1300 {lab=vss}
N 2620 1300 2590 1300 {lab=vdd}
N 2380 1300 2340 1300 {lab=bank_b4}
N 2520 1450 2520 1480 {lab=vss}
N 2520 1420 2500 1420 {lab=vss}
N 2500 1420 2500 1480 {lab=vss}
N 2500 1480 2520 1480 {lab=vss}
N 2560 1420 2680 1420 {lab=bank4}
N 2680 1420 2680 1300 {lab=bank4}
N 2680 1300 2660 1300 {lab=bank4}
N 2680 1420 2720 1420 {lab=bank4}
N -20 1700 -20 1760 {lab=bank0}
N -20 1760 -20 1820 {lab=bank0}
N 20 1730 20 1760 {lab=bank_b0}
N 20 1760 20 1790 {lab=bank_b0}
N 20 1670 20 1640 {lab=vdd}
N 20 1700 40 1700 {lab=vdd}
N 40 1700 40 1640 {lab=vdd}
N 20 1850 20 1880 {lab=vss}
N 20 1820 40 1820 {lab=vss}
N 40 1820 40 1880 {lab=vss}
N -20 1760 -100 1760 {lab=bank0}
N 20 1760 100 1760 {lab=bank_b0}
N 340 1700 340 1760 {lab=bank1}
N 340 1760 340 1820 {lab=bank1}
N 380 1730 380 1760 {lab=bank_b1}
N 380 1760 380 1790 {lab=bank_b1}
N 380 1670 380 1640 {lab=vdd}
N 380 1700 400 1700 {lab=vdd}
N 400 1700 400 1640 {lab=vdd}
N 380 1850 380 1880 {lab=vss}
N 380 1820 400 1820 {lab=vss}
N 400 1820 400 1880 {lab=vss}
N 340 1760 260 1760 {lab=bank1}
N 380 1760 460 1760 {lab=bank_b1}
N 20 1640 380 1640 {lab=vdd}
N 20 1880 380 1880 {lab=vss}
N 700 1700 700 1760 {lab=bank2}
N 700 1760 700 1820 {lab=bank2}
N 740 1730 740 1760 {lab=bank_b2}
N 740 1760 740 1790 {lab=bank_b2}
N 740 1670 740 1640 {lab=vdd}
N 740 1700 760 1700 {lab=vdd}
N 760 1700 760 1640 {lab=vdd}
N 740 1850 740 1880 {lab=vss}
N 740 1820 760 1820 {lab=vss}
N 760 1820 760 1880 {lab=vss}
N 700 1760 620 1760 {lab=bank2}
N 740 1760 820 1760 {lab=bank_b2}
N 380 1640 740 1640 {lab=vdd}
N 380 1880 740 1880 {lab=vss}
N 1060 1700 1060 1760 {lab=bank3}
N 1060 1760 1060 1820 {lab=bank3}
N 1100 1730 1100 1760 {lab=bank_b3}
N 1100 1760 1100 1790 {lab=bank_b3}
N 1100 1670 1100 1640 {lab=vdd}
N 1100 1700 1120 1700 {lab=vdd}
N 1120 1700 1120 1640 {lab=vdd}
N 1100 1850 1100 1880 {lab=vss}
N 1100 1820 1120 1820 {lab=vss}
N 1120 1820 1120 1880 {lab=vss}
N 1060 1760 980 1760 {lab=bank3}
N 1100 1760 1180 1760 {lab=bank_b3}
N 740 1640 1100 1640 {lab=vdd}
N 740 1880 1100 1880 {lab=vss}
N 1420 1700 1420 1760 {lab=bank4}
N 1420 1760 1420 1820 {lab=bank4}
N 1460 1730 1460 1760 {lab=bank_b4}
N 1460 1760 1460 1790 {lab=bank_b4}
N 1460 1670 1460 1640 {lab=vdd}
N 1460 1700 1480 1700 {lab=vdd}
N 1480 1700 1480 1640 {lab=vdd}
N 1480 1640 1460 1640 {lab=vdd}
N 1460 1850 1460 1880 {lab=vss}
N 1460 1820 1480 1820 {lab=vss}
N 1480 1820 1480 1880 {lab=vss}
N 1480 1880 1460 1880 {lab=vss}
N 1420 1760 1340 1760 {lab=bank4}
N 1460 1760 1540 1760 {lab=bank_b4}
N 1100 1640 1460 1640 {lab=vdd}
N 1100 1880 1460 1880 {lab=vss}
N 20 1640 -40 1640 {lab=vdd}
N 20 1880 -40 1880 {lab=vss}
C {devices/lab_pin.sym} -20 -860 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -860 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -580 1 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -580 1 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -720 1 0 {name=l5 sig_type=std_logic lab=nfix}
C {devices/lab_pin.sym} 420 -710 1 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -860 1 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 -800 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -860 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -800 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -700 1 0 {name=l11 sig_type=std_logic lab=pair_a}
C {devices/lab_pin.sym} 1030 -700 1 0 {name=l12 sig_type=std_logic lab=pair_b}
C {devices/lab_pin.sym} 950 -520 1 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l14 sig_type=std_logic lab=nfix}
C {devices/lab_pin.sym} 1250 -810 0 1 {name=l15 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1250 -910 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1250 -690 1 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1330 -800 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -860 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -860 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -580 1 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -740 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1860 -640 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 420 1 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l26 sig_type=std_logic lab=pt1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 60 120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 180 1 0 {name=l30 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 140 300 1 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -60 1 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 420 1 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 60 0 1 {name=l34 sig_type=std_logic lab=pt2}
C {devices/lab_pin.sym} 500 300 0 1 {name=l35 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 540 120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 240 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 530 180 1 0 {name=l38 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 300 1 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -60 1 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 420 1 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 60 0 1 {name=l42 sig_type=std_logic lab=pt3}
C {devices/lab_pin.sym} 980 300 0 1 {name=l43 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 180 1 0 {name=l46 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1100 300 1 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 -60 1 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 420 1 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l50 sig_type=std_logic lab=pt4}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l51 sig_type=std_logic lab=nb4}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 240 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1490 180 1 0 {name=l54 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1580 300 1 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -60 1 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 420 1 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l58 sig_type=std_logic lab=pt5}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l59 sig_type=std_logic lab=nb5}
C {devices/lab_pin.sym} 1980 120 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 240 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 180 1 0 {name=l62 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2060 300 1 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -120 0 1 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 740 1 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 980 1 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 860 0 0 {name=l68 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 500 740 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 980 1 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 860 1 0 {name=l71 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 640 980 1 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1230 1 0 {name=l73 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 120 1360 0 1 {name=l74 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 50 1300 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 1300 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l77 sig_type=std_logic lab=bank_b0}
C {devices/lab_pin.sym} 120 1480 1 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l79 sig_type=std_logic lab=bank0}
C {devices/lab_pin.sym} 600 1230 1 0 {name=l80 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 600 1360 0 1 {name=l81 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 530 1300 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 1300 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l84 sig_type=std_logic lab=bank_b1}
C {devices/lab_pin.sym} 600 1480 1 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l86 sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 1080 1230 1 0 {name=l87 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1080 1360 0 1 {name=l88 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 1010 1300 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 1300 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l91 sig_type=std_logic lab=bank_b2}
C {devices/lab_pin.sym} 1080 1480 1 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1420 0 1 {name=l93 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 1560 1230 1 0 {name=l94 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1560 1360 0 1 {name=l95 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 1490 1300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1630 1300 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l98 sig_type=std_logic lab=bank_b3}
C {devices/lab_pin.sym} 1560 1480 1 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 1420 0 1 {name=l100 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 2040 1230 1 0 {name=l101 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2040 1360 0 1 {name=l102 sig_type=std_logic lab=bb5}
C {devices/lab_pin.sym} 1970 1300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2110 1300 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 1300 0 0 {name=l105 sig_type=std_logic lab=bank_b4}
C {devices/lab_pin.sym} 2040 1480 1 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1420 0 1 {name=l107 sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 2520 1230 1 0 {name=l108 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2520 1360 0 1 {name=l109 sig_type=std_logic lab=bb6}
C {devices/lab_pin.sym} 2450 1300 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2590 1300 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 1300 0 0 {name=l112 sig_type=std_logic lab=bank_b4}
C {devices/lab_pin.sym} 2520 1480 1 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1420 0 1 {name=l114 sig_type=std_logic lab=bank4}
C {devices/lab_pin.sym} 100 1760 0 1 {name=l115 sig_type=std_logic lab=bank_b0}
C {devices/lab_pin.sym} 460 1760 0 1 {name=l116 sig_type=std_logic lab=bank_b1}
C {devices/lab_pin.sym} 820 1760 0 1 {name=l117 sig_type=std_logic lab=bank_b2}
C {devices/lab_pin.sym} 1180 1760 0 1 {name=l118 sig_type=std_logic lab=bank_b3}
C {devices/lab_pin.sym} 1540 1760 0 1 {name=l119 sig_type=std_logic lab=bank_b4}
C {devices/lab_pin.sym} -40 1640 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 1880 0 0 {name=l121 sig_type=std_logic lab=vss}
