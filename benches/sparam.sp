fraku S-parameters and noise parameters, 10.7 to 12.75 GHz
.include circuits/fraku.spice
.include benches/active.spice
.param qcoil=10


* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* 25 MHz steps put 11.7 GHz on point 40
sp lin 83 10.7g 12.75g 1
* wrs2p reads the reference impedance from a vector of the current plot
let Rbase = 50
wrs2p sparam.s2p

* NOISE PARAMETERS
* ngspice gives NFmin (dB) and Rn (ohm) against the circuit temperature, not T0,
* so the temperature is written beside them for the conversion.
let noise_nfmin_db = real(NFmin)
let noise_sopt_re = real(SOpt)
let noise_sopt_im = imag(SOpt)
let noise_rn_ohm = real(Rn)
let noise_temp_c = 0*noise_rn_ohm + $temp
wrdata noise_parameters.dat noise_nfmin_db noise_sopt_re noise_sopt_im noise_rn_ohm noise_temp_c

let zopt = 50*(1+SOpt)/(1-SOpt)
let zopt_re = real(zopt[40])
let zopt_im = imag(zopt[40])
* NFmin against T0 = 290 K, as the noise bench's NF is
let fmin = 1 + (10^(real(NFmin[40])/10) - 1)*($temp + 273.15)/290
let nfmin = 10*log10(fmin)
echo "zopt_re_ohm = $&zopt_re"
echo "zopt_im_ohm = $&zopt_im"
echo "nfmin_db = $&nfmin"
.endc
.end
