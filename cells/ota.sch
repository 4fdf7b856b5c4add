v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopped folded-cascode Miller OTA} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -120 60 0 1 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=ch1}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=ch1_b}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=ch2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=ch2_b}
C {devices/opin.sym} 1400 860 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 1 {name=MPB0 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 L 8 x2: diode at ibias, 1 uA, long L for mirror accuracy and output resistance} -100 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPB1 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 L 8 x2: 1 uA into the NMOS bias diode} -100 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB1 L=4 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 4 x2: NMOS reference, 1 uA} -100 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPB2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 L 8 x1: 0.5 uA into the NMOS cascode bias} -100 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB2 L=14 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42 L 14 x1: weak diode, leaves the mirror about 0.3 V of Vds so its output resistance stays high} -100 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 4 x1: 0.5 uA out of the PMOS cascode bias} -100 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB3 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 0.42 L 10 x1: weak diode, leaves the fold sources about 0.5 V of Vsd, well in saturation} 1100 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNT L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 4 x4: tail, 2 uA} 1100 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MA L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W 32 L 4 x1: LVT for tail headroom at 0.81 V common mode, weak inversion, long L for output resistance at the fold} 1100 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 1 {name=MB L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPA L=8 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 1 {name=MPBB L=8 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 L 8 x3: fold source, 1.5 uA, leaves 0.5 uA for the cascode} 1260 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 1 {name=MPCA L=3 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 12 L 3 x1: PMOS cascode, 0.5 uA, large for matching because it sits outside the choppers} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPCB L=3 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 1 {name=MNCA L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 4 L 2 x1: NMOS cascode of the wide-swing mirror, outside the choppers} 60 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MNCB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 1 {name=MNA L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 4 x1: mirror, same density as the second stage} 60 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNB L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=MN6 L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 4 x4: second stage, 2 uA, four mirror units so o1 sits at the mirror's Vgs} 1100 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MP6 L=8 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 L 8 x4: second-stage load, 2 uA} 1100 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=SI1N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1700 2 0 {name=SI1P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {LVT W 1 L 0.35: both halves stay on at 0.81 V common mode at ss and -40 C, small to limit injection} -40 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1700 0 0 {name=SI2N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1700 2 0 {name=SI2P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1700 0 0 {name=SI3N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1700 2 0 {name=SI3P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1700 0 0 {name=SI4N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1700 2 0 {name=SI4P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=SO1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 2000 2 0 {name=SO1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum size, the PMOS conducts at the fold nodes; gated by the other phase's complement, so both pairs conduct through the dead time} -40 1900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2000 0 0 {name=SO2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 2000 2 0 {name=SO2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 2000 0 0 {name=SO3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 2 0 {name=SO3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2000 0 0 {name=SO4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2000 2 0 {name=SO4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=SM1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum NMOS alone at the 0.3 V mirror drains; gated by the other phase's complement, so the mirror never floats} -40 2180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2300 0 0 {name=SM2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 2300 0 0 {name=SM3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 2300 0 0 {name=SM4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1050 0 1 {name=RZ L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {W 0.35 L 40, about 40 kohm: above 1/gm of the second stage, so the zero sits in the left half plane} 1100 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1050 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {3 units of 30 x 30 um, 5.5 pF: unity gain near 0.5 MHz, because C_int's bottom plate puts about 3 pF on the output} 1100 1235 0 0 0.15 0.15 {}
N -20 -30 -20 -60 {lab=vdd}
N -20 0 -40 0 {lab=vdd}
N -40 0 -40 -60 {lab=vdd}
N -40 -60 -20 -60 {lab=vdd}
N 220 -30 220 -60 {lab=vdd}
N 220 0 240 0 {lab=vdd}
N 240 0 240 -60 {lab=vdd}
N 240 -60 220 -60 {lab=vdd}
N 420 -30 420 -60 {lab=vdd}
N 420 0 440 0 {lab=vdd}
N 440 0 440 -60 {lab=vdd}
N 440 -60 420 -60 {lab=vdd}
N 620 -30 620 -60 {lab=vdd}
N 620 0 640 0 {lab=vdd}
N 640 0 640 -60 {lab=vdd}
N 640 -60 620 -60 {lab=vdd}
N 220 230 220 260 {lab=vss}
N 220 200 240 200 {lab=vss}
N 240 200 240 260 {lab=vss}
N 240 260 220 260 {lab=vss}
N 420 230 420 260 {lab=vss}
N 420 200 440 200 {lab=vss}
N 440 200 440 260 {lab=vss}
N 440 260 420 260 {lab=vss}
N 620 230 620 260 {lab=vss}
N 620 200 640 200 {lab=vss}
N 640 200 640 260 {lab=vss}
N 640 260 620 260 {lab=vss}
N 20 0 40 0 {lab=ibias}
N 40 0 40 -100 {lab=ibias}
N 180 0 160 0 {lab=ibias}
N 160 0 160 -100 {lab=ibias}
N 380 0 360 0 {lab=ibias}
N 360 0 360 -100 {lab=ibias}
N 40 -100 160 -100 {lab=ibias}
N 160 -100 360 -100 {lab=ibias}
N -20 60 40 60 {lab=ibias}
N 40 60 40 0 {lab=ibias}
N -20 30 -20 60 {lab=ibias}
N -20 60 -120 60 {lab=ibias}
N 220 30 220 65 {lab=nbias}
N 220 65 220 100 {lab=nbias}
N 220 100 220 170 {lab=nbias}
N 420 30 420 65 {lab=ncas}
N 420 65 420 100 {lab=ncas}
N 420 100 420 170 {lab=ncas}
N 620 30 620 65 {lab=pcas}
N 620 65 620 100 {lab=pcas}
N 620 100 620 170 {lab=pcas}
N 220 100 160 100 {lab=nbias}
N 160 100 160 200 {lab=nbias}
N 160 200 180 200 {lab=nbias}
N 420 100 360 100 {lab=ncas}
N 360 100 360 200 {lab=ncas}
N 360 200 380 200 {lab=ncas}
N 620 100 560 100 {lab=pcas}
N 560 100 560 0 {lab=pcas}
N 560 0 580 0 {lab=pcas}
N 160 200 160 320 {lab=nbias}
N 580 200 560 200 {lab=nbias}
N 560 200 560 320 {lab=nbias}
N 160 320 560 320 {lab=nbias}
N 560 320 620 320 {lab=nbias}
N 1420 430 1420 460 {lab=vss}
N 1420 400 1440 400 {lab=vss}
N 1440 400 1440 460 {lab=vss}
N 1440 460 1420 460 {lab=vss}
N 1220 -30 1220 -60 {lab=vdd}
N 1220 0 1240 0 {lab=vdd}
N 1240 0 1240 -60 {lab=vdd}
N 1240 -60 1220 -60 {lab=vdd}
N 1580 -30 1580 -60 {lab=vdd}
N 1580 0 1560 0 {lab=vdd}
N 1560 0 1560 -60 {lab=vdd}
N 1560 -60 1580 -60 {lab=vdd}
N 1220 30 1220 100 {lab=xa}
N 1220 100 1220 170 {lab=xa}
N 1580 30 1580 100 {lab=xb}
N 1580 100 1580 170 {lab=xb}
N 1220 230 1220 320 {lab=tail}
N 1220 320 1420 320 {lab=tail}
N 1420 320 1580 320 {lab=tail}
N 1580 320 1580 230 {lab=tail}
N 1420 320 1420 345 {lab=tail}
N 1420 345 1420 370 {lab=tail}
N 1220 200 1250 200 {lab=vss}
N 1580 200 1550 200 {lab=vss}
N 1180 200 1120 200 {lab=ga}
N 1620 200 1680 200 {lab=gb}
N 1380 400 1320 400 {lab=nbias}
N 1180 0 1120 0 {lab=ibias}
N 1620 0 1680 0 {lab=ibias}
N 220 800 400 800 {lab=pcas}
N 400 800 580 800 {lab=pcas}
N 400 800 400 750 {lab=pcas}
N 220 920 400 920 {lab=ncas}
N 400 920 580 920 {lab=ncas}
N 400 920 400 970 {lab=ncas}
N 180 830 180 860 {lab=da}
N 180 860 180 890 {lab=da}
N 620 830 620 860 {lab=o1}
N 620 860 620 890 {lab=o1}
N 180 860 120 860 {lab=da}
N 620 860 680 860 {lab=o1}
N 180 770 180 730 {lab=ya}
N 620 770 620 730 {lab=yb}
N 180 950 180 990 {lab=sa}
N 620 950 620 990 {lab=sb}
N 180 800 150 800 {lab=vdd}
N 620 800 650 800 {lab=vdd}
N 180 920 150 920 {lab=vss}
N 620 920 650 920 {lab=vss}
N 180 1230 180 1260 {lab=vss}
N 180 1200 160 1200 {lab=vss}
N 160 1200 160 1260 {lab=vss}
N 160 1260 180 1260 {lab=vss}
N 620 1230 620 1260 {lab=vss}
N 620 1200 640 1200 {lab=vss}
N 640 1200 640 1260 {lab=vss}
N 640 1260 620 1260 {lab=vss}
N 220 1200 400 1200 {lab=da}
N 400 1200 580 1200 {lab=da}
N 180 1170 180 1130 {lab=ma}
N 620 1170 620 1130 {lab=mb}
N 1220 770 1220 740 {lab=vdd}
N 1220 800 1240 800 {lab=vdd}
N 1240 800 1240 740 {lab=vdd}
N 1240 740 1220 740 {lab=vdd}
N 1220 950 1220 980 {lab=vss}
N 1220 920 1240 920 {lab=vss}
N 1240 920 1240 980 {lab=vss}
N 1240 980 1220 980 {lab=vss}
N 1220 830 1220 860 {lab=out}
N 1220 860 1220 890 {lab=out}
N 1220 860 1300 860 {lab=out}
N 1300 860 1400 860 {lab=out}
N 1180 800 1120 800 {lab=ibias}
N 1180 920 1100 920 {lab=o1}
N 1100 920 1100 1020 {lab=o1}
N 1100 920 1040 920 {lab=o1}
N 1300 860 1300 1020 {lab=out}
N 1100 1080 1100 1120 {lab=z}
N 1300 1080 1300 1120 {lab=z}
N 1100 1120 1200 1120 {lab=z}
N 1200 1120 1300 1120 {lab=z}
N 1120 1050 1150 1050 {lab=vss}
N 20 1670 120 1670 {lab=inp}
N 120 1670 220 1670 {lab=inp}
N 20 1730 120 1730 {lab=gb}
N 120 1730 220 1730 {lab=gb}
N 120 1670 120 1630 {lab=inp}
N 120 1730 120 1770 {lab=gb}
N 20 1700 50 1700 {lab=vss}
N 220 1700 190 1700 {lab=vdd}
N -20 1700 -60 1700 {lab=ch1}
N 260 1700 300 1700 {lab=ch1_b}
N 500 1670 600 1670 {lab=inn}
N 600 1670 700 1670 {lab=inn}
N 500 1730 600 1730 {lab=ga}
N 600 1730 700 1730 {lab=ga}
N 600 1670 600 1630 {lab=inn}
N 600 1730 600 1770 {lab=ga}
N 500 1700 530 1700 {lab=vss}
N 700 1700 670 1700 {lab=vdd}
N 460 1700 420 1700 {lab=ch1}
N 740 1700 780 1700 {lab=ch1_b}
N 980 1670 1080 1670 {lab=inp}
N 1080 1670 1180 1670 {lab=inp}
N 980 1730 1080 1730 {lab=ga}
N 1080 1730 1180 1730 {lab=ga}
N 1080 1670 1080 1630 {lab=inp}
N 1080 1730 1080 1770 {lab=ga}
N 980 1700 1010 1700 {lab=vss}
N 1180 1700 1150 1700 {lab=vdd}
N 940 1700 900 1700 {lab=ch2}
N 1220 1700 1260 1700 {lab=ch2_b}
N 1460 1670 1560 1670 {lab=inn}
N 1560 1670 1660 1670 {lab=inn}
N 1460 1730 1560 1730 {lab=gb}
N 1560 1730 1660 1730 {lab=gb}
N 1560 1670 1560 1630 {lab=inn}
N 1560 1730 1560 1770 {lab=gb}
N 1460 1700 1490 1700 {lab=vss}
N 1660 1700 1630 1700 {lab=vdd}
N 1420 1700 1380 1700 {lab=ch2}
N 1700 1700 1740 1700 {lab=ch2_b}
N 20 1970 120 1970 {lab=xa}
N 120 1970 220 1970 {lab=xa}
N 20 2030 120 2030 {lab=ya}
N 120 2030 220 2030 {lab=ya}
N 120 1970 120 1930 {lab=xa}
N 120 2030 120 2070 {lab=ya}
N 20 2000 50 2000 {lab=vss}
N 220 2000 190 2000 {lab=vdd}
N -20 2000 -60 2000 {lab=ch2_b}
N 260 2000 300 2000 {lab=ch2}
N 500 1970 600 1970 {lab=xb}
N 600 1970 700 1970 {lab=xb}
N 500 2030 600 2030 {lab=yb}
N 600 2030 700 2030 {lab=yb}
N 600 1970 600 1930 {lab=xb}
N 600 2030 600 2070 {lab=yb}
N 500 2000 530 2000 {lab=vss}
N 700 2000 670 2000 {lab=vdd}
N 460 2000 420 2000 {lab=ch2_b}
N 740 2000 780 2000 {lab=ch2}
N 980 1970 1080 1970 {lab=xa}
N 1080 1970 1180 1970 {lab=xa}
N 980 2030 1080 2030 {lab=yb}
N 1080 2030 1180 2030 {lab=yb}
N 1080 1970 1080 1930 {lab=xa}
N 1080 2030 1080 2070 {lab=yb}
N 980 2000 1010 2000 {lab=vss}
N 1180 2000 1150 2000 {lab=vdd}
N 940 2000 900 2000 {lab=ch1_b}
N 1220 2000 1260 2000 {lab=ch1}
N 1460 1970 1560 1970 {lab=xb}
N 1560 1970 1660 1970 {lab=xb}
N 1460 2030 1560 2030 {lab=ya}
N 1560 2030 1660 2030 {lab=ya}
N 1560 1970 1560 1930 {lab=xb}
N 1560 2030 1560 2070 {lab=ya}
N 1460 2000 1490 2000 {lab=vss}
N 1660 2000 1630 2000 {lab=vdd}
N 1420 2000 1380 2000 {lab=ch1_b}
N 1700 2000 1740 2000 {lab=ch1}
N 20 2300 50 2300 {lab=vss}
N -20 2300 -60 2300 {lab=ch2_b}
N 260 2300 290 2300 {lab=vss}
N 220 2300 180 2300 {lab=ch1_b}
N 500 2300 530 2300 {lab=vss}
N 460 2300 420 2300 {lab=ch1_b}
N 740 2300 770 2300 {lab=vss}
N 700 2300 660 2300 {lab=ch2_b}
N 20 2270 20 2240 {lab=ma}
N 260 2270 260 2240 {lab=ma}
N 20 2240 140 2240 {lab=ma}
N 140 2240 260 2240 {lab=ma}
N 500 2270 500 2240 {lab=mb}
N 740 2270 740 2240 {lab=mb}
N 500 2240 620 2240 {lab=mb}
N 620 2240 740 2240 {lab=mb}
N 20 2330 20 2390 {lab=sa}
N 500 2330 500 2390 {lab=sa}
N 20 2390 380 2390 {lab=sa}
N 380 2390 500 2390 {lab=sa}
N 260 2330 260 2360 {lab=sb}
N 740 2330 740 2360 {lab=sb}
N 260 2360 620 2360 {lab=sb}
N 620 2360 740 2360 {lab=sb}
C {devices/lab_pin.sym} -20 -60 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -60 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -60 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -60 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 260 1 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 260 1 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 260 1 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 65 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 65 0 1 {name=l9 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 620 65 0 1 {name=l10 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 620 320 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 460 1 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -60 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -60 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l15 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l16 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1420 345 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1250 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1550 200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l20 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l21 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l24 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 750 1 0 {name=l25 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 400 970 1 1 {name=l26 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 120 860 0 0 {name=l27 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 680 860 0 1 {name=l28 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 180 730 1 0 {name=l29 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 620 730 1 0 {name=l30 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 180 990 1 1 {name=l31 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 620 990 1 1 {name=l32 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 150 800 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 800 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 920 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 920 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1260 1 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1260 1 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1200 1 0 {name=l39 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 180 1130 1 0 {name=l40 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 620 1130 1 0 {name=l41 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1220 740 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 980 1 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1040 920 0 0 {name=l45 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1200 1120 1 1 {name=l46 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1150 1050 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1630 1 0 {name=l48 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 1770 1 1 {name=l49 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 50 1700 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 1700 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 1700 0 0 {name=l52 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 300 1700 0 1 {name=l53 sig_type=std_logic lab=ch1_b}
C {devices/lab_pin.sym} 600 1630 1 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 1770 1 1 {name=l55 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 530 1700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 1700 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l58 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 780 1700 0 1 {name=l59 sig_type=std_logic lab=ch1_b}
C {devices/lab_pin.sym} 1080 1630 1 0 {name=l60 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1080 1770 1 1 {name=l61 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1010 1700 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 1700 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l64 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 1260 1700 0 1 {name=l65 sig_type=std_logic lab=ch2_b}
C {devices/lab_pin.sym} 1560 1630 1 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1560 1770 1 1 {name=l67 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1490 1700 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1630 1700 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l70 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 1740 1700 0 1 {name=l71 sig_type=std_logic lab=ch2_b}
C {devices/lab_pin.sym} 120 1930 1 0 {name=l72 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 2070 1 1 {name=l73 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 50 2000 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 2000 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 2000 0 0 {name=l76 sig_type=std_logic lab=ch2_b}
C {devices/lab_pin.sym} 300 2000 0 1 {name=l77 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 600 1930 1 0 {name=l78 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 600 2070 1 1 {name=l79 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 530 2000 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 2000 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l82 sig_type=std_logic lab=ch2_b}
C {devices/lab_pin.sym} 780 2000 0 1 {name=l83 sig_type=std_logic lab=ch2}
C {devices/lab_pin.sym} 1080 1930 1 0 {name=l84 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1080 2070 1 1 {name=l85 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1010 2000 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 2000 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l88 sig_type=std_logic lab=ch1_b}
C {devices/lab_pin.sym} 1260 2000 0 1 {name=l89 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 1560 1930 1 0 {name=l90 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1560 2070 1 1 {name=l91 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1490 2000 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1630 2000 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l94 sig_type=std_logic lab=ch1_b}
C {devices/lab_pin.sym} 1740 2000 0 1 {name=l95 sig_type=std_logic lab=ch1}
C {devices/lab_pin.sym} 50 2300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 2300 0 0 {name=l97 sig_type=std_logic lab=ch2_b}
C {devices/lab_pin.sym} 290 2300 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l99 sig_type=std_logic lab=ch1_b}
C {devices/lab_pin.sym} 530 2300 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l101 sig_type=std_logic lab=ch1_b}
C {devices/lab_pin.sym} 770 2300 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 2300 0 0 {name=l103 sig_type=std_logic lab=ch2_b}
C {devices/lab_pin.sym} 140 2240 1 0 {name=l104 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 620 2240 1 0 {name=l105 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 380 2390 1 1 {name=l106 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 620 2360 1 1 {name=l107 sig_type=std_logic lab=sb}
