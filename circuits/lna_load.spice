* tuned collector load with capacitive tap to 50 ohm
.subckt lna_load col rfout vcc gnd

* tank coil, 0.7 nH: with the extracted core's col and the tap it centres the tank near 12 GHz at tt
xlc col vcc coil l=0.7n q={qcoil}

* TAP
* 0.15 pF series and 0.04 pF shunt, picked on a grid of extracted-core runs at tt, slow_hot and
* fast_cold for the most S21 at slow_hot's band edge, with S22 taken where S21 stays above 14 dB.
xc1 col rfout cap_cmim w=10u l=10u
xc2 rfout tap cap_cmim w=5u l=5u

* output damping, 100 ohm in the shunt arm of the tap
* The extracted core couples col to c1 by 11 fF across Q2, and above 30 GHz the output is then
* nearly lossless: K fell to 0.75 at fast_hot with Q-30 coils. The resistor loads the output
* there, where C2's reactance is low, and costs 0.3 dB of S21 at slow_hot's band edge.
xrtap tap gnd gnd rppd w=2u l=0.5u b=0

* local supply decoupling, 9.7 pF
* The tank current returns through this capacitor, not through the host's supply wiring, so the
* tank stays tuned with up to 0.5 nH in the vcc feed. The rsil damps the resonance of that
* inductance with the capacitor near 2 GHz; more than about 1 ohm costs tank Q.
xcdec vcc dec cap_cmim w=80u l=80u
xrdec dec gnd gnd rsil w=20u l=0.5u b=0
.ends lna_load
