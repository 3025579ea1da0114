asymmetric tee pad in the stability bench
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
rarm1 p1 mid 20
rleg mid 0 100
rarm2 mid p2 60
.sp lin 400 0.1e9 40e9
.control
set num_threads=1
run
let Rbase = 50
wrs2p stability.s2p
.endc
.end
