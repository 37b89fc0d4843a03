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
