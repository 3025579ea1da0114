* Ku-band LNA, top level
.subckt fraku rfin rfout vcc iref pd gnd

* COILS
xlb rfin in coil l=0.8n q={qcoil} ; tunes out the core's input reactance, Zin near 48 - j66 ohm
xle e1 gnd coil l=0.15n q={qcoil} ; sets Re(Zin) near 50 ohm

* BLOCKS
xcore in e1 col iref vcb gnd lna_core
xload col rfout vcc gnd lna_load
xpd pd iref vcb vcc gnd lna_pd

* WIRE LOADS
xwin in gnd cparasitic c=10f
xwe1 e1 gnd cparasitic c=5f
xwcol col gnd cparasitic c=10f
xwout rfout gnd cparasitic c=10f
xwiref iref gnd cparasitic c=5f
xwvcb vcb gnd cparasitic c=5f
.ends fraku
