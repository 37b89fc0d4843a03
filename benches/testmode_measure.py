"""Test-mode figures from the testmode deck's transient, first cut.

Gain comes from the output plateaus around the DAC step, held against the
nominal 60 uA. Bandwidth comes from the charge-step response: its running
integral is the response to a charge step, whose 10-90 % rise time, less the
far plate's own edge in quadrature, gives f3dB = 0.35 / tr. That relation is
exact for one pole only, so this is a first-cut estimate, not the tester's fit.
"""

import math
import os
import sys

import numpy as np

DAC_FULL_SCALE_A = 60e-6
RISE_TO_BANDWIDTH = 0.35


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


def rise_time(time, value, start, stop):
    """10-90 % rise time of a monotonic-ish step between start and stop."""
    mask = (time >= start) & (time <= stop)
    t, v = time[mask], value[mask]
    if len(t) < 10:
        raise MeasureError("too few samples in the step window")
    base, final = v[0], np.mean(v[-max(3, len(v) // 20):])
    swing = final - base
    if swing <= 0:
        raise MeasureError("the step response does not rise")
    normal = (v - base) / swing
    if normal.max() > 3:
        raise MeasureError("the step response does not settle in its window")

    def crossing(level):
        index = int(np.argmax(normal >= level))
        if index == 0:
            raise MeasureError(f"no crossing of {level:.0%}")
        t0, t1 = t[index - 1], t[index]
        v0, v1 = normal[index - 1], normal[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    return crossing(0.9) - crossing(0.1)


def charge_step_bandwidth(time, out, plate, start, stop):
    """-3 dB bandwidth in Hz from the response to a charge step."""
    mask = (time >= start - 5e-9) & (time < start)
    if mask.sum() < 3:
        raise MeasureError("no baseline before the charge step")
    baseline = window_mean(time, out, start - 5e-9, start)
    deviation = out - baseline
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (deviation[1:] + deviation[:-1]) * np.diff(time))))
    integral -= np.interp(start, time, integral)
    response = rise_time(time, integral, start, stop)
    edge = rise_time(time, plate, start, stop)
    if edge >= response:
        raise MeasureError("the far plate's edge is slower than the response")
    return RISE_TO_BANDWIDTH / math.sqrt(response**2 - edge**2)


def main(folder):
    z10_dbohm, bw_mhz = read_figures(os.path.join(folder, "testmode_ac.txt"), ["ac_zt_10mhz_dbohm", "ac_bw_mhz"])
    time, (out, plate) = read_wave(os.path.join(folder, "testmode_wave.txt"), 2)

    gain = dac_gain(time, out, [(250e-9, 300e-9), (750e-9, 800e-9)], (550e-9, 600e-9))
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
