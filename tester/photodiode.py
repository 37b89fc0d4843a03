"""Wafer test: the bandwidth with the photodiode, from a record taken with the pad alone."""

# NOMINAL DESIGN
# Both figures are the tester's own readings of the testmode_pad bench at the typical corner, with every
# block extracted and the top's routes: its pad-only bandwidth over the .ac bandwidth with the photodiode
# (1259 over 708 MHz), and its gain.
NOMINAL_RATIO = 1.777
NOMINAL_GAIN = 10 ** (65.61 / 20)  # ohm

# The pad-only bandwidth leans on the output node, R1 and its load, and the photodiode's on the input
# node, so the ratio grows as R1 falls. The model bench prints its sensitivity to R1 at each corner as
# pad_ratio_r1_sensitivity (0.34 at the typical corner), and the DAC gain carries R1.
R1_SENSITIVITY = 0.34


def photodiode_bandwidth(fit):
    """Bandwidth with the photodiode, in Hz, from a fit made with the pad alone and its DAC gain."""
    ratio = NOMINAL_RATIO * (NOMINAL_GAIN / fit.gain) ** R1_SENSITIVITY
    return fit.bandwidth / ratio
