#!/usr/bin/env python3
"""Edges, pulse counts, widths, INL, ENC and loop margins from the channel benches' raw files."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

ELECTRONS_PER_FC = 6241.509
PENALTY = 10


class RawFileError(ValueError):
    pass


def read_raw(path, vectors=None, plot=None):
    """The scale and the named vectors of one plot in an ngspice raw file, as numpy arrays.

    vectors None gives every vector of the plot as a list of (name, values). The scale is None
    for a plot without one (operating point, integrated noise).
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: empty raw file")

    # header; spicelib reads a file that ends inside its header as one without plots
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as err:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({err})") from None
    if len(raw.plots) != 1:
        raise RawFileError(f"{path}: expected one plot, found {len(raw.plots)}")
    name = raw.get_plot_name()
    if plot is not None and name.lower() != plot.lower():
        raise RawFileError(f"{path}: plot is {name!r}, expected {plot!r}")

    # size; spicelib skips bytes after the last plot's data that do not start a header
    content = path.read_bytes()
    marker = content.find(b"\nBinary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: not a binary raw file (set filetype=binary before write)")
    start = marker + len(b"\nBinary:\n")
    width = 16 if "complex" in raw.flags else 8
    expected = start + raw.nPoints * raw.nVariables * width
    if len(content) != expected:
        raise RawFileError(f"{path}: {len(content)} bytes where the header calls for {expected}")

    # data
    names = raw.get_trace_names()
    if len({n.lower() for n in names}) == len(names):
        try:
            columns = [np.asarray(raw.get_wave(n)) for n in names]
        except Exception as err:
            raise RawFileError(f"{path}: not a readable ngspice raw file ({err})") from None
    elif raw.nPoints == 1 and width == 8 and not raw.has_axis:
        # ngspice names both flicker sources of a PSP103 device alike in its noise summary, and
        # spicelib refuses repeated names, so that one-point plot is read here as it is laid out.
        row = np.frombuffer(content, dtype="<f8", offset=start)
        columns = [row[k : k + 1].copy() for k in range(len(names))]
    else:
        raise RawFileError(f"{path}: repeated vector names in a plot of {raw.nPoints} points")
    for vector, values in zip(names, columns):
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: vector {vector} is not finite")

    scale = None
    if raw.has_axis:
        scale = columns[0]
        if np.iscomplexobj(scale):
            if np.any(scale.imag != 0):
                raise RawFileError(f"{path}: complex scale {names[0]}")
            scale = scale.real
        if len(scale) < 2 or np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
            raise RawFileError(f"{path}: scale {names[0]} does not rise through two or more points")
        names, columns = names[1:], columns[1:]
    pairs = list(zip(names, columns))
    if vectors is None:
        return scale, pairs
    found = []
    for vector in vectors:
        match = [values for n, values in pairs if n.lower() == vector.lower()]
        if not match:
            raise RawFileError(f"{path}: no vector {vector} (has {', '.join(names)})")
        if len(match) > 1:
            raise RawFileError(f"{path}: vector {vector} occurs {len(match)} times")
        found.append(match[0])
    return scale, found


def read_tran(path, vector):
    t, (v,) = read_raw(path, [vector], plot="Transient Analysis")
    if np.iscomplexobj(v):
        raise RawFileError(f"{path}: {vector} is complex in a transient")
    return t, v


def read_ac(path, vectors):
    """Frequency and complex vectors of the raw file of an AC run."""
    freq, values = read_raw(path, vectors, plot="AC Analysis")
    return freq, [np.asarray(v, dtype=complex) for v in values]


def bare_name(name):
    """A vector's name without the v() or i() that ngspice puts around voltages and currents."""
    if name[:2].lower() in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_point(path, plot="Operating Point"):
    """The vectors of a one-point plot (operating point, integrated noise) as (bare name, value)."""
    _, pairs = read_raw(path, plot=plot)
    result = []
    for name, value in pairs:
        if value.shape != (1,) or np.iscomplexobj(value):
            raise RawFileError(f"{path}: {name} is not one real value")
        result.append((bare_name(name).lower(), float(value[0])))
    return result


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level upward (rising) or downward."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def count_pulses(rising_edges, hits, window=1e-6):
    """Answered hits plus PENALTY for every other rising edge.

    Each hit that should be answered takes at most one edge, the first in [hit, hit + window].
    Any further edge, inside a window or outside all of them, adds PENALTY, so that a lost hit
    and a spurious pulse never pass together.
    """
    edges = sorted(float(e) for e in rising_edges)
    used = set()
    answered = 0
    for hit in sorted(hits):
        for index, edge in enumerate(edges):
            if index not in used and hit <= edge <= hit + window:
                used.add(index)
                answered += 1
                break
    return answered + PENALTY * (len(edges) - len(used))


