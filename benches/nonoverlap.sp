* non-overlap clock generator at 2 MHz

* Supply and a 2 MHz clock with real edges through 3 kohm
vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 20n 1n 1n 249n 500n)
rclock clock in 3k
xclock vdd 0 in p1 p1_b p2 p2_b nonoverlap

* Transmission-gate gates and wiring as load
cp1 p1 0 50f
cp1b p1_b 0 50f
cp2 p2 0 50f
cp2b p2_b 0 50f

.save v(vdd) v(in) v(p1) v(p1_b) v(p2) v(p2_b) i(vsupply)

.control
tran 0.02n 1.1u

* A gate conducts once its NMOS gate rises or its PMOS gate falls by a quarter of the supply,
* which is near the device threshold, so the windows are counted from there
let supply = mean(v(vdd))
let quarter = supply / 4
let open1 = (v(p1) + supply - v(p1_b) + abs(v(p1) - supply + v(p1_b))) / 2
let open2 = (v(p2) + supply - v(p2_b) + abs(v(p2) - supply + v(p2_b))) / 2

* Time the windows in the second clock period
meas tran open1_on when open1=$&quarter rise=1 td=500n
meas tran open1_off when open1=$&quarter fall=1 td=500n
meas tran open2_off when open2=$&quarter fall=1 td=500n
meas tran open2_on when open2=$&quarter rise=1 td=500n
let dead_rise = open1_on - open2_off
let dead_fall = open2_on - open1_off
let dead_rise_ns = dead_rise * 1e9
let dead_fall_ns = dead_fall * 1e9
let dead_time_ns = (dead_rise_ns + dead_fall_ns - abs(dead_rise_ns - dead_fall_ns)) / 2
print dead_rise_ns dead_fall_ns dead_time_ns

* Take 10 to 90 percent edge times of every output
let low = supply * 0.1
let high = supply * 0.9
meas tran p1_rise trig v(p1) val=$&low rise=1 td=500n targ v(p1) val=$&high rise=1 td=500n
meas tran p1_fall trig v(p1) val=$&high fall=1 td=500n targ v(p1) val=$&low fall=1 td=500n
meas tran p1b_rise trig v(p1_b) val=$&low rise=1 td=500n targ v(p1_b) val=$&high rise=1 td=500n
meas tran p1b_fall trig v(p1_b) val=$&high fall=1 td=500n targ v(p1_b) val=$&low fall=1 td=500n
meas tran p2_rise trig v(p2) val=$&low rise=1 td=500n targ v(p2) val=$&high rise=1 td=500n
meas tran p2_fall trig v(p2) val=$&high fall=1 td=500n targ v(p2) val=$&low fall=1 td=500n
meas tran p2b_rise trig v(p2_b) val=$&low rise=1 td=500n targ v(p2_b) val=$&high rise=1 td=500n
meas tran p2b_fall trig v(p2_b) val=$&high fall=1 td=500n targ v(p2_b) val=$&low fall=1 td=500n
let edge_p1 = (p1_rise + p1_fall + abs(p1_rise - p1_fall)) / 2
let edge_p1b = (p1b_rise + p1b_fall + abs(p1b_rise - p1b_fall)) / 2
let edge_p2 = (p2_rise + p2_fall + abs(p2_rise - p2_fall)) / 2
let edge_p2b = (p2b_rise + p2b_fall + abs(p2b_rise - p2b_fall)) / 2
let edge_one = (edge_p1 + edge_p1b + abs(edge_p1 - edge_p1b)) / 2
let edge_two = (edge_p2 + edge_p2b + abs(edge_p2 - edge_p2b)) / 2
let edge_max_ns = 1e9 * (edge_one + edge_two + abs(edge_one - edge_two)) / 2
print edge_max_ns

* Average the supply current over one whole period
meas tran supply_current avg i(vsupply) from=520n to=1020n
let idd_ua = -supply_current * 1e6
print idd_ua

* Delay from the input edge to the first gate opening
let half = supply / 2
meas tran clock_rise when v(in)=$&half rise=1 td=500n
let delay_ns = (open1_on - clock_rise) * 1e9
print delay_ns
.endc
.end
