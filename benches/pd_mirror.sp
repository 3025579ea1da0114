lna_pd mirror switch in power-down, against the host's full reference current
.include circuits/lna_pd.spice

* TIMING
* The reference current comes in only after pd is asserted, because with the switch open nothing
* in this bench but the source's own 100 kohm would carry it.
.param tpd=1n tref=5n

* HOST
vsup vcc 0 {vdd}
iref vcc iref pwl(0 0 {tref} 0 {tref+100p} 1.1m)
rirefp vcc iref 100k
vpdsrc pdsrc 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd})
rpd pdsrc pd 1k

* CASCODE BASE LOAD
* Ccb and the four Q2 bases of lna_core, with Q2's emitters on the collectors of Q1, which is off
xccb vcb 0 cap_cmim w=51u l=51u
xq2a vcc vcb c1 0 npn13G2 Nx=5
xq2b vcc vcb c1 0 npn13G2 Nx=5
xq2c vcc vcb c1 0 npn13G2 Nx=5
xq2d vcc vcb c1 0 npn13G2 Nx=5
xq1a c1 0 0 0 npn13G2 Nx=5
xq1b c1 0 0 0 npn13G2 Nx=5
xq1c c1 0 0 0 npn13G2 Nx=5
xq1d c1 0 0 0 npn13G2 Nx=5
xq1e c1 0 0 0 npn13G2 Nx=5
xq1f c1 0 0 0 npn13G2 Nx=5
xq1g c1 0 0 0 npn13G2 Nx=5
xq1h c1 0 0 0 npn13G2 Nx=5

xdut pd iref vcb vcc 0 pdi lna_pd

.save v(iref) v(pd) v(vcb)
.tran 10p 20n

.control
run
linearize
* last quarter of a 10 ps grid, 10 ns after the reference current came in: points 1500 to 2000
let mirror_v = mean(v(iref)[1500,2000])
echo "mirror_v = $&mirror_v"
.endc
.end
