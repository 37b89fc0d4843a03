import math

import numpy as np
import pytest
from scipy import signal

import testmode_measure as tm

STEP_START = 850e-9


def plate_edge(time, rise_10_90):
    """Far-plate voltage: a raised-cosine edge of 0.1 V with the given 10-90 % time."""
    width = rise_10_90 / 0.5903  # raised cosine: 10-90 % is 0.5903 of the full width
    phase = np.clip((time - STEP_START) / width, 0, 1)
    return 0.8 + 0.1 * 0.5 * (1 - np.cos(np.pi * phase))


def response(time, numerator, denominator, plate, dc_gain=2000.0, cap=100e-15):
    """Output of a transimpedance with the given shape to the charge step through cap."""
    current = cap * np.gradient(plate, time)
    system = signal.lti(dc_gain * np.asarray(numerator), denominator)
    _, out, _ = signal.lsim(system, current, time)
    return 0.5 + out


def bandwidth_of(numerator, denominator):
    frequency = np.logspace(6, 11, 20001)
    _, magnitude, _ = signal.bode(signal.lti(numerator, denominator), 2 * np.pi * frequency)
    return np.interp(-3.0, magnitude[::-1] - magnitude[0], frequency[::-1])


def two_pole(f0, damping):
    w0 = 2 * np.pi * f0
    return [w0**2], [1, 2 * damping * w0, w0**2]


@pytest.fixture
def time():
    return np.linspace(800e-9, 900e-9, 40001)


@pytest.mark.parametrize("damping", [0.6, 0.707, 1.0])
def test_two_pole_bandwidth_within_two_percent(time, damping):
    numerator, denominator = two_pole(700e6, damping)
    plate = plate_edge(time, 30e-12)
    out = response(time, numerator, denominator, plate)
    measured = tm.charge_step_bandwidth(time, out, plate, STEP_START, 880e-9)
    assert measured == pytest.approx(bandwidth_of(numerator, denominator), rel=0.02)


def test_four_pole_bandwidth_within_two_percent(time):
    w_pair, w_output, w_buffer = 2 * np.pi * 1.3e9, 2 * np.pi * 1.2e9, 2 * np.pi * 2.5e9
    denominator = np.polymul([1, 2 * 0.55 * w_pair, w_pair**2], np.polymul([1, w_output], [1, w_buffer]))
    numerator = [w_pair**2 * w_output * w_buffer]
    plate = plate_edge(time, 50e-12)
    out = response(time, numerator, denominator, plate)
    measured = tm.charge_step_bandwidth(time, out, plate, STEP_START, 880e-9)
    assert measured == pytest.approx(bandwidth_of(numerator, denominator), rel=0.02)


def test_one_pole_bandwidth_is_exact(time):
    tau = 1 / (2 * np.pi * 400e6)
    plate = plate_edge(time, 20e-12)
    out = response(time, [1 / tau], [1, 1 / tau], plate)
    measured = tm.charge_step_bandwidth(time, out, plate, STEP_START, 880e-9)
    assert measured == pytest.approx(400e6, rel=0.01)


def test_edge_of_120_ps_stays_within_two_percent(time):
    numerator, denominator = two_pole(700e6, 0.707)
    plate = plate_edge(time, 120e-12)
    out = response(time, numerator, denominator, plate)
    measured = tm.charge_step_bandwidth(time, out, plate, STEP_START, 880e-9)
    assert measured == pytest.approx(bandwidth_of(numerator, denominator), rel=0.02)


def test_half_bandwidth_reads_half(time):
    plate = plate_edge(time, 30e-12)
    fast = response(time, *two_pole(800e6, 0.707), plate)
    slow = response(time, *two_pole(400e6, 0.707), plate)
    ratio = tm.charge_step_bandwidth(time, fast, plate, STEP_START, 880e-9) / tm.charge_step_bandwidth(
        time, slow, plate, STEP_START, 880e-9)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_falling_response_is_refused(time):
    plate = plate_edge(time, 30e-12)
    out = 1.0 - (response(time, *two_pole(700e6, 0.707), plate) - 0.5)
    with pytest.raises(tm.MeasureError):
        tm.charge_step_bandwidth(time, out, plate, STEP_START, 880e-9)


def test_falling_plate_is_refused(time):
    plate = plate_edge(time, 30e-12)
    out = response(time, *two_pole(700e6, 0.707), plate)
    with pytest.raises(tm.MeasureError):
        tm.charge_step_bandwidth(time, out, 1.7 - plate, STEP_START, 880e-9)


