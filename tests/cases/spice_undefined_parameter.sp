* divider with a resistor value from a parameter that was never set
vsupply in 0 1
rtop in out {rtop}
rbottom out 0 1k
.control
op
print v(out)
.endc
.end
