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
# the pin's edge in ps, read off xdut.xinj.plate in a transient of the top at tt with the core and injector
# extracted (the first three step periods, averaged). Both switch phases cross together, so the plate is
# never left floating; what is left of the gate kicks and the wiring's coupling is under a tenth of the step.
RISING_PLATE = (
    (0, 0.0), (100, -0.01), (150, -0.01), (200, 0.0), (220, 0.0), (240, 0.0), (260, 0.01), (280, 0.02),
    (300, 0.03), (320, 0.02), (340, -0.01), (360, -0.05), (370, -0.06), (380, -0.02), (390, 0.08),
    (400, 0.23), (410, 0.38), (420, 0.5), (430, 0.6), (440, 0.68), (460, 0.79), (480, 0.86), (500, 0.9),
    (520, 0.93), (540, 0.95), (570, 0.97), (600, 0.98), (650, 0.99), (700, 0.99), (800, 0.99), (1000, 0.99),
)
FALLING_PLATE = (
    (0, 0.0), (100, -0.01), (150, -0.01), (200, -0.01), (220, 0.0), (240, 0.0), (260, 0.01), (280, 0.02),
    (300, 0.03), (320, 0.04), (340, 0.05), (360, 0.05), (370, 0.04), (380, 0.03), (390, 0.03), (400, 0.08),
    (410, 0.2), (420, 0.34), (430, 0.45), (440, 0.55), (460, 0.7), (480, 0.8), (500, 0.87), (520, 0.91),
    (540, 0.94), (570, 0.96), (600, 0.97), (650, 0.98), (700, 0.98), (800, 0.98), (1000, 0.98),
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
