import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy import optimize, signal

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tester import fit as tester_fit
from tester import procedure
from tester import photodiode
from tester.record import RecordError, load

CASES = ROOT / "tests" / "cases"
SAMPLE_INTERVAL = 30e-12
RECORD_END = 1680e-9
STEP_CHARGE = 10e-15
TRANSIMPEDANCE = 2000.0
BASELINE = 0.9
RESOLUTION = 1e-12


# SYNTHETIC RECORDS
def edge_pulse(system, table):
    """Output pulse to one charge step whose plate moves as the nominal edge `table`."""
    edge_grid, current = tester_fit.plate_current(table)
    grid = np.arange(0, 30e-9, RESOLUTION)
    drive = STEP_CHARGE * np.interp(grid, edge_grid, current, left=0, right=0)
    _, pulse, _ = signal.lsim(system, drive, grid)
    return grid, pulse


def responses(numerator, denominator, gain):
    system = signal.lti(gain * np.asarray(numerator, dtype=float), denominator)
    grid, rising = edge_pulse(system, procedure.RISING_PLATE)
    _, falling = edge_pulse(system, procedure.FALLING_PLATE)
    _, step = signal.step(system, T=grid)
    return grid, rising, falling, step


def synthetic_record(
    numerator,
    denominator,
    gain=TRANSIMPEDANCE,
    noise=0.0,
    seed=7,
    sample_interval=SAMPLE_INTERVAL,
    end=RECORD_END,
    rising_scale=1.0,
    falling_scale=1.0,
    dac_sign=1.0,
    pulse_sign=1.0,
):
    grid, rising, falling, step = responses(numerator, denominator, gain)
    time = np.arange(0, end, sample_interval)
    out = np.full_like(time, BASELINE)

    # DAC plateaus
    dac = np.interp(time - procedure.DAC_STEP_UP, grid, step, left=0)
    dac -= np.interp(time - procedure.DAC_STEP_DOWN, grid, step, left=0)
    out += dac_sign * procedure.DAC_FULL_SCALE_CURRENT * dac

    # charge pulses
    for edge, sign in zip(*procedure.step_edges()):
        scale = rising_scale if sign > 0 else falling_scale
        pulse = rising if sign > 0 else falling
        out += pulse_sign * sign * scale * np.interp(time - edge, grid, pulse, left=0, right=0)

    out += np.random.default_rng(seed).normal(0.0, noise, time.size)
    return time, out


def write_record(path, time, out):
    np.savetxt(path, np.column_stack([time, out]), fmt="%.9e", header="time out")
    return path


def true_bandwidth(numerator, denominator):
    frequency = np.logspace(7, 11, 40001)
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * frequency)
    magnitude = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    return float(np.interp(-3.0, magnitude[::-1], frequency[::-1]))


def two_pole(frequency, damping):
    w0 = 2 * np.pi * frequency
    return [w0**2], [1, 2 * damping * w0, w0**2]


def four_pole():
    w_pair, w_output, w_buffer = 2 * np.pi * 1.3e9, 2 * np.pi * 1.2e9, 2 * np.pi * 2.5e9
    denominator = np.polymul([1, 2 * 0.55 * w_pair, w_pair**2], np.polymul([1, w_output], [1, w_buffer]))
    return [w_pair**2 * w_output * w_buffer], denominator


