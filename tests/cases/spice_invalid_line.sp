* divider with a resistor line short of its node and value
vsupply in 0 1
rtop in out 1k
rbottom out
.control
op
print v(out)
.endc
.end
