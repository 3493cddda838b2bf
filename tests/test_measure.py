import math

import numpy as np
import pytest

import measure


def square_pulses(starts, widths, step=1e-9, stop=60e-6, high=1.2):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        v[(t >= start) & (t < start + width)] = high
    return t, v


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])


def test_three_answered_hits_count_three():
    edges = [5.1e-6, 10.1e-6, 45.1e-6]
    assert measure.count_pulses(edges, [5e-6, 10e-6, 45e-6]) == 3


def test_lost_hit_and_doubled_hit_do_not_pass():
    # the 10% hit is lost and the full-scale hit rings a second time inside its own window
    edges = [10.1e-6, 10.6e-6, 45.1e-6]
    assert measure.count_pulses(edges, [5e-6, 10e-6, 45e-6]) == 12


def test_stray_edge_outside_windows_adds_penalty():
    edges = [5.1e-6, 10.1e-6, 17.1e-6, 45.1e-6]
    assert measure.count_pulses(edges, [5e-6, 10e-6, 45e-6]) == 13
    assert measure.count_pulses(list(reversed(edges)), [45e-6, 5e-6, 10e-6]) == 13


def test_startup_lost_first_and_doubled_second():
    assert measure.count_pulses([150.1e-6, 150.7e-6], [100e-6, 150e-6]) == 11


def test_inl_of_a_known_bow():
    charges = np.linspace(0.1, 1.0, 10)
    widths = 300e-9 * charges + 30e-9
    widths[4] += 6e-9
    expected = (6e-9 - 6e-9 / 10 * 1.0) / widths[-1] * 100
    # the line moves by the mean of the residual, so the deviation is about 0.9 of the step
    assert measure.inl_percent(charges, widths) == pytest.approx(expected, rel=0.15)
    assert measure.inl_percent(charges[::-1], widths[::-1]) == pytest.approx(
        measure.inl_percent(charges, widths))


def test_inl_rejects_a_missing_width():
    with pytest.raises(ValueError):
        measure.inl_percent([0.1, 0.5, 1.0], [30e-9, math.nan, 330e-9])


def test_enc_known_answer():
    # 1 mV of noise against 10 mV per fC is 0.1 fC, or 624 electrons
    assert measure.enc_electrons(1e-3, 10e-3, 1.0) == pytest.approx(624.15, rel=1e-4)
    with pytest.raises(ValueError):
        measure.enc_electrons(1e-3, -10e-3, 1.0)


def synthetic_probe_runs(freq, gain, pole1, pole2, load_ratio=0.1):
    """Both probe runs of a driver with gain H and an output impedance loaded by the break."""
    s = 1j * freq
    h = gain / ((1 + s / pole1) * (1 + s / pole2))
    d = 1 + h + load_ratio
    v_load = 1 / d
    v_driver = -(h + load_ratio) / d
    i_probe = -load_ratio / d
    return h / (1 + load_ratio), v_driver, v_load, i_probe


def test_loop_gain_and_margin_of_a_two_pole_loop():
    freq = np.logspace(1, 10, 2000)
    expected, v_driver, v_load, i_probe = synthetic_probe_runs(freq, 1000.0, 1e4, 1e7)
    loop = measure.loop_gain(v_driver, v_load, i_probe)
    assert np.allclose(loop, expected, rtol=1e-9)
    margin, crossover = measure.phase_margin(freq, loop)
    k = np.argmin(np.abs(np.abs(expected) - 1))
    assert margin == pytest.approx(180 + math.degrees(np.angle(expected[k])), abs=0.5)
    assert 3e6 < crossover < 1e7


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(1, 10, 200)
    expected, *_ = synthetic_probe_runs(freq, 1000.0, 1e4, 1e7)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, -expected)


def test_read_wrdata_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0.0\n 1e-9 1.2\n")
    t, v = measure.read_wrdata(good)
    assert list(v) == [0.0, 1.2]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 0.0\n 1e-9 oops\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(bad)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.txt")


def test_noise_contributors_rank_devices():
    text = "\n".join([
        "onoise_total = 5e-4",
        "onoise_total_r1 = 4e-4", "onoise_total_r1_thermal = 4e-4",
        "onoise_total_m1 = 3e-4", "onoise_total_m1_flicker = 1e-4", "onoise_total_m1_idid = 2.8e-4",
    ])
    total, ranked = measure.noise_contributors(text)
    assert total == 5e-4
    assert [name for name, _, _ in ranked] == ["r1", "m1"]
    assert ranked[0][2] == pytest.approx(0.64)
    with pytest.raises(ValueError):
        measure.noise_contributors("inoise_total = 1e-9")


