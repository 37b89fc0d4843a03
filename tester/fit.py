from dataclasses import dataclass

import numpy as np
from scipy import optimize

from tester import procedure
from tester.record import window_mean

RAISED_COSINE_10_90 = (np.arccos(-0.8) - np.arccos(0.8)) / np.pi
EDGE_NODES = 24
MINIMUM_FOLDED_BINS = 200
MINIMUM_PEAK_TO_NOISE = 10.0
MAXIMUM_RESIDUAL = 0.1  # rms residual over the peak
START_DAMPINGS = (0.5, 0.8, 1.2)

# fit units are ns and mV
DELAY_BOUNDS = (-1.0, 4.0)
W0_BOUNDS = (2 * np.pi * 0.05, 2 * np.pi * 20.0)
DAMPING_BOUNDS = (0.15, 4.0)


class FitError(Exception):
    pass


@dataclass
class Fit:
    amplitude: float  # V s, area of the averaged pulse
    delay: float  # s, from the nominal edge
    w0: float  # rad/s
    zeta: float
    bandwidth: float  # Hz, -3 dB of the fitted two-pole
    residual: float  # rms residual over the peak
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


# MODEL
def edge_current():
    """Quadrature nodes and unit-sum weights of the raised-cosine edge current, in ns."""
    width = procedure.EDGE_RISE_10_90 * 1e9 / RAISED_COSINE_10_90
    nodes = (np.arange(EDGE_NODES) + 0.5) * width / EDGE_NODES
    weights = np.sin(np.pi * nodes / width)
    return nodes, weights / weights.sum()


def two_pole_impulse(time, w0, zeta):
    root = np.sqrt(complex(zeta**2 - 1))
    positive = np.clip(time, 0, None)
    if abs(root) < 1e-6:
        response = w0**2 * positive * np.exp(-w0 * positive)
    else:
        # The difference of exponentials avoids the overflow of sinh at high damping.
        fast = np.exp((-zeta - root) * w0 * positive)
        slow = np.exp((-zeta + root) * w0 * positive)
        response = np.real(w0 * (slow - fast) / (2 * root))
    return np.where(time > 0, response, 0.0)


def pulse_model(offset, amplitude, delay, w0, zeta, edge=None):
    nodes, weights = edge if edge is not None else edge_current()
    shifted = offset[:, None] - delay - nodes[None, :]
    return amplitude * two_pole_impulse(shifted, w0, zeta) @ weights


def two_pole_bandwidth(w0, zeta):
    shape = 1 - 2 * zeta**2
    return w0 / (2 * np.pi) * np.sqrt(shape + np.sqrt(shape**2 + 1))


# FIT
def starting_points(offset, response):
    peak_index = int(np.argmax(response))
    peak = response[peak_index]
    above = np.flatnonzero(response >= 0.5 * peak)
    width = max(offset[above[-1]] - offset[above[0]], 0.05)
    area = max(np.trapezoid(response, offset), 0.5 * peak * width)
    w0 = 2.4 / width
    points = []
    for zeta in START_DAMPINGS:
        delay = offset[peak_index] - 1.1 / w0 - 0.5 * procedure.EDGE_RISE_10_90 * 1e9
        delay = float(np.clip(delay, DELAY_BOUNDS[0] + 0.01, DELAY_BOUNDS[1] - 0.01))
        points.append([area, delay, float(np.clip(w0, *W0_BOUNDS)), zeta])
    return points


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


def check_bounds(parameters, lower, upper):
    names = ("delay", "w0", "damping")
    for name, value, low, high in zip(names, parameters[1:], lower[1:], upper[1:]):
        margin = 1e-6 * (high - low)
        if value - low < margin or high - value < margin:
            raise FitError(f"fit ran to the bound of its {name} ({value:.4g})")


def fit_response(offset, response):
    check_pulse(offset, response)
    time = offset * 1e9
    value = response * 1e3
    edge = edge_current()

    def residual(parameters):
        return pulse_model(time, *parameters, edge=edge) - value

    lower = [0.0, DELAY_BOUNDS[0], W0_BOUNDS[0], DAMPING_BOUNDS[0]]
    upper = [np.inf, DELAY_BOUNDS[1], W0_BOUNDS[1], DAMPING_BOUNDS[1]]
    best = None
    for start in starting_points(time, value):
        result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("pulse fit did not converge")
    check_bounds(best.x, lower, upper)

    peak = value.max()
    misfit = float(np.sqrt(np.mean(best.fun**2)) / peak)
    if misfit > MAXIMUM_RESIDUAL:
        raise FitError(f"pulse fit leaves {misfit * 100:.1f} % of the peak as rms residual")
    amplitude, delay, w0, zeta = best.x
    return Fit(
        amplitude=amplitude * 1e-12,
        delay=delay * 1e-9,
        w0=w0 * 1e9,
        zeta=zeta,
        bandwidth=two_pole_bandwidth(w0, zeta) * 1e9,
        residual=misfit,
    )


def measure(time, out):
    gain = transimpedance(time, out)
    offset, response = fold_response(time, out)
    fit = fit_response(offset, response)
    fit.gain = gain
    return fit
