* fraku biased and active, as the host feeds it
vsup sup 0 {vdd}
lsup sup vcc 0.5n ; host supply wiring, the largest the load's decoupling allows
* The host's reference, 1.1 mA as specified. make bias-range sets iref_ma after this line.
.param iref_ma=1.1
iref vcc iref {iref_ma*1e-3}
rirefp vcc iref 100k
vpd pd 0 0
xdut rfin rfout vcc iref pd 0 fraku
