3 dB pi pad in the noise bench at 290 K
.temp 16.85
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
rpad1 in 0 292.4022
rpad2 in out 17.61479
rpad3 out 0 292.4022
rload out 0 50 noisy=0
.noise v(out) vsrc lin 40 10.7e9 12.75e9
.control
set num_threads=1
run
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
