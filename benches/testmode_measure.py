"""Test-mode figures from the testmode deck's transient, first cut.

Gain comes from the output plateaus around the DAC step, held against the
nominal 60 uA. Bandwidth comes from the charge-step response divided, in the
frequency domain, by the spectrum of the far plate's edge (the injected
current is C dV/dt of the plate). The -3 dB point of that ratio, against its
value at zero frequency, is the bandwidth. This is a first cut: it needs a
noise-free record whose response has died out inside the window, which a
simulation gives and a tester does not.
"""

import math
import os
import sys

import numpy as np

DAC_FULL_SCALE_A = 60e-6


class MeasureError(Exception):
    pass


def read_wave(path, columns):
    """Read ngspice wrdata output as time plus one array for each vector."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and some rows, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def read_figures(path, names):
    """Read 'name = value' lines that the deck wrote."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no reference figures written")
    found = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line:
                continue
            key, _, value = line.partition("=")
            try:
                found[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: garbled line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return [found[name] for name in names]


def window_mean(time, value, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 3:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def dac_gain(time, out, low_windows, high_window, current=DAC_FULL_SCALE_A):
    """Transimpedance in ohms from the output plateaus of a DAC step."""
    low = np.mean([window_mean(time, out, *w) for w in low_windows])
    high = window_mean(time, out, *high_window)
    gain = (high - low) / current
    if gain <= 0:
        raise MeasureError("the DAC step moved the output the wrong way")
    return gain


def charge_step_bandwidth(time, out, plate, start, stop, step=5e-12):
    """-3 dB bandwidth in Hz from the response to a charge step."""
    if np.count_nonzero((time >= start - 5e-9) & (time < start)) < 3:
        raise MeasureError("no baseline before the charge step")
    if time[-1] < stop or stop - start < 10e-9:
        raise MeasureError("the record ends too soon after the charge step")
    baseline = window_mean(time, out, start - 5e-9, start)
    plate_before = window_mean(time, plate, start - 5e-9, start)
    grid = np.arange(start - 1e-9, stop, step)
    response = np.interp(grid, time, out) - baseline
    edge = np.interp(grid, time, plate) - plate_before
    if edge[-1] <= 0:
        raise MeasureError("the far plate does not rise")
    if np.sum(response) * step <= 0:
        raise MeasureError("the charge step moved the output the wrong way")
    tail = response[-len(response) // 10:]
    if np.max(np.abs(tail)) > 0.02 * np.max(np.abs(response)):
        raise MeasureError("the charge-step response has not died out in its window")

    size = 8 * len(grid)
    frequency = np.fft.rfftfreq(size, step)
    current = np.fft.rfft(np.gradient(edge, step), size)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(np.fft.rfft(response, size) / current)
    ratio /= ratio[0]
    below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("no -3 dB point inside the record's spectrum")
    k = below[0]
    f0, f1, r0, r1 = frequency[k - 1], frequency[k], ratio[k - 1], ratio[k]
    return f0 + (1 / math.sqrt(2) - r0) * (f1 - f0) / (r1 - r0)


def main(folder):
    z10_dbohm, bw_mhz = read_figures(os.path.join(folder, "testmode_ac.txt"), ["ac_zt_10mhz_dbohm", "ac_bw_mhz"])
    time, (out, plate) = read_wave(os.path.join(folder, "testmode_wave.txt"), 2)

    gain = dac_gain(time, out, [(250e-9, 295e-9), (750e-9, 795e-9)], (550e-9, 595e-9))
    z10 = 10 ** (z10_dbohm / 20)
    bandwidth = charge_step_bandwidth(time, out, plate, 850e-9, 880e-9)
    peak_mv = 1e3 * (np.max(out[(time >= 850e-9) & (time <= 880e-9)]) - window_mean(time, out, 845e-9, 850e-9))

    print(f"tm_zt_dbohm = {20 * math.log10(gain):.4f}")
    print(f"tm_bw_mhz = {bandwidth / 1e6:.2f}")
    print(f"step_peak_mv = {peak_mv:.2f}")
    print(f"gain_err_pct = {100 * abs(gain / z10 - 1):.3f}")
    print(f"bw_err_pct = {100 * abs(bandwidth / (bw_mhz * 1e6) - 1):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"testmode_measure: {error}", file=sys.stderr)
        sys.exit(1)
