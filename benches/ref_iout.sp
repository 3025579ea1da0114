lna_ref output current into the mirror node, supply sensitivity, power-down and wake-up
.include circuits/lna_ref.spice

* TIMING
* The run starts in power-down and releases pd at 10 ns, so every sample wakes through its own
* start-up. iout is read at the corner's supply, then after slow ramps to 1.65 V and to 1.95 V.
.param trel=10n
vsup vcc 0 pwl(0 {vdd} 100n {vdd} 120n 1.65 160n 1.65 200n 1.95 240n 1.95)
vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)

* MIRROR NODE
* fraku's iref sits at 0.79 to 0.95 V over the corners, 0.87 V at tt
vsink sink 0 0.87
vout iout sink 0
xdut vcc 0 pd iout lna_ref

* Gear integration with a tighter reltol: the default stalled in QG's self-heating at the end
* of the start-up kick at fast_hot, where e overshoots and QG saturates
.option method=gear reltol=1e-4
.tran 100p 240n

.control
run
* meas prints its own lines with the window appended, so the figures are echoed under new names
meas tran pd_a avg i(vsup) from=2n to=9n
meas tran iout_a avg i(vout) from=90n to=100n
meas tran low_a avg i(vout) from=150n to=160n
meas tran high_a avg i(vout) from=230n to=240n
meas tran peak_a max i(vout) from=10n to=100n
let half_a = iout_a/2
meas tran half_s when i(vout)=half_a rise=1
let iout_ma = iout_a*1e3
let peak_ma = peak_a*1e3
let pd_ua = -pd_a*1e6
let half_ns = (half_s - 10n)*1e9
let supply_pct = 100*(max(iout_a, max(low_a, high_a)) - min(iout_a, min(low_a, high_a)))/iout_a
echo "iout_ma = $&iout_ma"
echo "peak_ma = $&peak_ma"
echo "pd_ua = $&pd_ua"
echo "half_ns = $&half_ns"
echo "supply_pct = $&supply_pct"
.endc
.end
