* drawn core, input stage and its bias
.subckt lna_core in e1 col iref vcc gnd
xamp in b1 e1 col vcb gnd lna_amp
xbias b1 iref vcb vcc gnd lna_bias
.ends lna_core
