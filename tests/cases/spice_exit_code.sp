* deck that exits with an error code
r1 a 0 1k
v1 a 0 1
.control
op
quit 3
.endc
.end
