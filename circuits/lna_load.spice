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
* 0.5 nH in the vcc feed. More than about 1 ohm in series costs tank Q, so the rsil is far too
* small to damp that inductance with the capacitor near 2.3 GHz, and the leg below does it.
xcdeca vcc dec cap_cmim w=80u l=40u
xcdecb vcc dec cap_cmim w=80u l=40u
xrdec dec gnd gnd rsil w=20u l=0.5u b=0

* SUPPLY DAMPING
* With the input pad's diode from rfin to vcc, Q1 drives the vcc resonance through Lc and the pad
* feeds it back to rfin, which took K negative near 2 GHz. At 8 pF the leg holds K above 1 from 8
* to 35 ohm, and at 15 ohm down to 6 pF. rppd is used because rsil's 3100 ppm/K and sheet spread
* would move it by about 30% over the corners. In band it lies across the 1.4 ohm of Cdec and costs
* almost nothing.
xcdamp vcc damp cap_cmim w=161.2u l=33u ; 8.0 pF in one MIM of 5320 um2, under both Cdec halves
xrdamp damp gnd gnd rppd w=13.3u l=0.5u b=0 ; 15.0 ohm, 9.8 of body and 2 x 2.6 of contacts
.ends lna_load
