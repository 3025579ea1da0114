series 50 ohm resistor in the S-parameter bench
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
rseries p1 p2 50
.sp lin 40 10.7e9 12.75e9
.control
set num_threads=1
run
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