def dac_record(gain=2000.0):
    time = np.linspace(0, 800e-9, 8001)
    current = np.where((time > 300e-9) & (time < 600e-9), 60e-6, 0.0)
    return time, 0.5 + gain * current


def test_dac_gain_recovers_known_value():
    time, out = dac_record(2000.0)
    gain = tm.dac_gain(time, out, [(250e-9, 295e-9), (750e-9, 795e-9)], (550e-9, 595e-9))
    assert gain == pytest.approx(2000.0, rel=1e-3)


def test_dac_gain_takes_the_mean_of_both_low_plateaus_in_either_order():
    time, out = dac_record(2000.0)
    out = out + np.where(time > 600e-9, 6e-3, 0.0)
    first = tm.dac_gain(time, out, [(250e-9, 295e-9), (750e-9, 795e-9)], (550e-9, 595e-9))
    second = tm.dac_gain(time, out, [(750e-9, 795e-9), (250e-9, 295e-9)], (550e-9, 595e-9))
    assert first == second == pytest.approx(2000.0 - 3e-3 / 60e-6, rel=1e-3)


def test_dac_gain_wrong_way_is_refused():
    time, out = dac_record(-2000.0)
    with pytest.raises(tm.MeasureError):
        tm.dac_gain(time, out, [(250e-9, 295e-9)], (550e-9, 595e-9))


def test_empty_window_is_refused():
    time, out = dac_record()
    with pytest.raises(tm.MeasureError):
        tm.dac_gain(time, out, [(900e-9, 950e-9)], (550e-9, 595e-9))


def write_run(folder, time, out, plate, ac_text):
    (folder / "testmode_ac.txt").write_text(ac_text)
    columns = np.column_stack([time, out, time, plate])
    np.savetxt(folder / "testmode_wave.txt", columns)


def full_record():
    time = np.linspace(0, 880e-9, 88001)
    current = np.where((time > 300e-9) & (time < 600e-9), 60e-6, 0.0)
    plate = np.where(time < STEP_START, 0.8, plate_edge(time, 30e-12))
    numerator, denominator = two_pole(600e6, 0.707)
    system = signal.lti(np.asarray(numerator), denominator)
    step_current = 100e-15 * np.gradient(plate, time)
    _, out, _ = signal.lsim(system, 2000.0 * (current + step_current), time)
    return time, 0.5 + out, plate, bandwidth_of(numerator, denominator)


def test_main_prints_both_errors(tmp_path, capsys):
    time, out, plate, truth = full_record()
    write_run(tmp_path, time, out, plate,
              f"ac_zt_10mhz_dbohm = {20 * math.log10(2000.0)}\nac_bw_mhz = {truth / 1e6}\n")
    tm.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["gain_err_pct"]) < 0.5
    assert float(printed["bw_err_pct"]) < 2


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "testmode_ac.txt").write_text("ac_zt_10mhz_dbohm = 66\nac_bw_mhz = 600\n")
    with pytest.raises(tm.MeasureError):
        tm.main(str(tmp_path))


def test_missing_reference_figure_fails(tmp_path):
    time, out, plate, _ = full_record()
    write_run(tmp_path, time, out, plate, "ac_zt_10mhz_dbohm = 66\n")
    with pytest.raises(tm.MeasureError):
        tm.main(str(tmp_path))


def test_garbled_reference_line_fails(tmp_path):
    time, out, plate, _ = full_record()
    write_run(tmp_path, time, out, plate, "ac_zt_10mhz_dbohm = sixty-six\nac_bw_mhz = 600\n")
    with pytest.raises(tm.MeasureError):
        tm.main(str(tmp_path))


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "testmode_ac.txt").write_text("ac_zt_10mhz_dbohm = 66\nac_bw_mhz = 600\n")
    (tmp_path / "testmode_wave.txt").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(tm.MeasureError):
        tm.main(str(tmp_path))


def test_response_still_moving_at_the_window_end_fails(time):
    plate = plate_edge(time, 30e-12)
    out = response(time, [1 / 20e-9], [1, 1 / 20e-9], plate)
    with pytest.raises(tm.MeasureError):
        tm.charge_step_bandwidth(time, out, plate, STEP_START, 880e-9)


def test_record_ending_before_the_window_fails(time):
    plate = plate_edge(time, 30e-12)
    out = response(time, *two_pole(700e6, 0.707), plate)
    cut = time < 860e-9
    with pytest.raises(tm.MeasureError):
        tm.charge_step_bandwidth(time[cut], out[cut], plate[cut], STEP_START, 880e-9)