def hit_widths(t, v, level, hits, window=1e-6):
    """Width of the pulse that rises within the window after each hit; NaN where none does."""
    widths = []
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    for hit in hits:
        rise = rises[(rises >= hit) & (rises <= hit + window)]
        if len(rise) == 0:
            widths.append(math.nan)
            continue
        fall = falls[falls > rise[0]]
        widths.append(float(fall[0] - rise[0]) if len(fall) else math.nan)
    return widths


def inl_percent(charges, widths):
    """Largest deviation from the least-squares line, in % of the width at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if charges.shape != widths.shape or len(charges) < 3:
        raise ValueError("need matching charges and widths, three or more")
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise ValueError("every width must be a positive number")
    slope, offset = np.polyfit(charges, widths, 1)
    deviation = widths - (slope * charges + offset)
    return float(100 * np.max(np.abs(deviation)) / widths[np.argmax(charges)])


def enc_electrons(vrms, peak_volts, charge_fc):
    """ENC from the output noise and the peak response to a known charge."""
    if vrms <= 0 or peak_volts <= 0 or charge_fc <= 0:
        raise ValueError("noise, peak and charge must be positive")
    return vrms / (peak_volts / charge_fc) * ELECTRONS_PER_FC


def phase_margin(freq, loop_gain):
    """Phase margin in degrees, and the frequency, where the loop gain T last falls through unity.

    T is the return ratio of a negative-feedback loop, so it is positive where the loop gain is
    high. A loop that another, slower loop closes around (the ToT loop inside the baseline holder)
    has its gain rise from below unity, so the crossing that counts is the highest one.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise ValueError("loop gain never falls through unity")
    k = falls[-1] + 1
    weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    # phase followed continuously from the peak of |T| down to the crossing
    peak = int(np.argmax(magnitude[:k]))
    if loop_gain[peak].real <= 0:
        raise ValueError("loop gain is not negative feedback at its peak")
    phase = np.unwrap(np.angle(loop_gain[peak : k + 1]))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    phase_at = phase[-2] + weight * (phase[-1] - phase[-2])
    crossover = math.exp(math.log(freq[k - 1]) + weight * (math.log(freq[k]) - math.log(freq[k - 1])))
    return 180 - abs(math.degrees(phase_at)), crossover


def loop_gain(v_driver, v_load, i_probe):
    """Loop gain from a probe at a break: Middlebrook's double injection, both runs AC.

    Run 1 injects 1 V with the probe source from the driver side x to the load side y and gives
    v(x) and v(y). Run 2 injects 1 A into x with the source shorted and gives i_probe, the current
    through the probe source from y to x.
    """
    v_driver, v_load, i_probe = (np.asarray(x, dtype=complex) for x in (v_driver, v_load, i_probe))
    voltage_ratio = -v_driver / v_load
    current_ratio = -(1 + i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def linear_peak(freq, response, charge, tauc):
    """Peak of the small-signal response to an exponential current pulse, from an AC transfer.

    freq must be the uniform grid df, 2 df, ... of an AC run, and response the output for 1 A of
    input. The pulse carries the charge with decay tauc; its spectrum is charge / (1 + j w tauc).
    The value at DC is taken from the lowest point.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    step = freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("the AC run must be a uniform grid starting at its step")
    grid = np.concatenate([[0.0], freq])
    transfer = np.concatenate([[response[0]], response])
    spectrum = transfer * charge / (1 + 2j * math.pi * grid * tauc)
    points = 2 * (len(grid) - 1)
    wave = np.fft.irfft(spectrum, n=points) * points * step
    return float(np.max(np.abs(wave)))


def noise_values(path):
    """ngspice's integrated noise summary (the noise2 plot) from its raw file, by name.

    A name that occurs twice (the two flicker sources of a PSP103 device) is one entry, its
    values added in power.
    """
    values = {}
    for name, value in read_point(path, plot="Integrated Noise"):
        values[name] = math.hypot(values.get(name, 0.0), value)
    return values


def device_noise(values):
    """Total output noise and each device's rms total from the integrated noise summary."""
    values = {k: v for k, v in values.items() if k.startswith("onoise_total")}
    if "onoise_total" not in values:
        raise ValueError("no onoise_total in the noise summary")
    total = values.pop("onoise_total")
    if not total > 0:
        raise ValueError(f"onoise_total is {total}, not a positive noise")
    # ngspice's own device totals are wrong for OSDI devices, so each device's total is summed
    # here in power from the entries of its mechanisms (names that extend the device's name)
    names = list(values)
    devices = {}
    for name in names:
        parts = [m for m in names if m.startswith(name + "_")]
        if parts:
            devices[name[len("onoise_total_"):]] = math.sqrt(sum(values[m] ** 2 for m in parts))
    if not devices:
        raise ValueError("no per-device noise in the summary")
    return total, devices


def noise_contributors(values, count=6):
    """The largest device totals in the integrated noise summary, with their power shares."""
    total, devices = device_noise(values)
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:count]
    return total, [(n, v, (v / total) ** 2) for n, v in ranked]


