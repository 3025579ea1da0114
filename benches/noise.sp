fraku noise figure, 10.7 to 12.75 GHz
.include circuits/fraku.spice
.include benches/active.spice
.param qcoil=10

* SOURCE AND LOAD, noiseless so that NF is read against T0
vsrc emf 0 dc 0 ac 1
rsrc emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
noise v(rfout) vsrc lin 83 10.7g 12.75g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
