PAD_CAPACITANCE = 0.3e-12
PHOTODIODE_CAPACITANCE = 2e-12
PAD_TO_PHOTODIODE_RATIO = 1.79  # pad-only over photodiode bandwidth at the typical corner


def photodiode_bandwidth(fit):
    """Bandwidth with the photodiode, in Hz, from a fit made with the pad alone."""
    return fit.bandwidth / PAD_TO_PHOTODIODE_RATIO
