from scipy.constants import k as BOLTZMANN

# OPERATING BAND
BAND_LOW_HZ = 10.7e9
BAND_HIGH_HZ = 12.75e9
CENTER_HZ = 11.7e9  # noise spot and transient tone

# STABILITY SWEEP
STABILITY_LOW_HZ = 0.1e9
STABILITY_HIGH_HZ = 40e9

# REFERENCES
Z0_OHM = 50.0
T0_K = 290.0  # IEEE standard noise temperature
ZERO_CELSIUS_K = 273.15

# TRANSIENT TONE
TONE_CYCLES = 200
SAMPLES_PER_CYCLE = 64

# TWO TONES, IM3 at 11.55 and 11.85 GHz
TWO_TONE_LOWER_HZ = 11.65e9
TWO_TONE_UPPER_HZ = 11.75e9

# Frequencies within this relative distance of a band edge count as on it, so
# a sweep that ends on 12.75 GHz printed to nine digits still covers the band.
EDGE_TOLERANCE = 1e-9

# |S| is floored here (-300 dB) so an exact zero still reads as a number
MAGNITUDE_FLOOR = 1e-15
