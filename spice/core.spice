* core
.include ota.spice
.include bias.spice

.subckt core inp inn out iref vdd vss
xota inp inn out vbn vbnc vbp vbpc vdd vss ota
xbias iref vbn vbnc vbp vbpc vdd vss bias
.ends core
