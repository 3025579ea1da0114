matched 3 dB pi pad in the S-parameter bench, with noise, at 290 K
.temp 16.85
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
rpad1 p1 0 292.4022
rpad2 p1 p2 17.61479
rpad3 p2 0 292.4022
.control
set num_threads=1
sp lin 83 10.7g 12.75g 1
let zopt = 50*(1+SOpt)/(1-SOpt)
let nf_50 = real(NF[40])
let nfmin = real(NFmin[40])
let zopt_re = real(zopt[40])
echo "nf_db = $&nf_50"
echo "nfmin_db = $&nfmin"
echo "zopt_re_ohm = $&zopt_re"
.endc
.end
