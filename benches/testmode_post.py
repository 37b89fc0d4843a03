import argparse
import math
import os
import subprocess
import sys

import numpy as np
from scipy import signal

SAMPLE_INTERVAL = 30e-12
# The record stops with the last step period. The tester reads nothing after it, so hold's release is not simulated.
RECORD_END = 1660e-9
NOISE_SEED = 1
STEP_SECTION = (700e-9, 1670e-9)

# The decks stop after the first SIMULATED_PERIODS of the 48 step periods. With the servo held the rest
# repeat, so the record is completed with copies of the last simulated period, once it is shown to repeat
# the one before it.
STEP_START = 700e-9
STEP_PERIOD = 20e-9
STEP_PERIODS = 48
SIMULATED_PERIODS = 4
REPEAT_RMS_MAX = 0.1e-3
REPEAT_DRIFT_MAX = 0.05e-3

# The decks run the sequence before the charge steps on the truncation error alone and hold the steps to
# 20 ps through them, so a deck whose switch of step size failed is caught here.
STEP_SECTION_MAX_STEP = 20.5e-12

# A noise-free record of repeated periods holds exactly equal samples, which the tester reads as clipping, so
# the records used for linearity carry 1 uV of noise, three decades under the amplifier's own.
CLEAN_RMS = 1e-6


class PostError(Exception):
    pass


