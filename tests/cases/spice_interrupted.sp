* divider with an instance parameter that resistors do not have
vsupply in 0 1
rtop in out 1k
rbottom out 0 1k width=2
.control
op
print v(out)
.endc
.end
