# Bias range at tt

Written by scripts/bias_range.py (make bias-range); do not edit.

From make bias-range (scripts/bias_range.toml): fraku with every cell as signoff configures it, tt, 1.8 V, 27 C, coil Q 10. Each row is one reference current; Ic1 is about five times it.

| Iref (mA) | Ic1 (mA) | power (mW) | Vce1 (V) | Vce2 (V) | NF max (dB) | S21 min (dB) | S11 max (dB) | S22 max (dB) | 1 dB point (dBm) | Vce limit (dBm) | usable IP1dB (dBm) | IIP3 (dBm) | Q2 mA an emitter |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.55 | 2.793 | 6.03 | 0.973 | 0.803 | 1.79 | 15.39 | -10.00 | -9.85 | -16.6 | -23.2 | -23.2 | -4.2 | 0.140 |
| 0.8 | 4.035 | 8.71 | 0.949 | 0.816 | 1.60 | 16.98 | -12.33 | -10.15 | -17.2 | -24.6 | -24.6 | -4.4 | 0.202 |
| 1.1 | 5.521 | 11.92 | 0.923 | 0.829 | 1.49 | 18.08 | -14.74 | -10.40 | -17.7 | -25.6 | -25.6 | -4.6 | 0.276 |
| 1.4 | 7.005 | 15.13 | 0.899 | 0.841 | 1.44 | 18.77 | -14.50 | -10.58 | -18.1 | -26.1 | -26.1 | -4.9 | 0.350 |
| 1.65 | 8.242 | 17.80 | 0.878 | 0.850 | 1.42 | 19.17 | -14.01 | -10.70 | -18.4 | -26.3 | -26.3 | -5.2 | 0.412 |

## Failures and figures out of range

None.

signoff sim's output is in build/bias_range/logs, each run's deck and logs in build/bias_range/sim.
