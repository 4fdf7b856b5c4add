v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved five-stage ring oscillator} -160 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=vctl}
C {devices/ipin.sym} -300 -90 0 0 {name=p4 lab=bank0}
C {devices/ipin.sym} -300 -60 0 0 {name=p5 lab=bank1}
C {devices/ipin.sym} -300 -30 0 0 {name=p6 lab=bank2}
C {devices/ipin.sym} -300 0 0 0 {name=p7 lab=bank3}
C {devices/ipin.sym} -300 30 0 0 {name=p8 lab=bank4}
C {devices/iopin.sym} -300 60 0 0 {name=p9 lab=ibias}
C {devices/opin.sym} -300 90 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {ibias diode, 5 x 1/2: 1 uA from the outside sink} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=nfix}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {2 of 5 units of ibias: 0.4 uA into the nfix diode} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=nfix}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=nfix}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {nfix diode, 2 units of 0.2 uA, L 2 for matching} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=2 W=1 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=nfix}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {fixed share, 3 units: 0.6 uA, under half the 1.6 uA at the centre} 1310 40 0 0 0.2 0.2 {}
T {vctl pair against mid-supply} 1680 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=lp1 lab=vbp}
C {devices/lab_pin.sym} 1660 0 0 0 {name=lp2 lab=vctl}
C {devices/lab_pin.sym} 1700 30 0 1 {name=lp3 lab=pair_a}
C {devices/lab_pin.sym} 1700 0 0 1 {name=lp4 lab=vss}
T {vctl half of the pair, LVT W 4 L 1 for headroom at ss, about 7 fF at vctl} 1730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M40 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=lp5 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=lp6 lab=vmid}
C {devices/lab_pin.sym} 2120 30 0 1 {name=lp7 lab=pair_b}
C {devices/lab_pin.sym} 2120 0 0 1 {name=lp8 lab=vss}
T {mid-supply half, matched to M5} 2150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 -400 0 0 {name=R1 W=0.35 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -430 0 1 {name=lp9 lab=pair_a}
C {devices/lab_pin.sym} 1680 -370 0 1 {name=lp10 lab=pair_b}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=lp11 lab=vss}
T {about 110 kohm between the sources sets K_vco near 80 MHz/V at every corner} 1730 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=M41 L=2 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=lp12 lab=pair_a}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=lp13 lab=nfix}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=lp14 lab=vss}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=lp15 lab=vss}
T {tail, 5 units of the nfix diode: 1 uA} 2150 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -400 0 0 {name=M42 L=2 W=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -430 0 1 {name=lp16 lab=pair_b}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=lp17 lab=nfix}
C {devices/lab_pin.sym} 2540 -370 0 1 {name=lp18 lab=vss}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=lp19 lab=vss}
T {tail, 5 units of the nfix diode: 1 uA} 2570 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 0 0 0 {name=R2 W=0.35 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=lp20 lab=vdd}
C {devices/lab_pin.sym} 2520 30 0 1 {name=lp21 lab=vmid}
C {devices/lab_pin.sym} 2500 0 0 0 {name=lp22 lab=vss}
T {about 1.4 Mohm: 0.65 uA at 1.8 V} 2570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 200 0 0 {name=R3 W=0.35 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 170 0 1 {name=lp23 lab=vmid}
C {devices/lab_pin.sym} 2520 230 0 1 {name=lp24 lab=vss}
C {devices/lab_pin.sym} 2500 200 0 0 {name=lp25 lab=vss}
T {mid-supply tap, ratiometric like vref} 2570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l24 lab=vbp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l27 lab=vdd}
T {summing diode, LVT W 2: low Vsg leaves the pair headroom at ss} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 200 0 0 {name=M7 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 400 200 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 440 170 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 440 200 0 1 {name=l31 lab=vdd}
T {copies the sum into the NMOS diode} 470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M8 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 860 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l35 lab=vss}
T {NMOS starving diode} 890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=M10 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l36 lab=pt1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l39 lab=vdd}
T {starver, 2 x the diode} 1310 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l40 lab=n1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l41 lab=n5}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l42 lab=pt1}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l43 lab=vdd}
T {minimum size: the starvers set the delay} 1730 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l44 lab=n1}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l45 lab=n5}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l46 lab=nb1}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l47 lab=vss}
T {minimum size: the starvers set the delay} 2150 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l48 lab=nb1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
T {starver, 2 x the diode} 50 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 400 0 0 {name=Cwire_n1 value=0.5f m=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l52 lab=n1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l53 lab=vss}
T {estimated stage wire} 470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=M14 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 1 {name=l54 lab=pt2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 860 370 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 860 400 0 1 {name=l57 lab=vdd}
T {starver, 2 x the diode} 890 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l58 lab=n2}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l59 lab=n1}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l60 lab=pt2}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l61 lab=vdd}
T {minimum size: the starvers set the delay} 1310 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l62 lab=n2}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l63 lab=n1}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l64 lab=nb2}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l65 lab=vss}
T {minimum size: the starvers set the delay} 1730 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M17 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l66 lab=nb2}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l69 lab=vss}
T {starver, 2 x the diode} 2150 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cwire_n2 value=0.5f m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l70 lab=n2}
C {devices/lab_pin.sym} 0 630 0 1 {name=l71 lab=vss}
T {estimated stage wire} 50 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=M18 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l72 lab=pt3}
C {devices/lab_pin.sym} 400 600 0 0 {name=l73 lab=vbp}
C {devices/lab_pin.sym} 440 570 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 440 600 0 1 {name=l75 lab=vdd}
T {starver, 2 x the diode} 470 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l76 lab=n3}
C {devices/lab_pin.sym} 820 600 0 0 {name=l77 lab=n2}
C {devices/lab_pin.sym} 860 570 0 1 {name=l78 lab=pt3}
C {devices/lab_pin.sym} 860 600 0 1 {name=l79 lab=vdd}
T {minimum size: the starvers set the delay} 890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l80 lab=n3}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l81 lab=n2}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l82 lab=nb3}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l83 lab=vss}
T {minimum size: the starvers set the delay} 1310 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M21 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l84 lab=nb3}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l85 lab=vbn}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l87 lab=vss}
T {starver, 2 x the diode} 1730 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 600 0 0 {name=Cwire_n3 value=0.5f m=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l88 lab=n3}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l89 lab=vss}
T {estimated stage wire} 2150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M22 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l90 lab=pt4}
C {devices/lab_pin.sym} -20 800 0 0 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 20 770 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l93 lab=vdd}
T {starver, 2 x the diode} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 1 {name=l94 lab=n4}
C {devices/lab_pin.sym} 400 800 0 0 {name=l95 lab=n3}
C {devices/lab_pin.sym} 440 770 0 1 {name=l96 lab=pt4}
C {devices/lab_pin.sym} 440 800 0 1 {name=l97 lab=vdd}
T {minimum size: the starvers set the delay} 470 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 1 {name=l98 lab=n4}
C {devices/lab_pin.sym} 820 800 0 0 {name=l99 lab=n3}
C {devices/lab_pin.sym} 860 830 0 1 {name=l100 lab=nb4}
C {devices/lab_pin.sym} 860 800 0 1 {name=l101 lab=vss}
T {minimum size: the starvers set the delay} 890 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=M25 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l102 lab=nb4}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l103 lab=vbn}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l105 lab=vss}
T {starver, 2 x the diode} 1310 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 800 0 0 {name=Cwire_n4 value=0.5f m=1}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l106 lab=n4}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l107 lab=vss}
T {estimated stage wire} 1730 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=M26 L=1 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l108 lab=pt5}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l109 lab=vbp}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l111 lab=vdd}
T {starver, 2 x the diode} 2150 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l112 lab=n5}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l113 lab=n4}
C {devices/lab_pin.sym} 20 970 0 1 {name=l114 lab=pt5}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l115 lab=vdd}
T {minimum size: the starvers set the delay} 50 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 1 {name=l116 lab=n5}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l117 lab=n4}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l118 lab=nb5}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l119 lab=vss}
T {minimum size: the starvers set the delay} 470 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 0 {name=M29 L=1 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 1 {name=l120 lab=nb5}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l121 lab=vbn}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l123 lab=vss}
T {starver, 2 x the diode} 890 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1000 0 0 {name=Cwire_n5 value=0.5f m=1}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l124 lab=n5}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l125 lab=vss}
T {estimated stage wire} 1310 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1000 0 0 {name=C1 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 0 1 {name=l126 lab=n4}
C {devices/lab_pin.sym} 1680 1030 0 1 {name=l127 lab=bb1}
T {bank0, 1 unit of 1.0 x 1.0 um} 1730 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l128 lab=bb1}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l129 lab=bank0}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l131 lab=vss}
T {bank switch: Ron C far below the stage edge} 2150 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C2 model=cap_mim_m3_1 W=1.0 L=1.0 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l132 lab=n5}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l133 lab=bb2}
T {bank1, 2 units of 1.0 x 1.0 um} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l134 lab=bb2}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l135 lab=bank1}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l137 lab=vss}
T {bank switch: Ron C far below the stage edge} 470 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1200 0 0 {name=C3 model=cap_mim_m3_1 W=1.0 L=1.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l138 lab=n4}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l139 lab=bb3}
T {bank2, 4 units of 1.0 x 1.0 um} 890 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l140 lab=bb3}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l141 lab=bank2}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l143 lab=vss}
T {bank switch: Ron C far below the stage edge} 1310 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1200 0 0 {name=C4 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1170 0 1 {name=l144 lab=n2}
C {devices/lab_pin.sym} 1680 1230 0 1 {name=l145 lab=bb4}
T {bank3, 8 units of 1.0 x 1.0 um} 1730 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M33 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l146 lab=bb4}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l147 lab=bank3}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l149 lab=vss}
T {bank switch: Ron C far below the stage edge} 2150 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C5 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l150 lab=n1}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l151 lab=bb5}
T {bank4, 8 units of 1.0 x 1.0 um} 50 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=M34 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l152 lab=bb5}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l153 lab=bank4}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l155 lab=vss}
T {bank switch: Ron C far below the stage edge} 470 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1400 0 0 {name=C6 model=cap_mim_m3_1 W=1.0 L=1.0 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l156 lab=n3}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l157 lab=bb6}
T {bank4, 8 units of 1.0 x 1.0 um} 890 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=M35 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l158 lab=bb6}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l159 lab=bank4}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l161 lab=vss}
T {bank switch: Ron C far below the stage edge} 1310 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1400 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=l162 lab=r1}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l163 lab=n5}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1700 1400 0 1 {name=l165 lab=vdd}
T {restorer input, long to limit crowbar current} 1730 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l166 lab=r1}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l167 lab=n5}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l169 lab=vss}
T {restorer input} 2150 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l170 lab=out}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l171 lab=r1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l173 lab=vdd}
T {output driver, 60 fF load} 50 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1600 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l174 lab=out}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l175 lab=r1}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l177 lab=vss}
T {output driver} 470 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1600 0 0 {name=Cwire_out value=2f m=1}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l178 lab=out}
C {devices/lab_pin.sym} 840 1630 0 1 {name=l179 lab=vss}
T {estimated output wire} 890 1640 0 0 0.2 0.2 {}
T {bank bit inverters, static} 2600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MI0P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 1 {name=ls1 lab=bank_b0}
C {devices/lab_pin.sym} 2580 0 0 0 {name=ls2 lab=bank0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=ls3 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 1 {name=ls4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 1 {name=ls5 lab=bank_b0}
C {devices/lab_pin.sym} 2580 100 0 0 {name=ls6 lab=bank0}
C {devices/lab_pin.sym} 2620 130 0 1 {name=ls7 lab=vss}
C {devices/lab_pin.sym} 2620 100 0 1 {name=ls8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 250 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 280 0 1 {name=ls9 lab=bank_b1}
C {devices/lab_pin.sym} 2580 250 0 0 {name=ls10 lab=bank1}
C {devices/lab_pin.sym} 2620 220 0 1 {name=ls11 lab=vdd}
C {devices/lab_pin.sym} 2620 250 0 1 {name=ls12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 350 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 320 0 1 {name=ls13 lab=bank_b1}
C {devices/lab_pin.sym} 2580 350 0 0 {name=ls14 lab=bank1}
C {devices/lab_pin.sym} 2620 380 0 1 {name=ls15 lab=vss}
C {devices/lab_pin.sym} 2620 350 0 1 {name=ls16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MI2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 530 0 1 {name=ls17 lab=bank_b2}
C {devices/lab_pin.sym} 2580 500 0 0 {name=ls18 lab=bank2}
C {devices/lab_pin.sym} 2620 470 0 1 {name=ls19 lab=vdd}
C {devices/lab_pin.sym} 2620 500 0 1 {name=ls20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=ls21 lab=bank_b2}
C {devices/lab_pin.sym} 2580 600 0 0 {name=ls22 lab=bank2}
C {devices/lab_pin.sym} 2620 630 0 1 {name=ls23 lab=vss}
C {devices/lab_pin.sym} 2620 600 0 1 {name=ls24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 750 0 0 {name=MI3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 780 0 1 {name=ls25 lab=bank_b3}
C {devices/lab_pin.sym} 2580 750 0 0 {name=ls26 lab=bank3}
C {devices/lab_pin.sym} 2620 720 0 1 {name=ls27 lab=vdd}
C {devices/lab_pin.sym} 2620 750 0 1 {name=ls28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 850 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 820 0 1 {name=ls29 lab=bank_b3}
C {devices/lab_pin.sym} 2580 850 0 0 {name=ls30 lab=bank3}
C {devices/lab_pin.sym} 2620 880 0 1 {name=ls31 lab=vss}
C {devices/lab_pin.sym} 2620 850 0 1 {name=ls32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MI4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=ls33 lab=bank_b4}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=ls34 lab=bank4}
C {devices/lab_pin.sym} 2620 970 0 1 {name=ls35 lab=vdd}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=ls36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=ls37 lab=bank_b4}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=ls38 lab=bank4}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=ls39 lab=vss}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=ls40 lab=vss}
T {off bits short each capacitor to its own stage node, so that no plate floats and drifts} 3100 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=ls41 lab=n4}
C {devices/lab_pin.sym} 3080 0 0 0 {name=ls42 lab=bank_b0}
C {devices/lab_pin.sym} 3120 30 0 1 {name=ls43 lab=bb1}
C {devices/lab_pin.sym} 3120 0 0 1 {name=ls44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 0 1 {name=ls45 lab=n4}
C {devices/lab_pin.sym} 3380 0 0 0 {name=ls46 lab=bank0}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=ls47 lab=bb1}
C {devices/lab_pin.sym} 3420 0 0 1 {name=ls48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 250 0 0 {name=MS2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 220 0 1 {name=ls49 lab=n5}
C {devices/lab_pin.sym} 3080 250 0 0 {name=ls50 lab=bank_b1}
C {devices/lab_pin.sym} 3120 280 0 1 {name=ls51 lab=bb2}
C {devices/lab_pin.sym} 3120 250 0 1 {name=ls52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 250 0 0 {name=MS2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 280 0 1 {name=ls53 lab=n5}
C {devices/lab_pin.sym} 3380 250 0 0 {name=ls54 lab=bank1}
C {devices/lab_pin.sym} 3420 220 0 1 {name=ls55 lab=bb2}
C {devices/lab_pin.sym} 3420 250 0 1 {name=ls56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=MS3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 1 {name=ls57 lab=n4}
C {devices/lab_pin.sym} 3080 500 0 0 {name=ls58 lab=bank_b2}
C {devices/lab_pin.sym} 3120 530 0 1 {name=ls59 lab=bb3}
C {devices/lab_pin.sym} 3120 500 0 1 {name=ls60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 500 0 0 {name=MS3P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 530 0 1 {name=ls61 lab=n4}
C {devices/lab_pin.sym} 3380 500 0 0 {name=ls62 lab=bank2}
C {devices/lab_pin.sym} 3420 470 0 1 {name=ls63 lab=bb3}
C {devices/lab_pin.sym} 3420 500 0 1 {name=ls64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 750 0 0 {name=MS4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 720 0 1 {name=ls65 lab=n2}
C {devices/lab_pin.sym} 3080 750 0 0 {name=ls66 lab=bank_b3}
C {devices/lab_pin.sym} 3120 780 0 1 {name=ls67 lab=bb4}
C {devices/lab_pin.sym} 3120 750 0 1 {name=ls68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 750 0 0 {name=MS4P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 780 0 1 {name=ls69 lab=n2}
C {devices/lab_pin.sym} 3380 750 0 0 {name=ls70 lab=bank3}
C {devices/lab_pin.sym} 3420 720 0 1 {name=ls71 lab=bb4}
C {devices/lab_pin.sym} 3420 750 0 1 {name=ls72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1000 0 0 {name=MS5N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 970 0 1 {name=ls73 lab=n1}
C {devices/lab_pin.sym} 3080 1000 0 0 {name=ls74 lab=bank_b4}
C {devices/lab_pin.sym} 3120 1030 0 1 {name=ls75 lab=bb5}
C {devices/lab_pin.sym} 3120 1000 0 1 {name=ls76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1000 0 0 {name=MS5P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=ls77 lab=n1}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=ls78 lab=bank4}
C {devices/lab_pin.sym} 3420 970 0 1 {name=ls79 lab=bb5}
C {devices/lab_pin.sym} 3420 1000 0 1 {name=ls80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1250 0 0 {name=MS6N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1220 0 1 {name=ls81 lab=n3}
C {devices/lab_pin.sym} 3080 1250 0 0 {name=ls82 lab=bank_b4}
C {devices/lab_pin.sym} 3120 1280 0 1 {name=ls83 lab=bb6}
C {devices/lab_pin.sym} 3120 1250 0 1 {name=ls84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1250 0 0 {name=MS6P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1280 0 1 {name=ls85 lab=n3}
C {devices/lab_pin.sym} 3380 1250 0 0 {name=ls86 lab=bank4}
C {devices/lab_pin.sym} 3420 1220 0 1 {name=ls87 lab=bb6}
C {devices/lab_pin.sym} 3420 1250 0 1 {name=ls88 lab=vdd}
T {minimum size: only a short when the bit is off, and little junction load on the stage} 3500 1550 0 0 0.2 0.2 {}
