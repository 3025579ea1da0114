# Bias range at tt

Written by scripts/bias_range.py (make bias-range); do not edit.

From make bias-range (scripts/bias_range.toml): fraku with every cell as signoff configures it, tt, 1.8 V, 27 C, coil Q 10. Each row is one reference current; Ic1 is about five times it.

| Iref (mA) | Ic1 (mA) | power (mW) | Vce1 (V) | Vce2 (V) | NF max (dB) | S21 min (dB) | S11 max (dB) | S22 max (dB) | 1 dB point (dBm) | Vce limit (dBm) | usable IP1dB (dBm) | IIP3 (dBm) | Q2 mA an emitter |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.55 | 2.820 | 6.08 | 0.973 | 0.803 | 1.89 | 16.00 | -10.77 | -9.24 | -17.2 | -23.9 | -23.9 | -4.9 | 0.141 |
| 0.8 | 4.078 | 8.79 | 0.949 | 0.817 | 1.70 | 17.69 | -13.19 | -9.40 | -18.1 | -25.5 | -25.5 | -5.4 | 0.204 |
| 1.1 | 5.584 | 12.04 | 0.923 | 0.830 | 1.60 | 18.86 | -14.56 | -9.56 | -18.8 | -26.4 | -26.4 | -5.8 | 0.279 |
| 1.4 | 7.089 | 15.28 | 0.899 | 0.841 | 1.55 | 19.60 | -14.90 | -9.67 | -19.2 | -26.9 | -26.9 | -6.2 | 0.354 |
| 1.65 | 8.342 | 17.98 | 0.879 | 0.851 | 1.53 | 20.03 | -14.73 | -9.75 | -19.6 | -27.2 | -27.2 | -6.6 | 0.417 |

## Failures and figures out of range

None.

signoff sim's output is in build/bias_range/logs, each run's deck and logs in build/bias_range/sim.
