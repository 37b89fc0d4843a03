import numpy as np

# SEQUENCE, FROM THE START OF THE RECORD
HOLD_START = 100e-9
DAC_STEP_UP = 300e-9
DAC_STEP_DOWN = 600e-9
STEP_FIRST_RISE = 700e-9
STEP_PERIOD = 20e-9
STEP_PERIODS = 48
HOLD_RELEASE = 1670e-9

DAC_FULL_SCALE_CURRENT = 60e-6

# GAIN WINDOWS
HIGH_WINDOW = (550e-9, 595e-9)
LOW_WINDOWS = ((250e-9, 295e-9), (650e-9, 695e-9))

# CHARGE STEP
# The step capacitor's driven plate in the nominal design, as a fraction of the step against the time from
# the pin's edge in ps, read off xdut.xinj.plate in a transient of the top at tt with every leaf extracted
# (the first three step periods, averaged). On each edge the closing switch turns on before the opening one
# turns off, so the plate is never left floating; what is left of the gate kicks is a few hundredths.
RISING_PLATE = (
    (0, 0.0), (100, -0.01), (150, -0.01), (200, 0.0), (220, 0.0), (240, 0.0), (260, 0.01), (280, 0.02),
    (300, 0.02), (320, 0.01), (340, 0.0), (360, 0.04), (370, 0.1), (380, 0.21), (390, 0.34), (400, 0.46),
    (410, 0.57), (420, 0.65), (430, 0.72), (440, 0.78), (460, 0.86), (480, 0.91), (500, 0.94), (520, 0.96),
    (540, 0.97), (570, 0.98), (600, 0.99), (650, 0.99), (700, 0.99), (800, 0.99), (1000, 0.99),
)
FALLING_PLATE = (
    (0, 0.0), (100, -0.01), (150, -0.01), (200, -0.01), (220, 0.0), (240, 0.0), (260, 0.0), (280, 0.01),
    (300, 0.01), (320, 0.01), (340, 0.0), (360, -0.01), (370, -0.01), (380, 0.03), (390, 0.14), (400, 0.28),
    (410, 0.42), (420, 0.54), (430, 0.63), (440, 0.7), (460, 0.81), (480, 0.87), (500, 0.92), (520, 0.94),
    (540, 0.96), (570, 0.97), (600, 0.98), (650, 0.98), (700, 0.98), (800, 0.98), (1000, 0.98),
)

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
