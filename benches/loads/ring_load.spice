* ring oscillator as the load on vctl

.subckt ring_load vdd vss vctl ib_ring
* bank 16, the middle of the range
xring vdd vss vctl vss vss vss vss vdd ib_ring clk_out ring
* logic clock input and its wire
cout clk_out vss 50f
.ends ring_load
