from dataclasses import dataclass

import numpy as np
from scipy import optimize

from tester import procedure
from tester.record import window_mean

MINIMUM_FOLDED_BINS = 200
MINIMUM_PEAK_TO_NOISE = 10.0
MAXIMUM_RESIDUAL = 0.1  # rms residual of the unit-DC response
START_DAMPINGS = (0.5, 0.8, 1.2)

# fit units are ns and rad/ns
DELAY_BOUNDS = (-1.0, 4.0)
W0_BOUNDS = (2 * np.pi * 0.05, 2 * np.pi * 20.0)
DAMPING_BOUNDS = (0.15, 4.0)
LEVEL_BOUNDS = (0.5, 2.0)  # fitted low-frequency level against the pulse area


class FitError(Exception):
    pass


@dataclass
class Fit:
    amplitude: float  # V s, area of the averaged pulse
    delay: float  # s, from the nominal edge
    w0: float  # rad/s
    zeta: float
    bandwidth: float  # Hz, -3 dB of the fitted two-pole
    residual: float  # rms residual of the unit-DC response
    gain: float = float("nan")  # ohm


# GAIN
def transimpedance(time, out):
    high = window_mean(time, out, procedure.HIGH_WINDOW)
    low = np.mean([window_mean(time, out, window) for window in procedure.LOW_WINDOWS])
    gain = (high - low) / procedure.DAC_FULL_SCALE_CURRENT
    if gain <= 0:
        raise FitError(f"DAC step moved out by {(high - low) * 1e3:.2f} mV, the wrong way or not at all")
    return gain


# FOLDING
def edge_samples(time, out, edge):
    first = np.searchsorted(time, edge - procedure.FOLD_BEFORE, side="left")
    last = np.searchsorted(time, edge + procedure.FOLD_AFTER, side="left")
    offset = time[first:last] - edge
    value = out[first:last]
    before = (offset >= procedure.BASELINE_WINDOW[0]) & (offset < procedure.BASELINE_WINDOW[1])
    if not np.any(before):
        raise FitError(f"no samples before the step edge at {edge * 1e9:.0f} ns")
    return offset, value - value[before].mean()


def fold_response(time, out):
    """Equivalent-time response to one rising edge, averaged over every edge."""
    offsets = []
    values = []
    for edge, sign in zip(*procedure.step_edges()):
        offset, value = edge_samples(time, out, edge)
        offsets.append(offset)
        values.append(sign * value)
    offset = np.concatenate(offsets)
    value = np.concatenate(values)

    count = int(round((procedure.FOLD_BEFORE + procedure.FOLD_AFTER) / procedure.FOLD_BIN))
    index = np.floor((offset + procedure.FOLD_BEFORE) / procedure.FOLD_BIN).astype(int)
    index = np.clip(index, 0, count - 1)
    samples = np.bincount(index, minlength=count)
    filled = samples > 0
    if np.count_nonzero(filled) < MINIMUM_FOLDED_BINS:
        raise FitError(
            f"folded response fills {np.count_nonzero(filled)} bins of {procedure.FOLD_BIN * 1e12:.0f} ps, "
            f"needs {MINIMUM_FOLDED_BINS}"
        )
    mean_offset = np.bincount(index, weights=offset, minlength=count)[filled] / samples[filled]
    mean_value = np.bincount(index, weights=value, minlength=count)[filled] / samples[filled]
    return mean_offset, mean_value


# NOMINAL EDGE
EDGE_STEP = 2e-12
SPECTRUM_POINTS = 8192
FIT_SPAN = 2.0  # fit up to this multiple of the corrected response's own -3 dB point


def plate_current(table):
    """Current into the step capacitor for one edge of the nominal plate, unit area, on a fine grid."""
    times = np.array([point[0] for point in table]) * 1e-12
    fractions = np.array([point[1] for point in table])
    grid = np.arange(times[0], times[-1], EDGE_STEP)
    current = np.gradient(np.interp(grid, times, fractions), EDGE_STEP)
    return grid, current / np.trapezoid(current, grid)


def edge_spectrum(frequency):
    """Spectrum of the nominal charge edge, rising and falling edges averaged as the fold averages them."""
    spectrum = np.zeros(len(frequency), dtype=complex)
    for table in (procedure.RISING_PLATE, procedure.FALLING_PLATE):
        grid, current = plate_current(table)
        spectrum += 0.5 * np.exp(-2j * np.pi * np.outer(frequency, grid)) @ current * EDGE_STEP
    return spectrum


def two_pole_bandwidth(w0, zeta):
    shape = 1 - 2 * zeta**2
    return w0 / (2 * np.pi) * np.sqrt(shape + np.sqrt(shape**2 + 1))


