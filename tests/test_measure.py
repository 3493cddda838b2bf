import math
import shutil
import subprocess

import numpy as np
import pytest

import measure


def write_raw(path, plotname, columns):
    """A binary raw file as ngspice 45 writes it: header lines, then the points one after another.

    columns is a list of (name, type, values), the scale first where the plot has one. Values of
    a complex plot go out as real and imaginary doubles, the scale included.
    """
    data = [np.asarray(v) for _, _, v in columns]
    complex_plot = any(np.iscomplexobj(d) for d in data)
    lines = [
        "Title: test deck",
        "Date: Thu Dec 24 10:00:00  2026",
        "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_plot else 'real'}",
        f"No. Variables: {len(columns)}",
        f"No. Points: {len(data[0])}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind, _) in enumerate(columns)]
    lines.append("Binary:")
    table = np.column_stack([d.astype(complex if complex_plot else float) for d in data])
    if complex_plot:
        table = table.view(float)
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())
    return path


def write_tran(path, t, vectors):
    return write_raw(path, "Transient Analysis",
                     [("time", "time", t)] + [(n, "voltage", v) for n, v in vectors.items()])


def write_ac(path, freq, vectors):
    columns = [("frequency", "frequency grid=3", np.asarray(freq, dtype=complex))]
    columns += [(n, "current" if n.startswith("i(") else "voltage", np.asarray(v, dtype=complex))
                for n, v in vectors.items()]
    return write_raw(path, "AC Analysis", columns)


def write_point(path, values, plotname="Operating Point"):
    """values is a dict, or a list of pairs where a name repeats."""
    pairs = values.items() if isinstance(values, dict) else values
    kinds = {"v": "voltage", "i": "current"}
    columns = [(n, kinds.get(n[0], "notype") if n[1:2] == "(" else "notype", [v]) for n, v in pairs]
    return write_raw(path, plotname, columns)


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


def test_noise_contributors_rank_devices():
    values = {
        "onoise_total": 5e-4,
        "onoise_total_r1": 4e-4, "onoise_total_r1_thermal": 4e-4,
        "onoise_total_m1": 3e-4, "onoise_total_m1_flicker": 1e-4, "onoise_total_m1_idid": 2.8e-4,
    }
    total, ranked = measure.noise_contributors(values)
    assert total == 5e-4
    assert [name for name, _, _ in ranked] == ["r1", "m1"]
    assert ranked[0][2] == pytest.approx(0.64)
    with pytest.raises(ValueError):
        measure.noise_contributors({"inoise_total": 1e-9})


def test_pulse_command_counts_from_a_file(tmp_path, monkeypatch, capsys):
    t, v = square_pulses([5.2e-6, 10.2e-6, 45.2e-6], [50e-9, 300e-9, 200e-9], step=5e-9, stop=47e-6)
    write_tran(tmp_path / "out.raw", t, {"v(out)": v})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["pulses", "out.raw", "--hits", "5e-6,10e-6,45e-6"]) == 0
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
    values = {
        "onoise_total": 5e-4,
        "onoise_total_n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos": 9,
        "onoise_total_n.xdut.xcore.xcsa_core.xm1.nsg13_lv_nmos_idid": 3e-4,
        "onoise_total_n.xdut.xcore.xbuffer.xa1.nsg13_lv_nmos": 9,
        "onoise_total_n.xdut.xcore.xbuffer.xa1.nsg13_lv_nmos_idid": 2e-4,
        "onoise_total_n.xdut.xcore.xbuffer.xa2.nsg13_lv_nmos": 9,
        "onoise_total_n.xdut.xcore.xbuffer.xa2.nsg13_lv_nmos_idid": 2e-4,
        "onoise_total_r.xstrip.rshot": 1e-4, "onoise_total_r.xstrip.rshot_thermal": 1e-4,
    }
    blocks = dict(measure.noise_blocks(values))
    assert blocks["xcsa_core"] == pytest.approx(0.36)
    assert blocks["xbuffer"] == pytest.approx(0.32)
    assert blocks["bench"] == pytest.approx(0.04)
    assert [name for name, _ in measure.noise_blocks(values)] == ["xcsa_core", "xbuffer", "bench"]


# raw files

