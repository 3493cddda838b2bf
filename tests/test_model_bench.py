import math

import numpy as np
import pytest

import model_bench


def test_gain_of_a_known_line():
    charges = np.array([3.8, 15.2, 26.6, 38.0]) * 1e-15
    widths = (6.0 * charges * 1e15 + 40.0) * 1e-9
    assert model_bench.gain_per_fc(charges, widths) == pytest.approx(6.0, rel=1e-6)
    assert model_bench.gain_per_fc(charges[::-1], widths[::-1]) == pytest.approx(6.0, rel=1e-6)


def test_gain_rejects_a_lost_pulse():
    with pytest.raises(ValueError):
        model_bench.gain_per_fc([1e-15, 2e-15, 3e-15], [50e-9, math.nan, 150e-9])


def test_worst_error_in_both_orders():
    transistors = {(0, 0): 6.0, (1, 0): 6.0, (0, 1): 25.0}
    model = {(0, 0): 6.06, (1, 0): 5.7, (0, 1): 25.5}
    error, where = model_bench.worst_error(model, transistors)
    assert error == pytest.approx(5.0) and where == (1, 0)
    reordered = dict(reversed(list(model.items())))
    assert model_bench.worst_error(reordered, transistors) == (error, where)


def test_worst_error_needs_the_same_settings():
    with pytest.raises(ValueError):
        model_bench.worst_error({(0, 0): 6.0}, {(0, 0): 6.0, (1, 0): 6.0})


def test_step_time_of_a_falling_ramp():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.6 - np.clip((t - 20e-9) / 40e-9, 0, 1) * 0.12
    at, step = model_bench.step_time(t, v, 0, 100e-9)
    assert at == pytest.approx(40e-9, abs=0.2e-9)
    assert step == pytest.approx(-0.12)


# block-run extraction on signals with a known answer

from test_measure import write_tran


def test_gm1_of_a_known_drain_current():
    t = np.arange(0, 300e-9, 0.1e-9)
    start = 100e-9
    after = np.clip(t - start, 0, None)
    bump = 1e-3 * (1 - np.exp(-after / 2e-9)) * np.exp(-after / 40e-9)
    v_in = 0.22 + bump
    gm, gate_drain = 12e-3, 0.5e-12
    drain = 500e-6 + gm * bump + gate_drain * np.gradient(bump, t)
    assert model_bench.extract_gm1(t, v_in, drain, start, start + 100e-9) == pytest.approx(gm, rel=0.01)
    with pytest.raises(ValueError, match="does not rise"):
        model_bench.extract_gm1(t, v_in, 500e-6 - gm * bump, start, start + 100e-9)


def one_pole(freq, dc_gain, pole):
    return dc_gain / (1 + 1j * freq / pole)


def test_ota_gain_and_bandwidth_of_one_pole():
    freq = np.logspace(2, 9, 71)
    gain = one_pole(freq, 500, 300e3)
    result = model_bench.extract_ota(freq, -gain, np.ones_like(gain), np.zeros_like(gain))
    assert result["ota_gain"] == pytest.approx(500, rel=0.01)
    assert result["ota_gbw"] == pytest.approx(150e6, rel=0.01)
    # the injection is SENSE less VREF
    shifted = model_bench.extract_ota(freq, -gain * 0.5, np.full_like(gain, 0.7), np.full_like(gain, 0.2))
    assert shifted["ota_gbw"] == pytest.approx(150e6, rel=0.01)


def test_ota_that_does_not_invert_or_never_falls_fails():
    freq = np.logspace(2, 9, 71)
    gain = one_pole(freq, 500, 300e3)
    with pytest.raises(ValueError, match="not inverting"):
        model_bench.extract_ota(freq, gain, np.ones_like(gain), np.zeros_like(gain))
    flat = np.full_like(gain, 500)
    with pytest.raises(ValueError, match="does not fall"):
        model_bench.extract_ota(freq, -flat, np.ones_like(gain), np.zeros_like(gain))