def read_figures(path, names):
    """Read 'name = value' lines that a deck wrote."""
    if not os.path.exists(path):
        raise PostError(f"{path}: not written")
    found = {}
    with open(path) as handle:
        for line in handle:
            key, separator, value = line.partition("=")
            if not separator:
                raise PostError(f"{path}: unparsed line {line.strip()!r}")
            try:
                found[key.strip()] = float(value)
            except ValueError:
                raise PostError(f"{path}: garbled line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PostError(f"{path}: missing {', '.join(missing)}")
    return [found[name] for name in names]


def read_wave(path):
    """ngspice wrdata of one real vector: time and value."""
    if not os.path.exists(path):
        raise PostError(f"{path}: no waveform written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise PostError(f"{path}: expected two columns and a transient, got {data.shape}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PostError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1]


def repeat_periods(time, out, periods=SIMULATED_PERIODS):
    """The whole step section, from a transient that ends after `periods`, and the check that allows it."""
    end = STEP_START + periods * STEP_PERIOD
    if time[-1] < end - 1e-12:
        raise PostError(f"transient ends at {time[-1] * 1e9:.1f} ns, before {periods} step periods")
    widest = float(np.max(np.diff(time[time >= STEP_START - 2e-9])))
    if widest > STEP_SECTION_MAX_STEP:
        raise PostError(f"time steps of up to {widest * 1e12:.1f} ps through the charge steps, "
                        f"against {STEP_SECTION_MAX_STEP * 1e12:.1f} ps")
    grid = np.arange(0.0, STEP_PERIOD, 10e-12)
    last = np.interp(end - STEP_PERIOD + grid, time, out)
    before = np.interp(end - 2 * STEP_PERIOD + grid, time, out)
    difference = last - before
    rms = float(np.sqrt(np.mean(difference ** 2)))
    drift = float(np.mean(difference))
    if rms > REPEAT_RMS_MAX or abs(drift) > REPEAT_DRIFT_MAX:
        raise PostError(f"the last two simulated step periods differ by {rms * 1e3:.3f} mV rms and "
                        f"{drift * 1e3:.3f} mV in level, so the periods left out would not repeat them")
    keep = time <= end
    time, out = time[keep], out[keep]
    period = (time > end - STEP_PERIOD) & (time <= end)
    copies = [time]
    values = [out]
    for index in range(1, STEP_PERIODS - periods + 1):
        copies.append(time[period] + index * STEP_PERIOD)
        values.append(out[period])
    return np.concatenate(copies), np.concatenate(values), rms, drift


def shaped_noise(count, rms, bandwidth, seed):
    """Gaussian noise of the given rms, low-passed at the amplifier's bandwidth by one pole."""
    if rms == 0:
        return np.zeros(count)
    white = np.random.default_rng(seed).standard_normal(count)
    decay = math.exp(-2 * math.pi * bandwidth * SAMPLE_INTERVAL)
    shaped = signal.lfilter([1 - decay], [1, -decay], white)
    return rms * shaped / np.std(shaped)


def tester_record(time, out, noise_rms, bandwidth, seed):
    """What a tester's digitizer would take at out: samples at its interval over the sequence, with noise added."""
    if time[-1] < RECORD_END - SAMPLE_INTERVAL:
        raise PostError(f"transient ends at {time[-1] * 1e9:.1f} ns, before the sequence")
    sample_time = np.arange(0.0, RECORD_END, SAMPLE_INTERVAL)
    return sample_time, np.interp(sample_time, time, out) + shaped_noise(len(sample_time), noise_rms, bandwidth, seed)


def run_tester(folder, name, time, out, pad_only):
    path = os.path.join(folder, name)
    np.savetxt(path, np.column_stack([time, out]), fmt="%.6e")
    command = [sys.executable, "-m", "tester", path] + (["--pad-only"] if pad_only else [])
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise PostError(f"tester refused {name}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        try:
            figures[key.strip()] = float(value)
        except ValueError:
            raise PostError(f"tester printed an unparsed line for {name}: {line!r}") from None
    if set(figures) != {"gain_dbohm", "bw_mhz"}:
        raise PostError(f"tester printed {sorted(figures)} for {name}")
    return figures["gain_dbohm"], figures["bw_mhz"]


def step_peak_mv(time, out):
    """Largest excursion of `out` from its level before the charge steps, noise-free."""
    before = (time > STEP_SECTION[0] - 20e-9) & (time < STEP_SECTION[0])
    during = (time > STEP_SECTION[0]) & (time < STEP_SECTION[1])
    return 1e3 * float(np.max(np.abs(out[during] - np.mean(out[before]))))


def plate_wrong_way_pct(time, plate, periods=SIMULATED_PERIODS):
    """Largest excursion of the step capacitor's driven plate against the direction of its edge, in % of the step."""
    worst = 0.0
    for period in range(periods):
        for half, sign in ((0, 1.0), (1, -1.0)):
            edge = STEP_START + (period + 0.5 * half) * STEP_PERIOD
            before = np.mean(plate[(time > edge - 2e-9) & (time < edge)])
            after = np.mean(plate[(time > edge + 7e-9) & (time < edge + 9.5e-9)])
            step = after - before
            if sign * step <= 0:
                raise PostError(f"the plate does not step {'up' if sign > 0 else 'down'} at {edge * 1e9:.1f} ns")
            window = (time >= edge) & (time < edge + 2e-9)
            wrong = np.max(-sign * (plate[window] - before)) / abs(step)
            worst = max(worst, 100 * float(wrong))
    return worst


def signed_error_pct(measured, reference):
    return 100 * (measured / reference - 1)


def main(folder, mode):
    zt_dbohm, bw_mhz, noise_mv = read_figures(os.path.join(folder, "testmode_ac.txt"),
                                              ["ac_zt_10mhz_dbohm", "ac_bw_mhz", "onoise_mv"])
    time, out, repeat_rms, repeat_drift = repeat_periods(*read_wave(os.path.join(folder, "testmode_wave.txt")))
    seed = NOISE_SEED + int(os.environ.get("SIGNOFF_SEED") or 0)
    record = tester_record(time, out, noise_mv * 1e-3, bw_mhz * 1e6, seed)
    gain_dbohm, tester_bw_mhz = run_tester(folder, "record.txt", *record, pad_only=(mode == "pad"))

    figures = {
        "tm_zt_dbohm": gain_dbohm,
        "tm_bw_mhz": tester_bw_mhz,
        "noise_mv": noise_mv,
        "step_peak_mv": step_peak_mv(time, out),
        "repeat_rms_mv": 1e3 * repeat_rms,
        "repeat_drift_mv": 1e3 * repeat_drift,
        "gain_err_pct": abs(signed_error_pct(10 ** (gain_dbohm / 20), 10 ** (zt_dbohm / 20))),
        "bw_err_pct": abs(signed_error_pct(tester_bw_mhz, bw_mhz)),
    }
    if mode == "half":
        # Linearity is judged on records without the amplifier's noise, because the noise of one record moves
        # the reading by about as much as the row allows. The noisy half-step reading is printed beside it.
        full_mv, half_mv = read_figures(os.path.join(folder, "testmode_levels.txt"), ["step_full_mv", "step_half_mv"])
        half_time, half_out, _, _ = repeat_periods(*read_wave(os.path.join(folder, "testmode_half_wave.txt")))
        half_record = tester_record(half_time, half_out, noise_mv * 1e-3, bw_mhz * 1e6, seed)
        _, half_bw_mhz = run_tester(folder, "record_half.txt", *half_record, pad_only=False)
        _, clean_bw_mhz = run_tester(folder, "record_clean.txt", *tester_record(time, out, CLEAN_RMS, bw_mhz * 1e6, seed),
                                     pad_only=False)
        _, clean_half_bw_mhz = run_tester(folder, "record_half_clean.txt",
                                          *tester_record(half_time, half_out, CLEAN_RMS, bw_mhz * 1e6, seed), pad_only=False)
        figures.update({
            "step_ratio": half_mv / full_mv,
            "tm_bw_half_mhz": half_bw_mhz,
            "bw_err_half_pct": abs(signed_error_pct(half_bw_mhz, bw_mhz)),
            "tm_bw_clean_mhz": clean_bw_mhz,
            "tm_bw_half_clean_mhz": clean_half_bw_mhz,
            "bw_err_shift_pct": abs(signed_error_pct(clean_half_bw_mhz, bw_mhz) - signed_error_pct(clean_bw_mhz, bw_mhz)),
        })
    if mode == "photodiode":
        plate_time, plate = read_wave(os.path.join(folder, "testmode_plate.txt"))
        figures["plate_wrong_pct"] = plate_wrong_way_pct(plate_time, plate)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["photodiode", "pad", "half"], default="photodiode")
    arguments = parser.parse_args()
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), arguments.mode)
    except PostError as error:
        print(f"testmode_post: {error}", file=sys.stderr)
        sys.exit(1)
