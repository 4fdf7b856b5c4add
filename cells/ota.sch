v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopped folded-cascode Miller OTA} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=ch1}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=ch1_b}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=ch2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=ch2_b}
C {devices/opin.sym} -400 -30 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB0 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W 4 L 8 x2: diode at ibias, 1 uA, long L for mirror accuracy and output resistance} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPB1 L=8 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {W 4 L 8 x2: 1 uA into the NMOS bias diode} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNB1 L=4 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {W 1 L 4 x2: NMOS reference, 1 uA} 860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPB2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 lab=ncas}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {W 4 L 8 x1: 0.5 uA into the NMOS cascode bias} 1260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB2 L=14 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=ncas}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=ncas}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {W 0.42 L 14 x1: weak diode, leaves the mirror about 0.3 V of Vds so its output resistance stays high} 60 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB3 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 420 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=nbias}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {W 1 L 4 x1: 0.5 uA out of the PMOS cascode bias} 460 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPB3 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l26 lab=pcas}
C {devices/lab_pin.sym} 780 200 0 0 {name=l27 lab=pcas}
C {devices/lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
T {W 0.42 L 10 x1: weak diode, leaves the fold sources about 0.5 V of Vsd, well in saturation} 860 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNT L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l32 lab=vss}
T {W 1 L 4 x4: tail, 2 uA} 1260 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MA L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=xa}
C {devices/lab_pin.sym} 20 430 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=ga}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {W 32 L 4 x1: LVT for tail headroom at 0.81 V common mode, weak inversion, long L for output resistance at the fold} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MB L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=xb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=gb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
T {W 32 L 4 x1: LVT for tail headroom at 0.81 V common mode, weak inversion, long L for output resistance at the fold} 460 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPA L=8 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l42 lab=xa}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 lab=vdd}
T {W 4 L 8 x3: fold source, 1.5 uA, leaves 0.5 uA for the cascode} 860 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPBB L=8 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l46 lab=xb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 lab=vdd}
T {W 4 L 8 x3: fold source, 1.5 uA, leaves 0.5 uA for the cascode} 1260 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPCA L=3 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=ya}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 lab=da}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=pcas}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {W 12 L 3 x1: PMOS cascode, 0.5 uA, large for matching because it sits outside the choppers} 60 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPCB L=3 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=yb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l54 lab=o1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l55 lab=pcas}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {W 12 L 3 x1: PMOS cascode, 0.5 uA, large for matching because it sits outside the choppers} 460 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNCA L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=da}
C {devices/lab_pin.sym} 820 630 0 1 {name=l58 lab=sa}
C {devices/lab_pin.sym} 780 600 0 0 {name=l59 lab=ncas}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
T {W 4 L 2 x1: NMOS cascode of the wide-swing mirror, outside the choppers} 860 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNCB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 lab=o1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l62 lab=sb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l63 lab=ncas}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 lab=vss}
T {W 4 L 2 x1: NMOS cascode of the wide-swing mirror, outside the choppers} 1260 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNA L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=ma}
C {devices/lab_pin.sym} 20 830 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=da}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
T {W 1 L 4 x1: mirror, same density as the second stage} 60 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNB L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l69 lab=mb}
C {devices/lab_pin.sym} 420 830 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l71 lab=da}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 lab=vss}
T {W 1 L 4 x1: mirror, same density as the second stage} 460 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN6 L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 820 830 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 780 800 0 0 {name=l75 lab=o1}
C {devices/lab_pin.sym} 820 800 0 1 {name=l76 lab=vss}
T {W 1 L 4 x4: second stage, 2 uA, four mirror units so o1 sits at the mirror's Vgs} 860 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MP6 L=8 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l78 lab=out}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l79 lab=ibias}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l80 lab=vdd}
T {W 4 L 8 x4: second-stage load, 2 uA} 1260 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=SI1N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=inp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l82 lab=gb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l83 lab=ch1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=SI1P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l85 lab=gb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l86 lab=inp}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l87 lab=ch1_b}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l88 lab=vdd}
T {LVT W 1 L 0.35: both halves stay on at 0.81 V common mode at ss and -40 C, small to limit injection} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=SI2N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l89 lab=inn}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l90 lab=ga}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l91 lab=ch1}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=SI2P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l93 lab=ga}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l94 lab=inn}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l95 lab=ch1_b}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l96 lab=vdd}
T {LVT W 1 L 0.35: both halves stay on at 0.81 V common mode at ss and -40 C, small to limit injection} 460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=SI3N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l97 lab=inp}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l98 lab=ga}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l99 lab=ch2}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=SI3P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l101 lab=ga}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l102 lab=inp}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l103 lab=ch2_b}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l104 lab=vdd}
T {LVT W 1 L 0.35: both halves stay on at 0.81 V common mode at ss and -40 C, small to limit injection} 860 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=SI4N L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l105 lab=inn}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l106 lab=gb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l107 lab=ch2}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=SI4P L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l109 lab=gb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l110 lab=inn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l111 lab=ch2_b}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l112 lab=vdd}
T {LVT W 1 L 0.35: both halves stay on at 0.81 V common mode at ss and -40 C, small to limit injection} 1260 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=SO1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l113 lab=xa}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l114 lab=ya}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l115 lab=ch2_b}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=SO1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l117 lab=ya}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l118 lab=xa}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l119 lab=ch2}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l120 lab=vdd}
T {minimum size, the PMOS conducts at the fold nodes; gated by the other phase's complement, so both pairs conduct through the dead time} 60 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=SO2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l121 lab=xb}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l122 lab=yb}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l123 lab=ch2_b}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=SO2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l125 lab=yb}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l126 lab=xb}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l127 lab=ch2}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l128 lab=vdd}
T {minimum size, the PMOS conducts at the fold nodes; gated by the other phase's complement, so both pairs conduct through the dead time} 460 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=SO3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l129 lab=xa}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l130 lab=yb}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l131 lab=ch1_b}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=SO3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l133 lab=yb}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l134 lab=xa}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l135 lab=ch1}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l136 lab=vdd}
T {minimum size, the PMOS conducts at the fold nodes; gated by the other phase's complement, so both pairs conduct through the dead time} 860 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=SO4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l137 lab=xb}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l138 lab=ya}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l139 lab=ch1_b}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=SO4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l141 lab=ya}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l142 lab=xb}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l143 lab=ch1}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l144 lab=vdd}
T {minimum size, the PMOS conducts at the fold nodes; gated by the other phase's complement, so both pairs conduct through the dead time} 1260 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=SM1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l145 lab=ma}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l146 lab=sa}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l147 lab=ch2_b}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l148 lab=vss}
T {minimum NMOS alone at the 0.3 V mirror drains; gated by the other phase's complement, so the mirror never floats} 60 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=SM2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l149 lab=mb}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l150 lab=sb}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l151 lab=ch2_b}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l152 lab=vss}
T {minimum NMOS alone at the 0.3 V mirror drains; gated by the other phase's complement, so the mirror never floats} 460 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=SM3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l153 lab=ma}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l154 lab=sb}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l155 lab=ch1_b}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l156 lab=vss}
T {minimum NMOS alone at the 0.3 V mirror drains; gated by the other phase's complement, so the mirror never floats} 860 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=SM4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l157 lab=mb}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l158 lab=sa}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l159 lab=ch1_b}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l160 lab=vss}
T {minimum NMOS alone at the 0.3 V mirror drains; gated by the other phase's complement, so the mirror never floats} 1260 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=RZ L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l161 lab=o1}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l162 lab=z}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l163 lab=vss}
T {W 0.35 L 40, about 40 kohm: above 1/gm of the second stage, so the zero sits in the left half plane} 60 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2000 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l164 lab=out}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l165 lab=z}
T {3 units of 30 x 30 um, 5.5 pF: unity gain near 0.5 MHz, because C_int's bottom plate puts about 3 pF on the output} 460 2040 0 0 0.15 0.15 {}