def holder_signals(gout=18e-6, tail=5e-9, knee=0.06, offset=1.5e-3, sign=1):
    t = np.arange(0, 22e-6, 10e-9)
    level = np.zeros_like(t)
    for begin, end, step in model_bench.HOLDER_STEPS:
        level[(t >= begin) & (t < end)] = step
    rate = -tail / model_bench.HOLDER_CAP * np.tanh((level - offset) / knee)
    hold = 0.3 + np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(t))])
    current = 20e-9 - sign * gout * (hold - 0.3)
    return t, current, hold


def test_holder_of_known_gm_slew_knee_and_offset():
    t, current, hold = holder_signals()
    result = model_bench.extract_holder(t, current, hold)
    assert result["blh_gout"] == pytest.approx(18e-6, rel=0.01)
    assert result["blh_tail"] == pytest.approx(5e-9 * np.tanh(0.2 / 0.06), rel=0.01)
    assert result["blh_knee"] == pytest.approx(0.06, rel=0.03)
    assert result["blh_offset"] == pytest.approx(1.5e-3, abs=0.1e-3)
    t, current, hold = holder_signals(offset=-1.5e-3)
    assert model_bench.extract_holder(t, current, hold)["blh_offset"] == pytest.approx(-1.5e-3, abs=0.1e-3)


def test_holder_of_the_wrong_sign_fails():
    t, current, hold = holder_signals(sign=-1)
    with pytest.raises(ValueError, match="current falls"):
        model_bench.extract_holder(t, current, hold)


