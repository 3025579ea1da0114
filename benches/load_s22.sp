lna_load output match at 11.7 GHz, alone with its coils and the core's output
.include circuits/coil.spice
.include circuits/lna_load.spice
.param qcoil=10

* SUPPLY
* Ideal, so the figure is the load's own. The 0.5 nH of host wiring in the fraku benches moves
* S22 at 11.7 GHz by about 0.9 dB at tt.
vsup vcc 0 {vdd}

* CORE OUTPUT
* Typed in, because this bench holds lna_load alone: the extracted lna_core's output at col at
* tt and 11.7 GHz (3.26 kohm parallel 67.9 fF), read with its input fed from 50 ohm through Lb.
* The wire loads between blocks are those of fraku.spice.
rcore col vcc 3.26k
ccore col vcc 67.9f
xwcol col 0 cparasitic c=10f
xwout rfout 0 cparasitic c=10f

* LOAD AND ITS COILS
xlc col vcc coil l=1.03n q={qcoil}
xlo rfout 0 coil l=0.34n q={qcoil}
xdut col rfout vcc 0 lna_load

* 50 OHM SOURCE AT RFOUT
* With 1 V of EMF behind 50 ohm, the reflection at rfout is 2 v(rfout) - 1.
vsrc emf 0 dc 0 ac 1
rsrc emf rfout 50

.control
ac lin 3 11.6g 11.8g
let gamma = 2*v(rfout) - 1
let s22_db = db(gamma[1])
echo "s22_11g7_db = $&s22_db"
.endc
.end
