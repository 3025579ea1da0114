fraku stability, 0.1 to 40 GHz
.include circuits/fraku.spice
.include benches/active.spice


* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 400 0.1g 40g
* wrs2p reads the reference impedance from a vector of the current plot
let Rbase = 50
wrs2p stability.s2p
.endc
.end
