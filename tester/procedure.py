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
# extracted. On a rising step the vlo switch opens before the vhi switch closes, and the gate coupling
# pulls the floating plate down first.
RISING_PLATE = (
    (270, 0.0), (290, 0.0), (300, -0.02), (310, -0.05), (320, -0.09), (330, -0.14), (340, -0.22),
    (350, -0.35), (360, -0.54), (370, -0.73), (380, -0.83), (390, -0.82), (400, -0.70), (410, -0.49),
    (420, -0.12), (430, 0.37), (440, 0.82), (450, 1.00), (460, 1.04), (470, 1.05), (480, 1.04),
    (500, 1.02), (560, 1.0),
)
FALLING_PLATE = (
    (370, 0.0), (390, -0.01), (400, -0.02), (410, -0.04), (420, -0.06), (430, -0.08), (440, -0.10),
    (450, -0.11), (460, -0.08), (470, 0.07), (480, 0.34), (490, 0.65), (500, 0.94), (510, 1.08),
    (520, 1.08), (530, 1.03), (540, 0.99), (550, 0.98), (600, 1.0),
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
