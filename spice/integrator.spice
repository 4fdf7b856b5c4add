* chopped integrator

* Input resistor
* Ten 150 um segments of res_high_po, W 0.35, about 1.5 Mohm in all. R_in is held
* well under 2 Mohm because the chopper's injected charge flows out through it as offset.
.subckt integrator_rin a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR3 n2 n3 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR4 n3 n4 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR5 n4 n5 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR6 n5 n6 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR7 n6 n7 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR8 n7 n8 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR9 n8 n9 vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
XR10 n9 b vss sky130_fd_pr__res_high_po_0p35 L=149 mult=1 m=1
.ends integrator_rin

* Integrating capacitor
* 110 MIM units of 30 x 30 um, about 200 pF, so R_in C_int is near 300 us.
.subckt integrator_cint top bottom
XC top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110
.ends integrator_cint

.subckt integrator vdd vss ibias vf vref ch1 ch1_b ch2 ch2_b vctl
Xrin vf ninv vss integrator_rin
Xcint vctl ninv integrator_cint
* OTA input at the virtual ground, output straight onto vctl
Xota vdd vss ibias vref ninv ch1 ch1_b ch2 ch2_b vctl ota
.ends integrator
