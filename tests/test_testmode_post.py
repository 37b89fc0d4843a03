import numpy as np
import pytest

import testmode_post as post


def test_noise_has_the_rms_asked_for_and_repeats_with_its_seed():
    first = post.shaped_noise(30000, 1.5e-3, 700e6, seed=3)
    again = post.shaped_noise(30000, 1.5e-3, 700e6, seed=3)
    other = post.shaped_noise(30000, 1.5e-3, 700e6, seed=4)
    assert np.std(first) == pytest.approx(1.5e-3, rel=1e-6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noise_is_shaped_by_the_bandwidth():
    fast = post.shaped_noise(30000, 1e-3, 2e9, seed=3)
    slow = post.shaped_noise(30000, 1e-3, 200e6, seed=3)
    neighbour = [np.corrcoef(noise[:-1], noise[1:])[0, 1] for noise in (fast, slow)]
    assert neighbour[1] > neighbour[0] > 0


def test_record_samples_the_sequence_at_the_tester_interval():
    time = np.linspace(0, post.RECORD_END + 5e-9, 8000)
    time_record, out = post.tester_record(time, 0.5 + 0 * time, 1e-3, 700e6, seed=1)
    assert np.diff(time_record) == pytest.approx(post.SAMPLE_INTERVAL)
    assert time_record[-1] < post.RECORD_END
    assert np.mean(out) == pytest.approx(0.5, abs=1e-4)


def test_short_transient_fails():
    time = np.linspace(0, post.RECORD_END - 100e-9, 8000)
    with pytest.raises(post.PostError):
        post.tester_record(time, 0 * time, 1e-3, 700e6, seed=1)


def test_step_peak_takes_the_larger_excursion_either_way():
    time = np.linspace(600e-9, post.RECORD_END, 108001)
    up = 0.5 + np.where((time > 701e-9) & (time < 702e-9), 0.040, 0.0) - np.where((time > 711e-9) & (time < 712e-9), 0.030, 0.0)
    down = 0.5 + np.where((time > 701e-9) & (time < 702e-9), 0.030, 0.0) - np.where((time > 711e-9) & (time < 712e-9), 0.040, 0.0)
    assert post.step_peak_mv(time, up) == pytest.approx(40.0)
    assert post.step_peak_mv(time, down) == pytest.approx(40.0)


def test_figures_file_must_hold_every_name(tmp_path):
    path = tmp_path / "testmode_ac.txt"
    path.write_text("ac_zt_10mhz_dbohm = 65.7\nac_bw_mhz = 721.5\n")
    with pytest.raises(post.PostError):
        post.read_figures(str(path), ["ac_zt_10mhz_dbohm", "ac_bw_mhz", "onoise_mv"])


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "testmode_ac.txt"
    path.write_text("ac_zt_10mhz_dbohm = sixty\n")
    with pytest.raises(post.PostError):
        post.read_figures(str(path), ["ac_zt_10mhz_dbohm"])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(post.PostError):
        post.read_wave(str(tmp_path / "testmode_wave.txt"))


def test_signed_error_keeps_its_sign():
    assert post.signed_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert post.signed_error_pct(90.0, 100.0) == pytest.approx(-10.0)


def periodic_transient(drift_per_period=0.0, periods=post.SIMULATED_PERIODS):
    end = post.STEP_START + periods * post.STEP_PERIOD
    time = np.arange(0.0, end + 1e-12, 5e-12)
    pulse = np.where(time >= post.STEP_START, 0.04 * np.sin(2 * np.pi * (time - post.STEP_START) / post.STEP_PERIOD) ** 3, 0.0)
    return time, 0.5 + pulse + drift_per_period * time / post.STEP_PERIOD


def test_repeated_periods_complete_the_sequence():
    time, out = periodic_transient()
    full_time, full_out, rms, drift = post.repeat_periods(time, out)
    assert np.all(np.diff(full_time) > 0)
    assert full_time[-1] == pytest.approx(post.STEP_START + post.STEP_PERIODS * post.STEP_PERIOD, abs=1e-11)
    late = 1500e-9 + np.arange(0.0, 20e-9, 1e-9)
    assert np.interp(late, full_time, full_out) == pytest.approx(np.interp(late - 40 * post.STEP_PERIOD, time, out), abs=1e-6)
    assert rms < 1e-6 and abs(drift) < 1e-6


def test_a_deck_may_keep_more_periods():
    time, out = periodic_transient(periods=8)
    full_time, _, rms, _ = post.repeat_periods(time, out, periods=8)
    assert full_time[-1] == pytest.approx(post.STEP_START + post.STEP_PERIODS * post.STEP_PERIOD, abs=1e-11)
    assert np.all(np.diff(full_time) > 0)
    assert rms < 1e-6
    keep = time < post.STEP_START + 7 * post.STEP_PERIOD
    with pytest.raises(post.PostError):
        post.repeat_periods(time[keep], out[keep], periods=8)


def test_coarse_steps_through_the_charge_steps_are_refused():
    time, out = periodic_transient()
    coarse = (time < post.STEP_START) | (np.arange(len(time)) % 5 == 0)
    with pytest.raises(post.PostError):
        post.repeat_periods(time[coarse], out[coarse])


def test_periods_that_drift_are_refused():
    time, out = periodic_transient(drift_per_period=0.2e-3)
    with pytest.raises(post.PostError):
        post.repeat_periods(time, out)


def test_transient_short_of_the_simulated_periods_is_refused():
    time, out = periodic_transient()
    keep = time < post.STEP_START + (post.SIMULATED_PERIODS - 1) * post.STEP_PERIOD
    with pytest.raises(post.PostError):
        post.repeat_periods(time[keep], out[keep])


def plate_edges(dip):
    time = np.arange(0.0, post.STEP_START + post.SIMULATED_PERIODS * post.STEP_PERIOD, 5e-12)
    phase = np.mod(time - post.STEP_START, post.STEP_PERIOD)
    high = (time >= post.STEP_START) & (phase >= 0.3e-9) & (phase < 10.3e-9)
    plate = 0.37 + 0.1 * high
    rising = (time >= post.STEP_START) & (phase >= 0.2e-9) & (phase < 0.3e-9)
    plate = plate - dip * 0.1 * rising
    return time, plate


def test_plate_wrong_way_excursion_is_read_against_the_step():
    assert post.plate_wrong_way_pct(*plate_edges(0.0)) == pytest.approx(0.0, abs=1e-9)
    assert post.plate_wrong_way_pct(*plate_edges(0.85)) == pytest.approx(85.0, rel=1e-3)


def test_plate_that_never_steps_fails():
    time, plate = plate_edges(0.0)
    with pytest.raises(post.PostError):
        post.plate_wrong_way_pct(time, 0 * plate + 0.4)
