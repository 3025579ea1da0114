* tuned collector load with capacitive tap to 50 ohm
.subckt lna_load col rfout vcc gnd

* tank coil, 0.75 nH: with the cascode output and the tap it centres the tank near 12 GHz at tt
xlc col vcc coil l=0.75n q={qcoil}

* tap, 0.19 pF series and 0.22 pF shunt, chosen on a grid for 17.5 dB mid-band at tt and the
* widest S21 margin at slow_hot band edge
xc1 col rfout cap_cmim w=11.2u l=11.2u
xc2 rfout gnd cap_cmim w=12u l=12u

* local supply decoupling, 9.7 pF
* The tank current returns through this capacitor, not through the host's supply wiring, so the
* tank stays tuned with up to 0.5 nH in the vcc feed. The rsil damps the resonance of that
* inductance with the capacitor near 2 GHz; more than about 1 ohm costs tank Q.
xcdec vcc dec cap_cmim w=80u l=80u
xrdec dec gnd gnd rsil w=20u l=0.5u b=0
.ends lna_load