def run_tester(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tester", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )


def assert_rejected(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("tester: ")
    assert reason in lines[0]


# BANDWIDTH
@pytest.mark.parametrize("frequency, damping", [(700e6, 0.707), (1.4e9, 0.6), (900e6, 1.0), (450e6, 0.5)])
def test_two_pole_bandwidth_within_two_percent(frequency, damping):
    numerator, denominator = two_pole(frequency, damping)
    fit = tester_fit.measure(*synthetic_record(numerator, denominator))
    assert fit.bandwidth == pytest.approx(true_bandwidth(numerator, denominator), rel=0.02)
    assert fit.zeta == pytest.approx(damping, rel=0.02)


def plain_two_pole_bandwidth(time, out):
    """Two-pole fit with no delay term, as a plain fit sees the record."""
    offset, response = tester_fit.fold_response(time, out)
    frequency, corrected, _ = tester_fit.corrected_response(offset, response)
    corner = tester_fit.corner_frequency(frequency, corrected)
    w0, zeta, _, _ = tester_fit.fit_spectrum(frequency, corrected, corner, delay=0.0, maximum_residual=np.inf)
    return tester_fit.two_pole_bandwidth(w0, zeta)


def test_four_pole_bandwidth_within_five_percent():
    # The four-pole is 1079 MHz at -3 dB. Without its delay term the same fit reads more than 10 % low.
    numerator, denominator = four_pole()
    time, out = synthetic_record(numerator, denominator)
    expected = true_bandwidth(numerator, denominator)
    assert tester_fit.measure(time, out).bandwidth == pytest.approx(expected, rel=0.05)
    assert plain_two_pole_bandwidth(time, out) < 0.9 * expected


def test_factor_of_two_in_bandwidth_is_caught():
    fast = tester_fit.measure(*synthetic_record(*two_pole(1.2e9, 0.707)))
    slow = tester_fit.measure(*synthetic_record(*two_pole(600e6, 0.707)))
    assert fast.bandwidth / slow.bandwidth == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("model", ["two_pole", "four_pole"])
def test_noisy_record_within_three_percent(model):
    numerator, denominator = two_pole(700e6, 0.707) if model == "two_pole" else four_pole()
    fit = tester_fit.measure(*synthetic_record(numerator, denominator, noise=1e-3, seed=11))
    assert fit.bandwidth == pytest.approx(true_bandwidth(numerator, denominator), rel=0.03)


def test_interleaved_samples_fill_every_bin():
    # 30 ps does not divide the 10 ns half period, so successive edges land 10 ps apart.
    offset, _ = tester_fit.fold_response(*synthetic_record(*two_pole(700e6, 0.707)))
    expected = round((procedure.FOLD_BEFORE + procedure.FOLD_AFTER) / procedure.FOLD_BIN)
    assert offset.size == expected


def test_sample_interval_dividing_the_period():
    numerator, denominator = two_pole(700e6, 0.707)
    time, out = synthetic_record(numerator, denominator, sample_interval=25e-12)
    assert tester_fit.measure(time, out).bandwidth == pytest.approx(true_bandwidth(numerator, denominator), rel=0.02)


@pytest.mark.parametrize("rising_scale, falling_scale", [(1.2, 0.8), (0.8, 1.2)])
def test_rising_and_falling_pulses_are_averaged(rising_scale, falling_scale):
    numerator, denominator = two_pole(700e6, 0.707)
    time, out = synthetic_record(numerator, denominator, rising_scale=rising_scale, falling_scale=falling_scale)
    fit = tester_fit.measure(time, out)
    assert fit.amplitude == pytest.approx(TRANSIMPEDANCE * STEP_CHARGE, rel=0.01)
    assert fit.bandwidth == pytest.approx(true_bandwidth(numerator, denominator), rel=0.02)


# SWAPPED EDGES
def test_inverted_pulses_are_refused():
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3, pulse_sign=-1.0)
    with pytest.raises(tester_fit.FitError, match="wrong sign"):
        tester_fit.measure(time, out)


def test_reversed_dac_step_is_refused():
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3, dac_sign=-1.0)
    with pytest.raises(tester_fit.FitError, match="wrong way"):
        tester_fit.measure(time, out)


def test_half_period_shift_is_refused(tmp_path):
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3)
    shifted = np.interp(time - 0.5 * procedure.STEP_PERIOD, time, out)
    result = run_tester(write_record(tmp_path / "shifted.txt", time, shifted))
    assert_rejected(result, "wrong sign")


# GAIN
def test_gain_within_half_a_percent():
    time, out = synthetic_record(*two_pole(700e6, 0.707), gain=1800.0, noise=1e-3)
    assert tester_fit.transimpedance(time, out) == pytest.approx(1800.0, rel=0.005)


@pytest.mark.parametrize("first_shift, second_shift", [(3e-3, 0.0), (0.0, 3e-3)])
def test_unequal_low_windows_are_averaged(first_shift, second_shift):
    time, out = synthetic_record(*two_pole(700e6, 0.707))
    out = out + np.where(time < procedure.DAC_STEP_UP, first_shift, 0.0)
    out = out + np.where(time > procedure.DAC_STEP_DOWN, second_shift, 0.0)
    expected = (TRANSIMPEDANCE * procedure.DAC_FULL_SCALE_CURRENT - 1.5e-3) / procedure.DAC_FULL_SCALE_CURRENT
    assert tester_fit.transimpedance(time, out) == pytest.approx(expected, rel=1e-4)


