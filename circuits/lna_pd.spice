* power-down switch on the mirror node
.subckt lna_pd pd iref gnd

* 20 um thick-oxide switch, about 125 ohm at 1.65 V drive
* Holds the mirror node at 0.14 V against the full Iref at slow_cold. Junction areas
* are given because some modes of the model default them to zero.
xmpd iref pd gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends lna_pd
