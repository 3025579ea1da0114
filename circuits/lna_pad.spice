* rfin's bond pad and its 2 kV ESD diodes
* The ESD models come from the kit's ESD file, which the diode corner library in every deck's
* corner header includes.
.subckt lna_pad rfin vcc gnd

* BOND PAD
* The kit's bondpad, 50 um square on TopMetal2 alone: stacked down to Metal1 a pad carries about
* four times the capacitance to gnd. Its model is an empty placeholder, so the pad is metal only
* here and its capacitance comes from extraction.

* PRIMARY ESD DIODES
* A negative discharge at rfin leaves to gnd through diodevss_2kv (5.7 ohm at 1.33 A). A positive one
* enters vcc through diodevdd_2kv, and the host's supply clamp carries it to gnd. Together they load
* rfin with about 50 fF at 11.7 GHz and 0 V, the smallest pair that the kit rates for 2 kV.
xdvss vcc rfin gnd diodevss_2kv
xdvdd vcc rfin gnd diodevdd_2kv
.ends lna_pad
