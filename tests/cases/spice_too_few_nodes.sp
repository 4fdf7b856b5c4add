* divider subcircuit called with one node short
.subckt divider in out ground
rtop in out 1k
rbottom out ground 1k
.ends
vsupply in 0 1
xdivider in out divider
.control
op
print v(out)
.endc
.end
