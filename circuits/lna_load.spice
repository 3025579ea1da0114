* output network: capacitive tap of the collector tank into a shunt resonator at rfout
.subckt lna_load col rfout vcc gnd

* TAP
* C1 couples the collector tank (Lc, outside) to the output resonator of C2 with Lo (outside).
* Tuned on the extracted core and load at every corner for the most S21 at the worst corner
* with S22 at most -10 dB across the band. C1's bottom plate is on rfout, away from col.
xc1 col rfout cap_cmim w=8.35u l=8.35u
xc2 rfout gnd cap_cmim w=17.65u l=17.65u

* LOCAL SUPPLY DECOUPLING
* 9.7 pF as two 80 x 40 um halves, because one MIM may not exceed 5625 um2. The tank current
* returns through them, not through the host's supply wiring, so the tank stays tuned with up to
* 0.5 nH in the vcc feed. The rsil damps the resonance of that inductance with the capacitor
* near 2 GHz. More than about 1 ohm costs tank Q.
xcdeca vcc dec cap_cmim w=80u l=40u
xcdecb vcc dec cap_cmim w=80u l=40u
xrdec dec gnd gnd rsil w=20u l=0.5u b=0
.ends lna_load
