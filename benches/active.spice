* fraku biased and active, as the host feeds it
vsup sup 0 {vdd}
lsup sup vcc 0.5n ; host supply wiring, the largest the load's decoupling allows
iref vcc iref 1.1m
rirefp vcc iref 100k
vpd pd 0 0
xdut rfin rfout vcc iref pd 0 fraku
