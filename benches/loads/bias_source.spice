* bias block as the bias source

.subckt bias_source vdd vss ib_ring ib_ota
ibias vdd ibias 1u
xbias vdd vss ibias ib_ring ib_ota bias
.ends bias_source