# COMMAND LINE
def test_command_prints_gain_and_bandwidth(tmp_path):
    numerator, denominator = two_pole(700e6, 0.707)
    path = write_record(tmp_path / "record.txt", *synthetic_record(numerator, denominator, noise=1e-3))
    result = run_tester(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_dbohm", "bw_mhz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(20 * np.log10(TRANSIMPEDANCE), abs=0.05)
    assert float(lines[1].split(" = ")[1]) * 1e6 == pytest.approx(true_bandwidth(numerator, denominator), rel=0.03)


def test_pad_only_maps_to_the_photodiode(tmp_path):
    numerator, denominator = two_pole(1.4e9, 0.6)
    path = write_record(tmp_path / "pad.txt", *synthetic_record(numerator, denominator, noise=1e-3))
    direct = run_tester(path)
    pad_only = run_tester(path, "--pad-only")
    assert direct.returncode == 0 and pad_only.returncode == 0
    gain = 10 ** (float(direct.stdout.splitlines()[0].split(" = ")[1]) / 20)
    pad_bandwidth = float(direct.stdout.splitlines()[1].split(" = ")[1])
    converted = float(pad_only.stdout.splitlines()[1].split(" = ")[1])
    ratio = photodiode.NOMINAL_RATIO * (photodiode.NOMINAL_GAIN / gain) ** photodiode.R1_SENSITIVITY
    assert converted == pytest.approx(pad_bandwidth / ratio, abs=0.2)
    assert pad_only.stdout.splitlines()[0] == direct.stdout.splitlines()[0]


def nominal_fit(bandwidth, gain):
    return tester_fit.Fit(amplitude=2e-11, delay=0.0, w0=1e10, zeta=0.7, bandwidth=bandwidth, residual=0.01, gain=gain)


def test_photodiode_bandwidth_at_the_nominal_gain_uses_the_nominal_ratio():
    fit = nominal_fit(1.8e9, photodiode.NOMINAL_GAIN)
    assert photodiode.photodiode_bandwidth(fit) == pytest.approx(1.8e9 / photodiode.NOMINAL_RATIO)


@pytest.mark.parametrize("low, high", [(0.9, 1.1), (1.1, 0.9)])
def test_lower_gain_means_a_larger_ratio_in_either_order(low, high):
    first = photodiode.photodiode_bandwidth(nominal_fit(1.8e9, low * photodiode.NOMINAL_GAIN))
    second = photodiode.photodiode_bandwidth(nominal_fit(1.8e9, high * photodiode.NOMINAL_GAIN))
    assert (first < second) == (low < high)
    assert first / second == pytest.approx((low / high) ** photodiode.R1_SENSITIVITY)


# REJECTED RECORDS
def test_missing_record_is_rejected():
    assert_rejected(run_tester(CASES / "absent.txt"), "no such record")


@pytest.mark.parametrize(
    "name, reason",
    [
        ("empty.txt", "no samples"),
        ("comments_only.txt", "no samples"),
        ("garbled.txt", "line 4 is not numeric"),
        ("missing_column.txt", "line 4 has 1 columns"),
        ("extra_column.txt", "line 2 has 3 columns"),
        ("time_repeated.txt", "time does not increase"),
    ],
)
def test_garbled_record_is_rejected(name, reason):
    assert_rejected(run_tester(CASES / name), reason)


@pytest.mark.parametrize("limit", ["maximum", "minimum"])
def test_clipped_record_is_rejected(tmp_path, limit):
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3)
    if limit == "maximum":
        out = np.minimum(out, BASELINE + 0.1)
    else:
        out = np.maximum(out, BASELINE - 0.03)
    assert_rejected(run_tester(write_record(tmp_path / "clipped.txt", time, out)), f"stuck at the {limit}")


@pytest.mark.parametrize("first, last", [(0.0, 900e-9), (400e-9, RECORD_END)])
def test_short_record_is_rejected(tmp_path, first, last):
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3)
    kept = (time >= first) & (time < last)
    assert_rejected(run_tester(write_record(tmp_path / "short.txt", time[kept], out[kept])), "the sequence needs")


def test_coarse_record_is_rejected(tmp_path):
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3, sample_interval=100e-12)
    assert_rejected(run_tester(write_record(tmp_path / "coarse.txt", time, out)), "bins")


def test_noise_only_record_is_rejected(tmp_path):
    time = np.arange(0, RECORD_END, SAMPLE_INTERVAL)
    out = BASELINE + np.random.default_rng(3).normal(0.0, 1e-3, time.size)
    out += np.where((time > procedure.DAC_STEP_UP) & (time < procedure.DAC_STEP_DOWN), 0.12, 0.0)
    assert_rejected(run_tester(write_record(tmp_path / "noise.txt", time, out)), "no charge pulse")


def test_load_accepts_a_good_record(tmp_path):
    time, out = synthetic_record(*two_pole(700e6, 0.707), noise=1e-3)
    loaded_time, loaded_out = load(write_record(tmp_path / "good.txt", time, out))
    assert loaded_time.size == time.size
    assert np.allclose(loaded_out, out, atol=1e-8)


def test_load_names_the_line():
    with pytest.raises(RecordError, match="line 4"):
        load(CASES / "garbled.txt")
