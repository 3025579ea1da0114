# Gain against temperature at tt

Written by scripts/gain_temperature.py (make gain-temperature); do not edit.

From make gain-temperature (scripts/gain_temperature.toml): the sparam bench on fraku at tt and 1.8 V, coil Q 10, where lna_core, lna_load, lna_pd and lna_pad are extracted layouts. Each row is one temperature, and the ripple is the peak-to-peak S21 over the band.

| Temperature (C) | S21 at 11.7 GHz (dB) | S21 min (dB) | S21 max (dB) | Ripple (dB) |
|---|---|---|---|---|
| -40 | 20.75 | 19.94 | 20.76 | 0.82 |
| 0 | 20.13 | 19.29 | 20.15 | 0.86 |
| 27 | 19.73 | 18.86 | 19.76 | 0.89 |
| 55 | 19.32 | 18.43 | 19.35 | 0.92 |
| 85 | 18.90 | 17.97 | 18.93 | 0.96 |

## Failures

None.

signoff sim's output is in build/gain_temperature/logs, each run's deck and logs in build/gain_temperature/sim.
