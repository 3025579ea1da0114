lna_core noise figure at 11.7 GHz with the coils and the tank of the whole LNA
.include circuits/coil.spice
.include circuits/lna_load.spice
.param qcoil=10

* SUPPLY AND BIAS
vsup vcc 0 {vdd}
iref vcc iref 1.1m
rirefp vcc iref 100k
xrcb vcc vcb 0 rppd w=2u l=37u b=0 ; Rcb of lna_pd, 5 kohm

* CORE, COILS AND TANK
xlb rfin in coil l=0.8n q={qcoil}
xle e1 0 coil l=0.15n q={qcoil}
xlc col vcc coil l=1.03n q={qcoil}
xlo rfout 0 coil l=0.34n q={qcoil}
xdut in e1 col iref vcb 0 lna_core
xload col rfout vcc 0 lna_load

* SOURCE AND LOAD, noiseless so that NF is read against T0
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
noise v(rfout) vsrc lin 3 11.6g 11.8g
setplot noise1
* F against 290 K at a 50 ohm source, whatever the corner's temperature
let nf_db = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
.endc
.end
