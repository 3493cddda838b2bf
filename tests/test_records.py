import math

import numpy as np
import pytest

import records

VDD = 1.2


def waveform(pulses, stop, step=0.1e-9):
    """OUT as 0 / VDD with the given (rise, fall) pulses and 0.2 ns edges."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in pulses:
        v = np.maximum(v, VDD * np.clip(np.minimum((t - rise) / 0.2e-9 + 0.5, (fall - t) / 0.2e-9 + 0.5), 0, 1))
    return t, v


def classify(hits, pulses, stop, window=60e-9):
    t, v = waveform(pulses, stop)
    rises, falls = records.pulses(t, v, VDD / 2)
    return records.classify_hits(hits, rises, falls, window)


# Poisson train

def test_train_repeats_with_its_seed():
    first = records.poisson_train(3e5, 2000, seed=7)
    again = records.poisson_train(3e5, 2000, seed=7)
    other = records.poisson_train(3e5, 2000, seed=8)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


@pytest.mark.parametrize("rate", [1e5, 3e5, 1e6])
def test_train_rate_and_charges(rate):
    times, fractions = records.poisson_train(rate, 2000, seed=1)
    assert len(times) == 2000 and np.all(np.diff(times) > 0) and times[0] > records.HIT_START
    measured = (len(times) - 1) / (times[-1] - times[0])
    assert measured == pytest.approx(rate, rel=0.05)
    assert fractions.min() >= 0.1 and fractions.max() < 1.0
    assert np.mean(fractions) == pytest.approx(0.55, abs=0.02)


def test_train_rejects_a_bad_rate():
    with pytest.raises(ValueError):
        records.poisson_train(0, 100, seed=1)
    with pytest.raises(ValueError):
        records.poisson_train(1e5, 100, seed=1, low=0.5, high=0.2)


# lost hits

def test_every_hit_answered():
    hits = [1e-6, 3e-6, 5e-6]
    status, owner, spurious = classify(hits, [(h + 20e-9, h + 120e-9) for h in hits], 6e-6)
    assert status == ["ok", "ok", "ok"]
    assert list(owner) == [0, 1, 2] and spurious == 0


def test_known_losses():
    # 1 us answered; 1.05 us comes while OUT is high; 2 us and 2.005 us share one pulse that
    # rises after both; 3 us gives no pulse; 4 us answered; a pulse at 5 us answers nothing
    hits = [1e-6, 1.05e-6, 2e-6, 2.005e-6, 3e-6, 4e-6]
    pulses = [(1.02e-6, 1.3e-6), (2.02e-6, 2.4e-6), (4.03e-6, 4.1e-6), (5e-6, 5.1e-6)]
    status, owner, spurious = classify(hits, pulses, 6e-6)
    assert status == ["ok", "merged", "ok", "merged", "none", "ok"]
    assert list(owner) == [0, -1, 1, -1, -1, 2]
    assert status.count("merged") + status.count("none") == 3
    assert spurious == 1


def test_hit_late_in_a_pulse_raises_its_own():
    # the 1.29 us hit comes 10 ns before the fall and lifts TOTOUT again 20 ns after it
    hits = [1e-6, 1.29e-6, 1.305e-6]
    status, owner, spurious = classify(hits, [(1.02e-6, 1.3e-6), (1.32e-6, 1.4e-6)], 2e-6)
    assert status == ["ok", "ok", "merged"] and list(owner) == [0, 1, -1] and spurious == 0


def test_pulse_beyond_the_window_is_no_answer():
    status, owner, spurious = classify([1e-6], [(1.1e-6, 1.2e-6)], 2e-6, window=60e-9)
    assert status == ["none"] and spurious == 1
    status, _, spurious = classify([1e-6], [(1.05e-6, 1.2e-6)], 2e-6, window=60e-9)
    assert status == ["ok"] and spurious == 0


def test_pulse_high_at_the_end_is_left_out():
    t, v = waveform([(1e-6, 1.1e-6), (1.9e-6, 3e-6)], 2e-6)
    rises, falls = records.pulses(t, v, VDD / 2)
    assert len(rises) == 1 and falls[0] == pytest.approx(1.1e-6, abs=0.05e-9)


def test_classify_rejects_bad_edges():
    with pytest.raises(ValueError):
        records.classify_hits([1e-6], [1e-6, 2e-6], [1.5e-6], 60e-9)
    with pytest.raises(ValueError):
        records.classify_hits([2e-6, 1e-6], [1e-6], [1.5e-6], 60e-9)


# recovery and INL

def test_recovery_needs_every_later_hit_within():
    delays = [2e-6, 5e-6, 10e-6, 20e-6, 40e-6]
    assert records.recovery(delays, [-30, -4, 3, 1, 0.5]) == 5e-6
    assert records.recovery(delays, [-4, -30, 3, 1, 0.5]) == 10e-6
    assert records.recovery(delays, [math.nan, -4, 6, 1, 0.5]) == 20e-6
    assert math.isnan(records.recovery(delays, [0, 0, 0, 0, 8]))
    with pytest.raises(ValueError):
        records.recovery(delays[::-1], [0, 0, 0, 0, 0])


def test_inl_deviation_of_a_known_bump():
    charges = np.linspace(3.8, 38, 46)
    widths = 6.0 * charges + 70.0
    widths[20] += 3.0
    deviation, slope, _, inl = records.inl_deviation(charges, widths)
    assert slope == pytest.approx(6.0, rel=0.01)
    assert np.argmax(np.abs(deviation)) == 20
    assert inl == pytest.approx(np.max(np.abs(deviation)))
    assert inl == pytest.approx(100 * 3.0 * (1 - 1 / 46) / widths[-1], rel=0.02)


# inputs

CARD = "gain=19.9 id_coarse=2.95e-06 id_fine=7.4e-07 knee_coarse=0.103"


def write_parameters(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parameters_read(tmp_path):
    lines = ["corner = tt"] + [f"pol{p}_range{r}: {CARD}" for p, r in records.SETTINGS]
    corner, cards = records.read_parameters(write_parameters(tmp_path / "p.txt", lines))
    assert corner == "tt" and cards[(1, 0)]["id_fine"] == pytest.approx(7.4e-7)


@pytest.mark.parametrize("lines", [
    ["corner = tt"] + [f"pol{p}_range{r}: {CARD}" for p, r in records.SETTINGS[:3]],
    ["corner = tt"] + [f"pol{p}_range{r}: {CARD.replace('2.95e-06', '2.95e-0x')}" for p, r in records.SETTINGS],
    ["corner = tt"] + [f"pol{p}_range{r}: {CARD.replace('gain=19.9 ', '')}" for p, r in records.SETTINGS],
    [f"pol{p}_range{r}: {CARD}" for p, r in records.SETTINGS],
    ["corner = tt", "garbage"] + [f"pol{p}_range{r}: {CARD}" for p, r in records.SETTINGS],
    ["corner = tt"] + [f"pol{p}_range{r}: {CARD}" for p, r in records.SETTINGS] + [f"pol0_range0: {CARD}"],
])
def test_parameters_garbled(tmp_path, lines):
    with pytest.raises(ValueError):
        records.read_parameters(write_parameters(tmp_path / "p.txt", lines))


def test_parameters_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.read_parameters(tmp_path / "none.txt")
    assert records.main(["linearity", "--params", str(tmp_path / "none.txt"), "--out", str(tmp_path / "out")]) == 1


def test_parameters_of_another_corner(tmp_path):
    lines = ["corner = ss_hot"] + [f"pol{p}_range{r}: {CARD}" for p, r in records.SETTINGS]
    path = write_parameters(tmp_path / "p.txt", lines)
    assert records.main(["pair", "--params", str(path), "--out", str(tmp_path / "out")]) == 1


def test_transistor_widths(tmp_path):
    (tmp_path / "widths.csv").write_text("hit_s,width_ns\n2e-05,101.5\n2.5e-05,\n")
    hits, widths = records.read_widths(tmp_path)
    assert hits == [2e-5, 2.5e-5] and widths[0] == pytest.approx(101.5e-9) and math.isnan(widths[1])
    (tmp_path / "widths.csv").write_text("hit_s,width_ns\n2e-05,10x\n")
    with pytest.raises(ValueError):
        records.read_widths(tmp_path)
    (tmp_path / "widths.csv").write_text("time,width\n2e-05,101.5\n")
    with pytest.raises(ValueError):
        records.read_widths(tmp_path)
    with pytest.raises(FileNotFoundError):
        records.read_widths(tmp_path / "none")


def test_enc_run_figure_or_reason(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op finished successfully\n")
    (tmp_path / "post.log").write_text("vrms_uv = 1898.8\nenc_e = 1033.4\nthreshold_sigma = 5.793\n")
    figures, reason = records.read_enc_run(tmp_path)
    assert reason is None and figures["enc_e"] == pytest.approx(1033.4)
    (tmp_path / "post.log").unlink()
    (tmp_path / "run.log").write_text("Error: timestep too small; time = 2.1e-05\n")
    figures, reason = records.read_enc_run(tmp_path / ".")
    assert figures is None and "timestep too small" in reason
    figures, reason = records.read_enc_run(tmp_path / "none")
    assert figures is None and reason == "no run log"
