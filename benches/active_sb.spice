* fraku in the self-biased mode: vcc, gnd and pd alone, with the on-chip reference on iref
vsup sup 0 {vdd}
lsup sup vcc 0.5n ; host supply wiring, as in the host-reference mode
vpd pd 0 0
xdut rfin rfout vcc pd 0 fraku_sb