def pwl_points(text):
    values = [float(x) for x in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def tot_signals(id_=2.9e-6, knee=0.1, cf=0.7e-12, lag=8e-9, sign=1, shift=0.0):
    """A pair I_d tanh(v / knee) behind a first-order lag, Cf,tot, and a comparator of 2 mV hysteresis."""
    t = np.arange(0, 22e-6, 0.1e-9)
    fb = np.interp(t, *pwl_points(model_bench.fb_wave(model_bench.VBL)))
    lagged = np.empty_like(fb)
    lagged[0] = fb[0]
    decay = np.exp(-np.diff(t) / lag)
    for k in range(1, len(t)):
        lagged[k] = fb[k] + (lagged[k - 1] - fb[k]) * decay[k - 1]
    current = sign * id_ * np.tanh((lagged - model_bench.VBL - shift) / knee) + cf * np.gradient(fb, t)
    vth = model_bench.VBL + 0.011
    cmp = np.interp(t, [0, 2e-6, 12e-6, 22e-6], [vth - 0.01, vth - 0.01, vth + 0.01, vth - 0.01])
    out = np.zeros_like(t)
    high = False
    for k, v in enumerate(cmp):
        high = v > vth + 1e-3 if not high else v > vth - 1e-3
        out[k] = 1.2 if high else 0.0
    return t, current, fb, cmp, out, vth


def test_tot_pair_of_known_id_knee_cf_and_lag():
    t, current, fb, cmp, out, vth = tot_signals()
    result = model_bench.extract_tot(t, current, fb, cmp, out, 1.2, vth)
    assert result["id"] == pytest.approx(2.9e-6 * np.tanh(3), rel=0.01)
    assert result["knee"] == pytest.approx(0.1, abs=0.005)
    assert result["cftot"] == pytest.approx(0.7e-12, rel=0.02)
    assert result["lag"] == pytest.approx(8e-9, rel=0.05)
    assert result["cftot_ramp"] == pytest.approx(0.7e-12 - 2.9e-6 / 0.1 * 8e-9, rel=0.05)
    assert result["cftot_ramp_saturated"] == pytest.approx(0.7e-12, rel=0.05)
    assert result["cmp_offset"] == pytest.approx(0.0, abs=0.05e-3)
    assert result["cmp_hysteresis"] == pytest.approx(2e-3, abs=0.05e-3)


def test_tot_pair_far_from_a_tanh_fails():
    # a pair balanced 150 mV below VBL, as with a tail unit missing
    t, current, fb, cmp, out, vth = tot_signals(shift=-0.15)
    with pytest.raises(ValueError, match="no tanh"):
        model_bench.extract_tot(t, current, fb, cmp, out, 1.2, vth)


def test_tot_pair_of_the_wrong_sign_fails():
    t, current, fb, cmp, out, vth = tot_signals(sign=-1)
    with pytest.raises(ValueError, match="does not follow"):
        model_bench.extract_tot(t, current, fb, cmp, out, 1.2, vth)


def test_model_card_keeps_the_low_frequency_admittance():
    csa = {"gain_coarse": 19.9, "gain_fine": 20.0, "cf": 0.31e-12, "rf": 1.8e6, "in_level": 0.22,
           "csa_level": 0.67, "tau_buffer": 14e-9, "gm1": 12e-3, "csa_rise": 53e-9}
    tot = {0: {"id": 3e-6, "knee": 0.1, "cftot": 0.74e-12, "lag": -2e-9, "cmp_offset": 2e-4, "cmp_hysteresis": 2e-3},
           1: {"id": 0.75e-6, "knee": 0.1, "cftot": 0.19e-12, "lag": 15e-9}}
    holder = {"blh_gout": 18e-6, "blh_tail": 5e-9, "blh_cap": 8e-12, "blh_knee": 0.06, "blh_offset": 1e-3}
    ota = {"ota_gain": 450, "ota_gbw": 200e6}
    coarse, fine = model_bench.model_parameters({0: csa, 1: csa}, tot, holder, ota, 0)
    assert coarse["lag_coarse"] == 0 and coarse["cftot_coarse"] == pytest.approx(0.74e-12 + 30e-6 * 2e-9)
    assert coarse["lag_fine"] == pytest.approx(15e-9) and coarse["cftot_fine"] == pytest.approx(0.19e-12)
    assert coarse["gain"] == 19.9 and fine["gain"] == 20.0
    assert coarse["gm1"] == 12e-3 and coarse["blh_offset"] == 1e-3 and coarse["ota_gbw"] == 200e6


def test_block_run_raw_file_missing_garbled_or_short_of_a_vector_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_bench.load_gain_run(tmp_path / "gain_pol0.raw")
    (tmp_path / "tot_range0.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(ValueError):
        model_bench.load_tot_run(tmp_path / "tot_range0.raw", True)
    t = np.linspace(0, 1e-6, 11)
    vectors = {name: np.zeros(11) for name in ("i(etotin)", "v(fb)", "v(cmp)", "v(out)", "v(totin)", "v(totout)")}
    write_tran(tmp_path / "tot_range1.raw", t, vectors)
    assert len(model_bench.load_tot_run(tmp_path / "tot_range1.raw", False)[1]) == 6
    with pytest.raises(ValueError, match="eholder"):
        model_bench.load_tot_run(tmp_path / "tot_range1.raw", True)


def test_levels_out_of_range_missing_or_garbled_fail(tmp_path):
    windows = {"totout_v": (0.25, 0.45), "tail_ua": (4.0, 20.0)}
    (tmp_path / "state.txt").write_text("totout_v = 3.500000e-01\ntail_ua = 1.000000e+01\n")
    model_bench.check_live("ota", model_bench.read_levels(tmp_path / "state.txt"), windows)
    (tmp_path / "dead.txt").write_text("totout_v = 1.190000e+00\ntail_ua = 1.000000e+01\n")
    with pytest.raises(ValueError, match="totout_v"):
        model_bench.check_live("ota", model_bench.read_levels(tmp_path / "dead.txt"), windows)
    with pytest.raises(ValueError, match="tail_ua"):
        model_bench.check_live("ota", {"totout_v": 0.35}, windows)
    (tmp_path / "garbled.txt").write_text("totout_v 0.35\n")
    with pytest.raises(ValueError, match="unparsed"):
        model_bench.read_levels(tmp_path / "garbled.txt")
    with pytest.raises(FileNotFoundError):
        model_bench.read_levels(tmp_path / "none.txt")


def test_integral_runs_exactly_between_its_ends():
    # samples every 1 s, ends between them: v is 1 until 4 s and rises to 3 at 6 s
    t = np.arange(0.0, 9.0)
    v = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 2.0, 3.0, 3.0, 3.0])
    assert model_bench.integral_between(t, v, 0.5, 4.5) == pytest.approx(3.5 + 0.5 * (1 + 1.5) / 2)
    assert model_bench.integral_between(t, np.ones(9), 0.2, 7.7) == pytest.approx(7.5)