def two_pole_delay(frequency, w0, zeta, delay):
    s = 2j * np.pi * frequency
    return w0**2 / (s**2 + 2 * zeta * w0 * s + w0**2) * np.exp(-s * delay)


# CORRECTED RESPONSE
def corrected_response(offset, response):
    """Frequency response of the amplifier: the averaged pulse's spectrum over the nominal edge's, unit at DC."""
    grid = np.arange(-procedure.FOLD_BEFORE, procedure.FOLD_AFTER, procedure.FOLD_BIN)
    pulse = np.interp(grid, offset, response)
    frequency = np.fft.rfftfreq(SPECTRUM_POINTS, procedure.FOLD_BIN)
    spectrum = np.fft.rfft(pulse, SPECTRUM_POINTS) * procedure.FOLD_BIN * np.exp(-2j * np.pi * frequency * grid[0])
    area = spectrum[0].real
    return frequency, spectrum / edge_spectrum(frequency) / area, area


def corner_frequency(frequency, response):
    magnitude = np.abs(response)
    below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
    if below.size == 0 or below[0] == 0 or frequency[below[0]] > 0.25 / procedure.FOLD_BIN:
        raise FitError("no -3 dB point in the corrected response")
    k = below[0]
    return float(np.interp(1 / np.sqrt(2), [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]]))


# FIT
def check_pulse(offset, response):
    baseline = response[offset < 0]
    noise = np.std(baseline) if baseline.size > 2 else 0.0
    peak = response.max()
    trough = -response.min()
    if max(peak, trough) <= MINIMUM_PEAK_TO_NOISE * noise:
        size = max(peak, trough) * 1e3
        raise FitError(f"no charge pulse above the noise (peak {size:.2f} mV, noise {noise * 1e3:.2f} mV)")
    if trough > peak:
        raise FitError("charge pulses have the wrong sign for the step edges")


def check_bounds(parameters, lower, upper, names):
    for name, value, low, high in zip(names, parameters, lower, upper):
        margin = 1e-6 * (high - low)
        if value - low < margin or high - value < margin:
            raise FitError(f"fit ran to the bound of its {name} ({value:.4g})")


def fit_spectrum(frequency, response, corner, delay=None, maximum_residual=MAXIMUM_RESIDUAL):
    """Two poles, a pure delay and a level, fitted to the corrected response up to FIT_SPAN times its corner.

    The level is fitted rather than taken from the pulse area alone, because the area carries the noise of
    every baseline. With `delay` given, the delay is held there.
    """
    band = (frequency > 0) & (frequency <= FIT_SPAN * corner)
    frequency = frequency[band] * 1e-9  # GHz, ns and rad/ns inside the fit
    target = response[band]

    def residual(parameters):
        level, w0, zeta = parameters[:3]
        lag = parameters[3] if delay is None else delay * 1e9
        error = level * two_pole_delay(frequency, w0, zeta, lag) - target
        return np.concatenate([error.real, error.imag])

    lower = [LEVEL_BOUNDS[0], W0_BOUNDS[0], DAMPING_BOUNDS[0]] + ([DELAY_BOUNDS[0]] if delay is None else [])
    upper = [LEVEL_BOUNDS[1], W0_BOUNDS[1], DAMPING_BOUNDS[1]] + ([DELAY_BOUNDS[1]] if delay is None else [])
    best = None
    for zeta in START_DAMPINGS:
        start = [1.0, 2 * np.pi * corner * 1e-9, zeta] + ([0.0] if delay is None else [])
        start = list(np.clip(start, np.add(lower, 1e-3), np.subtract(upper, 1e-3)))
        result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("two-pole fit did not converge")
    check_bounds(best.x, lower, upper, ("level", "w0", "damping", "delay"))
    misfit = float(np.sqrt(np.mean(np.abs(best.fun) ** 2)) / best.x[0])
    if misfit > maximum_residual:
        raise FitError(f"two-pole fit leaves {misfit * 100:.1f} % rms of the corrected response")
    w0, zeta = best.x[1:3]
    return w0 * 1e9, zeta, (best.x[3] * 1e-9 if delay is None else delay), misfit


def fit_response(offset, response):
    check_pulse(offset, response)
    frequency, corrected, area = corrected_response(offset, response)
    corner = corner_frequency(frequency, corrected)
    w0, zeta, delay, misfit = fit_spectrum(frequency, corrected, corner)
    return Fit(
        amplitude=area,
        delay=delay,
        w0=w0,
        zeta=zeta,
        bandwidth=two_pole_bandwidth(w0, zeta),
        residual=misfit,
    )


def measure(time, out):
    gain = transimpedance(time, out)
    offset, response = fold_response(time, out)
    fit = fit_response(offset, response)
    fit.gain = gain
    return fit
