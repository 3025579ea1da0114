# Gain against temperature at tt

Written by scripts/gain_temperature.py (make gain-temperature); do not edit.

From make gain-temperature (scripts/gain_temperature.toml): the sparam bench on fraku at tt and 1.8 V, coil Q 10, where lna_core, lna_load and lna_pd are extracted layouts. Each row is one temperature, and the ripple is the peak-to-peak S21 over the band.

| Temperature (C) | S21 at 11.7 GHz (dB) | S21 min (dB) | S21 max (dB) | Ripple (dB) |
|---|---|---|---|---|
| -40 | 19.87 | 19.08 | 19.87 | 0.79 |
| 0 | 19.33 | 18.57 | 19.33 | 0.76 |
| 27 | 18.97 | 18.24 | 18.97 | 0.74 |
| 55 | 18.60 | 17.87 | 18.61 | 0.74 |
| 85 | 18.22 | 17.46 | 18.23 | 0.78 |

## Failures

None.

signoff sim's output is in build/gain_temperature/logs, each run's deck and logs in build/gain_temperature/sim.
