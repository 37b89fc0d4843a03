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
# never left floating; what is left of the gate kicks is a few percent either way of the edge.
RISING_PLATE = (
    (420, 0.0), (460, 0.0), (500, 0.01), (540, 0.02), (580, 0.02), (600, 0.02), (610, 0.01), (620, -0.01),
    (630, -0.03), (640, -0.04), (650, 0.01), (660, 0.15), (670, 0.36), (680, 0.58), (690, 0.74), (700, 0.86),
    (710, 0.94), (720, 0.99), (730, 1.0), (760, 1.0), (800, 0.99), (900, 0.99),
)
FALLING_PLATE = (
    (480, 0.0), (540, 0.0), (600, 0.01), (650, 0.02), (700, 0.03), (750, 0.06), (780, 0.08), (800, 0.1),
    (820, 0.12), (840, 0.12), (860, 0.12), (870, 0.1), (880, 0.07), (890, 0.02), (900, 0.01), (910, 0.16),
    (920, 0.42), (930, 0.66), (940, 0.82), (950, 0.89), (960, 0.93), (980, 0.95), (1000, 0.96), (1100, 0.97),
    (1300, 0.97),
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
