lone rppd resistor, thermal noise
.lib cornerRES.lib res_typ
.temp 27
vsrc a 0 dc 0 ac 1
xr1 a b gnd rppd w=2u l=10u b=0
itest 0 b dc 0
.noise v(b) vsrc lin 3 1e6 1e8
.control
set num_threads=1
set numdgt=10
run
setplot noise1
wrdata rppd_noise.dat onoise_spectrum
alter itest dc = 1e-4
op
let rop = v(b) / 1e-4
echo "rop = $&rop"
.endc
.end
