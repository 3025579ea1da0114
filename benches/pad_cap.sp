lna_pad loading on rfin at 11.7 GHz, rfin held at 0 V
.include circuits/lna_pad.spice

* SUPPLY
vsup vcc 0 {vdd}

* RFIN
* A 0 V source with the AC stimulus holds rfin where the diodes' capacitance is largest, and its
* current is the cell's admittance to vcc and gnd together.
vin rfin 0 dc 0 ac 1

xdut rfin vcc 0 lna_pad

.control
ac lin 3 11.6g 11.8g
let admittance = -i(vin)
let pad_cap_ff = 1e15 * imag(admittance[1]) / (2 * pi * frequency[1])
let pad_g_ms = 1e3 * real(admittance[1])
echo "pad_cap_ff = $&pad_cap_ff"
echo "pad_g_ms = $&pad_g_ms"
.endc
.end