def run(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    code = measure.main(argv)
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and " " not in name.strip():
            figures[name.strip()] = float(value)
    return code, figures, err


def ramped_pulses(starts, widths, step=1e-9, stop=30e-6, edge=2e-9):
    """OUT with 2 ns linear edges, on an uneven time grid as a transient gives."""
    t = np.unique(np.concatenate([np.arange(0, stop, 7 * step),
                                  *[np.arange(s - 5e-9, s + w + 5e-9, step) for s, w in zip(starts, widths)]]))
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v = v + 1.2 * (rise - fall)
    return t, v


def test_widths_from_a_raw_pulse_train(tmp_path, monkeypatch, capsys):
    # half height is 1 ns into each 2 ns edge, so each width is exact
    t, v = ramped_pulses([20.1e-6, 24.1e-6], [120e-9, 310e-9])
    write_tran(tmp_path / "out.raw", t, {"v(out)": v})
    code, figures, _ = run(tmp_path, monkeypatch, capsys, ["width", "out.raw", "--hits", "20e-6,24e-6"])
    assert code == 0
    assert figures["width_1_ns"] == pytest.approx(120, abs=0.01)
    assert figures["width_2_ns"] == pytest.approx(310, abs=0.01)
    assert figures["width_ns"] == pytest.approx(310, abs=0.01)


def test_longest_width_in_either_order(tmp_path, monkeypatch, capsys):
    for widths in ([120e-9, 310e-9], [310e-9, 120e-9]):
        t, v = ramped_pulses([20.1e-6, 24.1e-6], widths)
        write_tran(tmp_path / "out.raw", t, {"v(out)": v})
        code, figures, _ = run(tmp_path, monkeypatch, capsys, ["width", "out.raw", "--hits", "20e-6,24e-6"])
        assert code == 0
        assert figures["width_ns"] == pytest.approx(310, abs=0.01)


def test_inverted_output_is_not_the_pulse_train(tmp_path, monkeypatch, capsys):
    # with the sign of OUT swapped the widths become the gaps between the pulses
    t, v = ramped_pulses([20.1e-6, 24.1e-6], [120e-9, 310e-9])
    write_tran(tmp_path / "out.raw", t, {"v(out)": 1.2 - v})
    code, figures, _ = run(tmp_path, monkeypatch, capsys, ["width", "out.raw", "--hits", "20e-6,24e-6"])
    assert code != 0 or figures["width_1_ns"] > 1000


def test_linearity_from_a_raw_pulse_train(tmp_path, monkeypatch, capsys):
    hits = 20e-6 + 4e-6 * np.arange(10)
    widths = 30e-9 * np.arange(1, 11) + 20e-9
    widths[4] += 3e-9
    t, v = ramped_pulses(hits + 0.1e-6, widths, stop=58e-6)
    write_tran(tmp_path / "out.raw", t, {"v(out)": v})
    argv = ["linearity", "out.raw", "--hits", ",".join(f"{h:.7g}" for h in hits)]
    code, figures, _ = run(tmp_path, monkeypatch, capsys, argv)
    assert code == 0
    assert figures["width_5_ns"] == pytest.approx(173, abs=0.01)
    fractions = np.arange(1, 11) / 10
    assert figures["inl_pct"] == pytest.approx(measure.inl_percent(fractions, widths), abs=1e-3)
    assert 0.5 < figures["inl_pct"] < 1.0


def test_complex_ac_vector_keeps_magnitude_and_phase(tmp_path):
    freq = np.logspace(3, 9, 61)
    value = 2.5 * np.exp(1j * np.radians(-60)) * np.ones(61)
    write_ac(tmp_path / "ac.raw", freq, {"v(out)": value, "i(vprobe)": -1j * value})
    f, (v, i) = measure.read_ac(tmp_path / "ac.raw", ["v(out)", "i(vprobe)"])
    assert f == pytest.approx(freq)
    assert np.abs(v) == pytest.approx(2.5)
    assert np.degrees(np.angle(v)) == pytest.approx(-60)
    assert np.degrees(np.angle(i)) == pytest.approx(-150)


def test_loop_command_from_raw_probe_runs(tmp_path, monkeypatch, capsys):
    freq = np.logspace(1, 10, 2000)
    expected, v_driver, v_load, i_probe = synthetic_probe_runs(freq, 1000.0, 1e4, 1e7)
    write_ac(tmp_path / "voltage.raw", freq, {"v(a)": v_driver, "v(b)": v_load})
    write_ac(tmp_path / "current.raw", freq, {"i(vprobe)": i_probe})
    (tmp_path / "state.txt").write_text(LIVE)
    argv = ["loop", "voltage.raw", "current.raw", "--driver", "a", "--load", "b", "--state", "state.txt"]
    code, figures, _ = run(tmp_path, monkeypatch, capsys, argv)
    assert code == 0
    margin, _ = measure.phase_margin(freq, expected)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert 45 < figures["pm_deg"] < 65
    # the two sides swapped read as positive feedback or as another loop
    swapped = ["loop", "voltage.raw", "current.raw", "--driver", "b", "--load", "a"]
    code, figures, _ = run(tmp_path, monkeypatch, capsys, swapped)
    assert code != 0 or abs(figures["pm_deg"] - margin) > 5


def test_enc_command_from_raw_files(tmp_path, monkeypatch, capsys):
    step = 1e5
    freq = np.arange(1, 40001) * step
    response = 1e5 / (1 + 2j * np.pi * freq * 1e-7)
    write_ac(tmp_path / "ac.raw", freq, {"v(xdut.totout)": response})
    write_point(tmp_path / "noise.raw", [
        ("v(onoise_total_r.xdut.xcore.r1_thermal)", 8e-5), ("amp_ua", 33.0),
        ("v(onoise_total)", 1e-4),
        ("v(onoise_total_r.xdut.xcore.r1)", 8e-5),
        ("v(onoise_total_m.xstrip.m2)", 9.9), ("v(onoise_total_m.xstrip.m2_idid)", 3.6e-5),
        ("v(onoise_total_m.xstrip.m2_flicker)", 0.0), ("v(onoise_total_m.xstrip.m2_flicker)", 4.8e-5),
        ("i(inoise_total_m.xstrip.m2_flicker)", 1e-9), ("i(inoise_total_m.xstrip.m2_flicker)", 2e-9),
    ], plotname="Integrated Noise")
    (tmp_path / "threshold.txt").write_text("threshold = 7.000000e-03\n")
    argv = ["enc", "ac.raw", "noise.raw", "threshold.txt", "--tauc", "5e-9"]
    code, figures, _ = run(tmp_path, monkeypatch, capsys, argv)
    assert code == 0
    # 100 uV against the 0.854 mV peak of 1 fC into 1 pF || 100 kOhm
    assert figures["peak_mv_per_fc"] == pytest.approx(0.854, rel=0.01)
    assert figures["enc_e"] == pytest.approx(1e-4 / 0.854e-3 * 6241.5, rel=0.01)
    assert figures["threshold_sigma"] == pytest.approx(70.0)
    # both flicker entries count: m2 is 60 uV rms, 36% of the power, with r1 at 64%
    values = measure.noise_values(tmp_path / "noise.raw")
    total, ranked = measure.noise_contributors(values)
    assert [(name, round(share, 4)) for name, _, share in ranked] == [("r.xdut.xcore.r1", 0.64), ("m.xstrip.m2", 0.36)]


# as ngspice writes an op plot: its first vector ahead, and levels let from voltages as voltages
LEVELS = {"v(vbl_src)": 0.35, "in_v": 0.222, "amp_ua": 33.0, "v(csaout_v)": 0.718, "v(totin_v)": 0.561,
          "v(totout_v)": 0.35}


def test_baseline_shift_takes_the_largest_in_either_order(tmp_path, monkeypatch, capsys):
    levels = LEVELS
    for shifted in ([0.3501, 0.3492], [0.3492, 0.3501]):
        write_point(tmp_path / "baseline_0n.raw", {"v(xdut.totout)": 0.35, **levels})
        write_point(tmp_path / "baseline_5n.raw", {"v(xdut.totout)": shifted[0], **levels})
        write_point(tmp_path / "baseline_20n.raw", {"v(xdut.totout)": shifted[1], **levels})
        argv = ["baseline", "baseline_0n.raw", "baseline_5n.raw", "baseline_20n.raw"]
        code, figures, _ = run(tmp_path, monkeypatch, capsys, argv)
        assert code == 0
        assert figures["shift_5n_mv"] == pytest.approx(abs(shifted[0] - 0.35) * 1e3)
        assert figures["shift_20n_mv"] == pytest.approx(abs(shifted[1] - 0.35) * 1e3)
        assert figures["shift_mv"] == pytest.approx(0.8)


def test_baseline_with_a_dead_state_fails(tmp_path, monkeypatch, capsys):
    write_point(tmp_path / "baseline_0n.raw", {"v(xdut.totout)": 0.35, **LEVELS})
    write_point(tmp_path / "baseline_5n.raw", {"v(xdut.totout)": 1.19, **LEVELS, "v(totout_v)": 1.19})
    code, _, err = run(tmp_path, monkeypatch, capsys, ["baseline", "baseline_0n.raw", "baseline_5n.raw"])
    assert code != 0
    assert "totout_v" in err


def good_tran(tmp_path):
    t, v = ramped_pulses([20.1e-6], [120e-9], stop=21e-6)
    return write_tran(tmp_path / "out.raw", t, {"v(out)": v})


def test_raw_file_missing_empty_or_without_the_vector_fails(tmp_path, monkeypatch, capsys):
    argv = ["width", "out.raw", "--hits", "20e-6"]
    code, _, err = run(tmp_path, monkeypatch, capsys, argv)
    assert code != 0 and "no such file" in err
    (tmp_path / "out.raw").write_bytes(b"")
    code, _, err = run(tmp_path, monkeypatch, capsys, argv)
    assert code != 0 and "empty" in err
    good_tran(tmp_path)
    code, _, err = run(tmp_path, monkeypatch, capsys, argv + ["--vector", "v(outb)"])
    assert code != 0 and "no vector v(outb)" in err


@pytest.mark.parametrize("cut", [40, 200, 1000, 8])
def test_truncated_raw_file_fails(tmp_path, monkeypatch, capsys, cut):
    # cut inside the header (40 and 200 bytes kept) or inside the data (1000 or 8 bytes lost)
    data = good_tran(tmp_path).read_bytes()
    kept = data[:cut] if cut in (40, 200) else data[:-cut]
    (tmp_path / "out.raw").write_bytes(kept)
    code, _, err = run(tmp_path, monkeypatch, capsys, ["width", "out.raw", "--hits", "20e-6"])
    assert code != 0 and "out.raw" in err


def test_garbled_raw_file_fails(tmp_path, monkeypatch, capsys):
    argv = ["width", "out.raw", "--hits", "20e-6"]
    data = good_tran(tmp_path).read_bytes()
    garbled = [
        b"0 0.0\n1e-9 1.2\n" * 20,
        data.replace(b"No. Points:", b"No. Pointz:"),
        data.replace(b"No. Variables: 2", b"No. Variables: x"),
        data + b"trailing bytes of another write",
        bytes(range(256)) * 4,
    ]
    for text in garbled:
        (tmp_path / "out.raw").write_bytes(text)
        code, _, err = run(tmp_path, monkeypatch, capsys, argv)
        assert code != 0 and "out.raw" in err


def test_raw_file_of_another_plot_or_with_nan_fails(tmp_path):
    write_point(tmp_path / "op.raw", {"v(out)": 0.6})
    with pytest.raises(measure.RawFileError, match="Operating Point"):
        measure.read_tran(tmp_path / "op.raw", "v(out)")
    # a noise run that never ran leaves setplot on the op plot, and write all then saves that one
    with pytest.raises(measure.RawFileError, match="Integrated Noise"):
        measure.noise_values(tmp_path / "op.raw")
    t = np.linspace(0, 1e-6, 11)
    v = np.zeros(11)
    v[5] = math.nan
    write_tran(tmp_path / "nan.raw", t, {"v(out)": v})
    with pytest.raises(measure.RawFileError, match="not finite"):
        measure.read_tran(tmp_path / "nan.raw", "v(out)")
    write_tran(tmp_path / "back.raw", t[::-1], {"v(out)": np.zeros(11)})
    with pytest.raises(measure.RawFileError, match="does not rise"):
        measure.read_tran(tmp_path / "back.raw", "v(out)")


DECK = """raw file test
Vout out 0 PULSE(0 1.2 1u 2n 2n 198n 1u 3)
Rout out 0 1k
Vac in 0 DC 0 AC 1
Rin in mid 1k
Cmid mid 0 1n
.control
set filetype=binary
tran 1n 4u
write tran.raw v(out)
ac lin 10 100k 1meg
write ac.raw v(mid)
noise v(mid) Vac dec 20 10 10g 1
setplot noise2
write noise.raw all
.endc
.end
"""


def test_raw_files_that_ngspice_writes(tmp_path, monkeypatch, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to make the raw files of this test"
    (tmp_path / "deck.cir").write_text(DECK)
    subprocess.run([ngspice, "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    # three pulses 1 us apart, 200 ns wide from half height to half height
    code, figures, _ = run(tmp_path, monkeypatch, capsys, ["width", "tran.raw", "--hits", "0.9e-6,1.9e-6,2.9e-6"])
    assert code == 0
    for k in (1, 2, 3):
        assert figures[f"width_{k}_ns"] == pytest.approx(200, abs=0.5)
    freq, (mid,) = measure.read_ac(tmp_path / "ac.raw", ["v(mid)"])
    expected = 1 / (1 + 2j * np.pi * freq * 1e-6)
    assert np.abs(mid) == pytest.approx(np.abs(expected), rel=1e-6)
    assert np.angle(mid) == pytest.approx(np.angle(expected), rel=1e-6)
    # kT/C of 1 nF, all of it from Rin
    noise = measure.noise_values(tmp_path / "noise.raw")
    total, devices = measure.device_noise(noise)
    assert total == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-9), rel=0.01)
    assert devices["rin"] == pytest.approx(total, rel=1e-6)
