3 dB pi pad in the transient bench
vsrc emf 0 dc 0 sin(0.2 0.1 11.7e9)
rsrc emf rfin 50
rpad1 rfin 0 292.4022
rpad2 rfin rfout 17.61479
rpad3 rfout 0 292.4022
rload rfout 0 50
.tran 1p 25n
.control
set num_threads=1
run
wrdata tran.dat v(rfout) v(emf)
.endc
.end