def noise_blocks(values, top="xdut.xcore."):
    """Share of the output noise power of each cell instance under top, largest first.

    Devices outside top (the strip, the pins) go under "bench". Devices without their own
    mechanism entries are left out, so the shares can add up to a little under one.
    """
    total, devices = device_noise(values)
    blocks = {}
    for name, value in devices.items():
        path = name.split(".", 1)[1] if "." in name else name
        block = path[len(top):].split(".")[0] if path.startswith(top) else "bench"
        blocks[block] = blocks.get(block, 0.0) + (value / total) ** 2
    return sorted(blocks.items(), key=lambda item: -item[1])


def read_value(path, name):
    """One 'name = value' line of a file that the deck printed."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError:
                raise ValueError(f"{path}: unparsed value {line!r}") from None
    raise ValueError(f"{path}: no {name}")


# DC levels of the one working state, from the operating point of the analysis that gives a figure
LIVE_LEVELS = {
    "in_v": (0.1, 0.5),
    "amp_ua": (15.0, 70.0),
    "csaout_v": (0.4, 0.85),
    "totin_v": (0.4, 0.8),
    "totout_v": (0.3, 0.4),
}


def read_levels(path):
    """Every 'name = value' line of a file that the deck printed, as a dict."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    levels = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, sep, value = line.partition("=")
        if not sep:
            raise ValueError(f"{path}: unparsed line {line!r}")
        try:
            levels[key.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: unparsed value {line!r}") from None
    return levels


def dead_levels(levels):
    """The levels that lie outside the working state's windows; a missing level counts."""
    wrong = []
    for name, (low, high) in LIVE_LEVELS.items():
        value = levels.get(name)
        if value is None or not low <= value <= high:
            wrong.append(f"{name} = {value} (expected {low} to {high})")
    return wrong


def check_levels(label, levels):
    """Print the levels of one analysis and raise if they show a dead state."""
    print(f"levels of {label}: " + ", ".join(f"{k} = {v:.4g}" for k, v in levels.items()))
    wrong = dead_levels(levels)
    if wrong:
        raise ValueError(f"{label}: not the working state: " + "; ".join(wrong))


def check_state(paths, folder):
    """Check the levels that the deck printed after each analysis."""
    for path in paths:
        check_levels(path, read_levels(folder / path))


def baseline_shifts(paths, vector="xdut.totout"):
    """TOTOUT's shift from the first operating point in mV, for each later one, by leakage label.

    Each file is the raw file of one operating point, named after its leakage (baseline_5n.raw
    gives the label 5n), and holds TOTOUT and the levels of the working state.
    """
    if len(paths) < 2:
        raise ValueError("need the operating point without leakage and one or more with it")
    levels = []
    for path in paths:
        values = dict(read_point(path))
        if vector not in values:
            raise RawFileError(f"{path}: no vector {vector} (has {', '.join(values)})")
        check_levels(Path(path).name, {k: v for k, v in values.items() if k in LIVE_LEVELS})
        levels.append(values[vector])
    shifts = {}
    for path, level in zip(paths[1:], levels[1:]):
        label = Path(path).stem.rpartition("_")[2]
        if not label or label in shifts:
            raise ValueError(f"{path}: no leakage label of its own in the file name")
        shifts[label] = abs(level - levels[0]) * 1e3
    return shifts


def _vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SystemExit("measure: SIGNOFF_VDD is not set")
    return float(value)


def _hits(text):
    try:
        return [float(x) for x in text.split(",")]
    except ValueError:
        raise ValueError(f"unparsed hit times {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    pulses = sub.add_parser("pulses", help="count OUT pulses against the hits that must be answered")
    pulses.add_argument("file", help="raw file of the transient")
    pulses.add_argument("--hits", required=True, help="comma-separated hit times in seconds")
    linearity = sub.add_parser("linearity", help="widths of the hits in one file, rising in charge, and their INL")
    linearity.add_argument("file", help="raw file of the transient")
    linearity.add_argument("--hits", required=True, help="comma-separated hit times in seconds")
    fullscale = sub.add_parser("width", help="the longest width of the hits in one file")
    fullscale.add_argument("file", help="raw file of the transient")
    fullscale.add_argument("--hits", required=True, help="comma-separated hit times in seconds")
    for command in (pulses, linearity, fullscale):
        command.add_argument("--vector", default="v(out)", help="the output in the raw file")
    loop = sub.add_parser("loop", help="phase margin from the two AC runs of a loop probe")
    loop.add_argument("voltage_run", help="raw file of the voltage injection")
    loop.add_argument("current_run", help="raw file of the current injection")
    loop.add_argument("--driver", required=True, help="node on the driver side of the probe")
    loop.add_argument("--load", required=True, help="node on the load side of the probe")
    loop.add_argument("--probe", default="vprobe", help="the probe's voltage source")
    loop.add_argument("--state", action="append", default=[], help="levels printed after an AC run")
    enc = sub.add_parser("enc", help="ENC from .noise and the AC peak response, with the threshold in sigmas")
    enc.add_argument("ac_file", help="raw file of an AC run on a uniform grid, 1 A into IN")
    enc.add_argument("noise_file", help="raw file of ngspice's integrated noise summary")
    enc.add_argument("threshold_file", help="the threshold above VBL, printed by the deck")
    enc.add_argument("--output", default="v(xdut.totout)", help="the output in the AC raw file")
    enc.add_argument("--tauc", type=float, required=True)
    enc.add_argument("--state", action="append", default=[], help="levels printed after an analysis")
    baseline = sub.add_parser("baseline", help="TOTOUT's shift with leakage, from one operating point a file")
    baseline.add_argument("files", nargs="+", help="raw files, the one without leakage first")
    state = sub.add_parser("state", help="check the levels that the deck printed after each analysis")
    state.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        return _run(args, folder)
    except (OSError, ValueError) as err:
        print(f"measure: {err}", file=sys.stderr)
        return 2


def _run(args, folder):
    if args.command == "pulses":
        t, v = read_tran(folder / args.file, args.vector)
        hits = _hits(args.hits)
        edges = crossings(t, v, _vdd() / 2)
        print(f"rising_edges = {len(edges)}")
        print(f"pulses = {count_pulses(edges, hits)}")
    elif args.command in ("linearity", "width"):
        t, v = read_tran(folder / args.file, args.vector)
        hits = _hits(args.hits)
        widths = hit_widths(t, v, _vdd() / 2, hits)
        for index, width in enumerate(widths, 1):
            print(f"width_{index}_ns = {width * 1e9:.3f}")
        if any(math.isnan(w) for w in widths):
            print("measure: a hit gave no complete pulse", file=sys.stderr)
            return 1
        if args.command == "linearity":
            fractions = np.arange(1, len(widths) + 1) / len(widths)
            print(f"inl_pct = {inl_percent(fractions, widths):.4f}")
        else:
            print(f"width_ns = {max(widths) * 1e9:.3f}")
    elif args.command == "state":
        check_state(args.files, folder)
    elif args.command == "baseline":
        shifts = baseline_shifts([folder / f for f in args.files])
        for label, shift in shifts.items():
            print(f"shift_{label}_mv = {shift:.6g}")
        print(f"shift_mv = {max(shifts.values()):.6g}")
    elif args.command == "loop":
        check_state(args.state, folder)
        driver, load = (f"v({node})" for node in (args.driver, args.load))
        freq, (v_driver, v_load) = read_ac(folder / args.voltage_run, [driver, load])
        freq_i, (i_probe,) = read_ac(folder / args.current_run, [f"i({args.probe})"])
        if len(freq_i) != len(freq) or np.any(np.abs(freq_i - freq) > 1e-6 * freq):
            raise ValueError("the two AC runs have different frequencies")
        margin, crossover = phase_margin(freq, loop_gain(v_driver, v_load, i_probe))
        print(f"crossover_hz = {crossover:.4g}")
        print(f"pm_deg = {margin:.2f}")
    elif args.command == "enc":
        check_state(args.state, folder)
        freq, (response,) = read_ac(folder / args.ac_file, [args.output])
        charge = 1e-15
        peak = linear_peak(freq, response, charge, args.tauc)
        noise = noise_values(folder / args.noise_file)
        total, ranked = noise_contributors(noise)
        threshold = read_value(folder / args.threshold_file, "threshold")
        print(f"vrms_uv = {total * 1e6:.2f}")
        print(f"peak_mv_per_fc = {peak * 1e3:.4f}")
        print(f"enc_e = {enc_electrons(total, peak, 1.0):.1f}")
        print(f"threshold_sigma = {threshold / total:.3f}")
        print(f"noise at TOTOUT: {total * 1e6:.1f} uV rms, top contributors by power:")
        for name, value, share in ranked:
            print(f"  {name}: {value * 1e6:.1f} uV rms, {100 * share:.1f}%")
        print("by block:")
        for block, share in noise_blocks(noise):
            print(f"  {block}: {100 * share:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
