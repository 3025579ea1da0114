* cascode input stage
.subckt lna_amp in b1 e1 col vcb gnd

* DC block, 1.84 pF, 7.4 ohm at 11.7 GHz, absorbed by Lb
xcin in b1 cap_cmim w=35u l=35u

* Q1, 8 x Nx=5: 40 emitters put Re(Zopt) at 51 ohm at 5.5 mA and 11.7 GHz
xq1a c1 b1 e1 gnd npn13G2 Nx=5
xq1b c1 b1 e1 gnd npn13G2 Nx=5
xq1c c1 b1 e1 gnd npn13G2 Nx=5
xq1d c1 b1 e1 gnd npn13G2 Nx=5
xq1e c1 b1 e1 gnd npn13G2 Nx=5
xq1f c1 b1 e1 gnd npn13G2 Nx=5
xq1g c1 b1 e1 gnd npn13G2 Nx=5
xq1h c1 b1 e1 gnd npn13G2 Nx=5

* Q2 cascode, same current density as Q1
xq2a col vcb c1 gnd npn13G2 Nx=5
xq2b col vcb c1 gnd npn13G2 Nx=5
xq2c col vcb c1 gnd npn13G2 Nx=5
xq2d col vcb c1 gnd npn13G2 Nx=5
xq2e col vcb c1 gnd npn13G2 Nx=5
xq2f col vcb c1 gnd npn13G2 Nx=5
xq2g col vcb c1 gnd npn13G2 Nx=5
xq2h col vcb c1 gnd npn13G2 Nx=5

* cascode base bypass, 2 pF (6.8 ohm at 11.7 GHz)
* No series damping resistor: 65 ohm there raised NFmin from 0.7 to 1.3 dB and loaded the tank.
xccb vcb gnd cap_cmim w=36u l=36u

* wire loads of the array
xwb1 b1 gnd cparasitic c=15f
xwc1 c1 gnd cparasitic c=8f
.ends lna_amp
