* Ku-band LNA, top level
.include coil.spice

.subckt fraku_lna rfin rfout vcc iref pd pdi gnd

* PAD
xpad rfin vcc gnd lna_pad

* COILS
xlb rfin in coil l=0.9n q={qcoil} ; with the pad's 96 fF an L-section to the core's input
xle e1 gnd coil l=0.12n q={qcoil} ; sets Re(Zin) a little under 50 ohm, which the pad's L-section steps up
xlc col vcc coil l=1.03n q={qcoil} ; collector tank, with col and the tap near 11.7 GHz
xlo rfout gnd coil l=0.34n q={qcoil} ; output resonator with C2, also rfout's DC return

* BLOCKS
xcore in e1 col iref vcb gnd lna_core
xload col rfout vcc gnd lna_load
xpd pd iref vcb vcc gnd pdi lna_pd

* WIRE LOADS
xwin in gnd cparasitic c=10f
xwe1 e1 gnd cparasitic c=5f
xwcol col gnd cparasitic c=10f
xwout rfout gnd cparasitic c=10f
xwiref iref gnd cparasitic c=5f
xwvcb vcb gnd cparasitic c=5f
.ends fraku_lna

* HOST-REFERENCE MODE
.subckt fraku rfin rfout vcc iref pd gnd
xlna rfin rfout vcc iref pd pdi gnd fraku_lna
.ends fraku

* SELF-BIASED MODE
* The on-chip reference's iout on iref, so that the LNA runs from vcc, gnd and pd alone. lna_pd's
* pdi powers the reference down with the rest, also when the supply guard fires.
.subckt fraku_sb rfin rfout vcc pd gnd
xref vcc gnd pdi iref lna_ref
xlna rfin rfout vcc iref pd pdi gnd fraku_lna
.ends fraku_sb
