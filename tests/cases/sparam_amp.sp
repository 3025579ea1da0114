unilateral controlled-source amplifier in the S-parameter bench
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
rin p1 0 50
egain drive 0 p1 0 8
rout drive p2 50
.sp lin 40 10.7e9 12.75e9
.control
set num_threads=1
run
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
