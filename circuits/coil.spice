* lumped coil, series loss set by its Q at the band centre
.subckt coil a b l=1n q=qcoil
l1 a m {l}
r1 m b {6.2832*11.7e9*l/q}
.ends coil