def test_pulse_command_counts_from_a_file(tmp_path, monkeypatch, capsys):
    t, v = square_pulses([5.2e-6, 10.2e-6, 45.2e-6], [50e-9, 300e-9, 200e-9], step=5e-9, stop=47e-6)
    np.savetxt(tmp_path / "out.txt", np.column_stack([t, v]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["pulses", "out.txt", "--hits", "5e-6,10e-6,45e-6"]) == 0
    assert "pulses = 3" in capsys.readouterr().out


def test_margin_counts_the_last_crossing_of_a_band_pass_loop():
    # an outer slow loop takes the gain below unity at low frequencies
    freq = np.logspace(0, 10, 4000)
    s = 1j * freq
    expected = 1000.0 * (s / 1e3) / (1 + s / 1e3) / ((1 + s / 1e4) * (1 + s / 1e7))
    margin, crossover = measure.phase_margin(freq, expected)
    k = np.nonzero(np.abs(expected) >= 1)[0][-1]
    assert crossover == pytest.approx(freq[k], rel=0.01)
    assert margin == pytest.approx(180 + math.degrees(np.angle(expected[k])), abs=0.5)


def test_margin_past_a_full_turn_is_not_a_pass():
    freq = np.logspace(1, 10, 4000)
    s = 1j * freq
    # three poles and a delay: the phase passes -360 degrees before unity
    expected = 1e6 / (1 + s / 1e2) ** 3 * np.exp(-s / 1e6)
    margin, _ = measure.phase_margin(freq, expected)
    assert margin < 0


def test_hit_widths_take_the_pulse_after_each_hit():
    t, v = square_pulses([20.05e-6, 24.05e-6], [100e-9, 350e-9], step=1e-9, stop=26e-6)
    widths = measure.hit_widths(t, v, 0.6, [20e-6, 24e-6, 25e-6])
    assert widths[0] == pytest.approx(100e-9, abs=2e-9)
    assert widths[1] == pytest.approx(350e-9, abs=2e-9)
    assert math.isnan(widths[2])


def test_linear_peak_of_an_rc_load():
    # 1 fC with a 5 ns decay into 1 pF || 100 kOhm: the exact peak is 0.854 mV
    step = 1e5
    freq = np.arange(1, 40001) * step
    response = 1e5 / (1 + 2j * np.pi * freq * 1e-7)
    peak = measure.linear_peak(freq, response, 1e-15, 5e-9)
    tau, tauc = 100e-9, 5e-9
    t_peak = math.log(tau / tauc) * tau * tauc / (tau - tauc)
    exact = 1e-3 * tau / (tau - tauc) * (math.exp(-t_peak / tau) - math.exp(-t_peak / tauc))
    assert peak == pytest.approx(exact, rel=0.01)
    assert measure.linear_peak(freq, 2 * response, 1e-15, 5e-9) == pytest.approx(2 * peak)
    with pytest.raises(ValueError):
        measure.linear_peak(np.logspace(3, 9, 50), np.ones(50), 1e-15, 5e-9)


def test_read_value_finds_and_rejects(tmp_path):
    path = tmp_path / "threshold.txt"
    path.write_text("threshold = 7.0000e-03\n")
    assert measure.read_value(path, "threshold") == pytest.approx(7e-3)
    path.write_text("threshold = seven\n")
    with pytest.raises(ValueError):
        measure.read_value(path, "threshold")
    with pytest.raises(ValueError):
        measure.read_value(path, "other")


def test_hit_width_without_an_end_is_nan():
    t, v = square_pulses([1.05e-6], [100e-6], step=5e-9, stop=3e-6)
    assert math.isnan(measure.hit_widths(t, v, 0.6, [1e-6])[0])


LIVE = "in_v = 0.222\namp_ua = 33\ncsaout_v = 0.718\ntotin_v = 0.561\ntotout_v = 0.350\n"


def test_live_levels_pass(tmp_path):
    (tmp_path / "state.txt").write_text(LIVE)
    measure.check_state(["state.txt"], tmp_path)


def test_dead_csa_fails(tmp_path):
    # the saturated CSA of an unsettled operating point: CSAOUT at the supply, IN far low
    dead = LIVE.replace("csaout_v = 0.718", "csaout_v = 1.2").replace("in_v = 0.222", "in_v = 0.0208")
    (tmp_path / "state.txt").write_text(dead)
    with pytest.raises(ValueError, match="csaout_v"):
        measure.check_state(["state.txt"], tmp_path)


def test_dead_state_in_second_analysis_fails(tmp_path):
    (tmp_path / "op.txt").write_text(LIVE)
    (tmp_path / "ac.txt").write_text(LIVE.replace("totout_v = 0.350", "totout_v = 1.19"))
    with pytest.raises(ValueError, match="ac.txt"):
        measure.check_state(["op.txt", "ac.txt"], tmp_path)


def test_missing_level_or_file_fails(tmp_path):
    (tmp_path / "state.txt").write_text(LIVE.replace("totin_v = 0.561\n", ""))
    with pytest.raises(ValueError, match="totin_v"):
        measure.check_state(["state.txt"], tmp_path)
    with pytest.raises(FileNotFoundError):
        measure.check_state(["none.txt"], tmp_path)
    (tmp_path / "garbled.txt").write_text("in_v 0.2\n")
    with pytest.raises(ValueError, match="unparsed"):
        measure.check_state(["garbled.txt"], tmp_path)


def test_noise_blocks_add_devices_in_power():
    text = "\n".join([
        "onoise_total = 5e-4",
        "onoise_total_n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos = 9",
        "onoise_total_n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos_idid = 3e-4",
        "onoise_total_n.xdut.xcore.xbuffer.xa1.nsg13_lv_nmos = 9",
        "onoise_total_n.xdut.xcore.xbuffer.xa1.nsg13_lv_nmos_idid = 2e-4",
        "onoise_total_n.xdut.xcore.xbuffer.xa2.nsg13_lv_nmos = 9",
        "onoise_total_n.xdut.xcore.xbuffer.xa2.nsg13_lv_nmos_idid = 2e-4",
        "onoise_total_r.xstrip.rshot = 1e-4", "onoise_total_r.xstrip.rshot_thermal = 1e-4",
    ])
    blocks = dict(measure.noise_blocks(text))
    assert blocks["xcsa_core"] == pytest.approx(0.36)
    assert blocks["xbuffer"] == pytest.approx(0.32)
    assert blocks["bench"] == pytest.approx(0.04)
    assert [name for name, _ in measure.noise_blocks(text)] == ["xcsa_core", "xbuffer", "bench"]
