import math
import os

import numpy as np

from tester import procedure

CLIPPED_SAMPLES = 4
MINIMUM_WINDOW_SAMPLES = 10


class RecordError(Exception):
    pass


def parse_line(text, number, path):
    content = text.split("#", 1)[0].split()
    if not content:
        return None
    if len(content) != 2:
        raise RecordError(f"{path}: line {number} has {len(content)} columns, expected 2")
    try:
        values = [float(field) for field in content]
    except ValueError:
        raise RecordError(f"{path}: line {number} is not numeric: {text.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path}: line {number} is not finite: {text.strip()!r}")
    return values


def read_record(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    rows = []
    with open(path, errors="replace") as handle:
        for number, text in enumerate(handle, start=1):
            values = parse_line(text, number, path)
            if values is not None:
                rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def check_increasing(time, path):
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise RecordError(f"{path}: time does not increase at sample {index + 1} ({time[index]:.6g} s)")


def check_span(time, path):
    first, last = procedure.required_span()
    if time[0] > first or time[-1] < last:
        raise RecordError(
            f"{path}: record spans {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
            f"the sequence needs {first * 1e9:.0f} to {last * 1e9:.0f} ns"
        )


def check_clipping(out, path):
    for name, limit in (("maximum", out.max()), ("minimum", out.min())):
        stuck = int(np.count_nonzero(out == limit))
        if stuck >= CLIPPED_SAMPLES:
            raise RecordError(f"{path}: clipped, {stuck} samples stuck at the {name} {limit:.6g} V")


def load(path):
    time, out = read_record(path)
    check_increasing(time, path)
    check_span(time, path)
    check_clipping(out, path)
    return time, out


def window_mean(time, out, window):
    inside = (time >= window[0]) & (time <= window[1])
    count = int(np.count_nonzero(inside))
    if count < MINIMUM_WINDOW_SAMPLES:
        raise RecordError(
            f"window {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns holds {count} samples, "
            f"needs {MINIMUM_WINDOW_SAMPLES}"
        )
    return float(out[inside].mean())
