integrator time constant R_in C_int
.include $ROOT/spice/integrator.spice

* R_in with 50 mV across it at the virtual ground's level
vtop top 0 dc {vdd/2+0.05}
xrin top bottom 0 integrator_rin
vbottom bottom 0 dc {vdd/2}

* C_int at the same bias, driven from its vctl side
vcap cap 0 dc {vdd/2} ac 1
xcint cap capb integrator_cint
vcapb capb 0 dc {vdd/2}

.control
op
let rin_mohm = 0.05/abs(i(vbottom))/1e6
echo "rin_mohm = $&rin_mohm"
ac lin 1 1k 1k
let cint_pf = abs(imag(i(vcapb)))/(2*pi*1e3)*1e12
let tau_us = op1.rin_mohm*cint_pf
echo "cint_pf = $&cint_pf"
echo "tau_us = $&tau_us"
.endc
.end
