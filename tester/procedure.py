import numpy as np

# SEQUENCE, FROM THE START OF THE RECORD
HOLD_START = 100e-9
DAC_STEP_UP = 300e-9
DAC_STEP_DOWN = 600e-9
STEP_FIRST_RISE = 700e-9
STEP_PERIOD = 20e-9
STEP_PERIODS = 16
HOLD_RELEASE = 1030e-9

DAC_FULL_SCALE_CURRENT = 60e-6

# GAIN WINDOWS
HIGH_WINDOW = (550e-9, 595e-9)
LOW_WINDOWS = ((250e-9, 295e-9), (650e-9, 695e-9))

# CHARGE STEP
EDGE_RISE_10_90 = 50e-12  # nominal 10-90 % of the charge at the plate

# FOLDING, RELATIVE TO EACH NOMINAL EDGE
FOLD_BEFORE = 2e-9
FOLD_AFTER = 8e-9
FOLD_BIN = 10e-12
BASELINE_WINDOW = (-2e-9, 0.0)


def step_edges():
    """Nominal step edge times and their signs, +1 rising and -1 falling."""
    count = 2 * STEP_PERIODS
    times = STEP_FIRST_RISE + 0.5 * STEP_PERIOD * np.arange(count)
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return times, signs


def required_span():
    """First and last time that the record must cover."""
    times, _ = step_edges()
    return LOW_WINDOWS[0][0], times[-1] + FOLD_AFTER
