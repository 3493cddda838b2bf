#!/usr/bin/env python3
"""Long records of the channel, outside CI: linearity, pulse pair, hit train, ENC and overload."""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import crossings, hit_widths, inl_percent, read_tran
from model_bench import MODEL_DECK, FULL_SCALE, TAUC, THRESHOLD, VBL, SimulationError, card_text, compile_model, run_ngspice, \
    write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
CORNER = "tt"
SETTINGS = [(0, 0), (0, 1), (1, 0), (1, 1)]
RANGE_NAMES = {0: "coarse", 1: "fine"}
REQUIRED = ("gain", "id_coarse", "id_fine")
HIT_START = 2e-6
WITHIN = 5.0

# A train of 2000 hits cannot run at a 0.2 ns maximum step. Tight tolerances let the solver find
# the comparator's edges on its own: against a 0.1 ns step, widths at a 10 ns step are within
# 0.13 ns rms (0.9 ns at most) over 200 hits at 1 MHz, in a thirteenth of the time.
TRAIN_STEP = "10n"
TRAIN_OPTIONS = "trtol=0.1 reltol=1e-6 abstol=1e-15 vntol=1e-7"


class RecordError(RuntimeError):
    pass


# model parameters

def read_parameters(path):
    """Corner and model cards by (polarity, range) from the model bench's model_parameters.txt."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file (make the model bench's run first)")
    corner = None
    cards = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("corner"):
            key, sep, value = line.partition("=")
            if not sep or key.strip() != "corner" or not value.strip():
                raise ValueError(f"{path}: unparsed line {line!r}")
            corner = value.strip()
            continue
        label, sep, rest = line.partition(":")
        match = re.fullmatch(r"pol([01])_range([01])", label.strip())
        if not sep or not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        key = (int(match.group(1)), int(match.group(2)))
        if key in cards:
            raise ValueError(f"{path}: {label.strip()} given twice")
        card = {}
        for item in rest.split():
            name, sep, value = item.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not sep or not re.fullmatch(r"[a-z_][a-z0-9_]*", name) or not math.isfinite(number):
                raise ValueError(f"{path}: unparsed parameter {item!r} in {label.strip()}")
            card[name] = number
        missing = [name for name in REQUIRED if name not in card]
        if missing:
            raise ValueError(f"{path}: {label.strip()} has no {', '.join(missing)}")
        cards[key] = card
    if corner is None:
        raise ValueError(f"{path}: no corner line")
    if set(cards) != set(SETTINGS):
        raise ValueError(f"{path}: cards for {sorted(cards)}, expected all four POL and RANGE settings")
    return corner, cards


# model runs

def hit_lines(hits, sign, tauc=TAUC):
    """Strip hits as the hit subcircuit of the strip model makes them, without its grid source.

    The subcircuit's grid is a voltage source, one more unknown for every hit, which makes a
    train of 2000 hits slow.
    """
    return "\n".join(f"Ihit{k} 0 in EXP(0 {sign * q / (tauc + 0.15e-9):.6g} {t:.9g} 0.05n {t + 0.2e-9:.9g} {tauc:.6g})"
                      for k, (t, q) in enumerate(hits, 1))


class Model:
    """The compiled model in one run folder, with the extracted cards."""

    def __init__(self, folder, cards, reuse=False):
        self.reuse = reuse
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cards = cards
        self.osdi = compile_model(self.folder)
        write_spiceinit(self.folder, self.osdi)
        self.log = []

    def run(self, name, polarity, range_, hits, stop, step="0.2n", tauc=TAUC, options=""):
        deck = MODEL_DECK.format(
            root=ROOT, title=name, sign=1 - 2 * polarity, vdd=VDD, vbl=VBL, vth=VBL + THRESHOLD[range_],
            pol_level=VDD * polarity, range_level=VDD * range_, hits=hit_lines(hits, 1 - 2 * polarity, tauc),
            parameters=card_text(self.cards[(polarity, range_)]), osdi=self.osdi, stop=f"{stop:.9g}",
            options=f".options {options}" if options else "",
            step=step, name=name)
        # a run whose deck is unchanged is read again, not simulated, when asked to
        deck_file, raw = self.folder / f"{name}.spice", self.folder / f"{name}.raw"
        if not (self.reuse and deck_file.exists() and raw.exists() and deck_file.read_text() == deck):
            raw.unlink(missing_ok=True)
            run_ngspice(self.folder, name, deck, self.log)
        return read_tran(raw, "v(out)")

    def widths(self, name, polarity, range_, hits, stop, window=1e-6, **options):
        t, v = self.run(name, polarity, range_, hits, stop, **options)
        return hit_widths(t, v, VDD / 2, [h for h, _ in hits], window)


# results

def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow(["" if isinstance(x, float) and math.isnan(x) else
                             (f"{x:.6g}" if isinstance(x, float) else x) for x in row])


def write_summary(folder, lines):
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")


def footer(figure, command, source):
    figure.text(0.01, 0.005, f"{command} ({source})", fontsize=6, color="0.4", ha="left", va="bottom")


def save_plot(figure, path, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": f"tools/records.py, {command}"})


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def label(polarity, range_):
    return f"POL {polarity} {RANGE_NAMES[range_]}"


def percent(value):
    return "no pulse" if math.isnan(value) else f"{value:+.2f}%"


# linearity

def inl_deviation(charges, widths):
    """Deviation of each width from the least-squares line, in % of the width at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    widths = np.asarray(widths, dtype=float)
    inl = inl_percent(charges, widths)
    slope, offset = np.polyfit(charges, widths, 1)
    deviation = 100 * (widths - (slope * charges + offset)) / widths[np.argmax(charges)]
    return deviation, slope, offset, inl


def record_linearity(args, model):
    fractions = np.round(np.arange(args.lowest, 1.0 + 1e-9, args.step), 4)
    if len(fractions) < 40:
        raise RecordError(f"{len(fractions)} charges per setting, the record needs 40 or more")
    collections = [float(x) for x in args.tauc.split(",")]
    if TAUC not in collections:
        raise RecordError(f"the collection times must include {TAUC * 1e9:g} ns, which the plot shows")
    rows = []
    summary = [f"Full linearity, Verilog-A model at {CORNER}, {len(fractions)} charges per setting from "
               f"{fractions[0] * 100:g}% to 100% of full scale",
               "INL: straight line from 10% to 100% of full scale, largest deviation in % of the full-scale width"]
    results = {}
    for tauc in collections:
        summary += ["", f"tauc = {tauc * 1e9:g} ns"]
        for polarity, range_ in SETTINGS:
            charges = fractions * FULL_SCALE[range_]
            widths = []
            for k, charge in enumerate(charges):
                name = f"lin_pol{polarity}_range{range_}_{tauc * 1e9:g}ns_{k:02d}"
                widths.append(model.widths(name, polarity, range_, [(HIT_START, charge)], HIT_START + 1.5e-6,
                                           tauc=tauc)[0])
            widths = np.array(widths)
            span = fractions >= 0.1 - 1e-9
            if np.any(np.isnan(widths[span])):
                lost = ", ".join(f"{f * 100:g}%" for f in fractions[span][np.isnan(widths[span])])
                raise RecordError(f"{label(polarity, range_)}, {tauc * 1e9:g} ns: no pulse at {lost} of full scale")
            deviation, slope, offset, inl = inl_deviation(charges[span] * 1e15, widths[span] * 1e9)
            below = fractions[np.isnan(widths)]
            lowest = fractions[~np.isnan(widths)].min()
            if tauc == TAUC:
                results[(polarity, range_)] = (fractions, widths, span, deviation)
            full = dict(zip(fractions[span], deviation))
            for f, q, w in zip(fractions, charges, widths):
                rows.append([tauc * 1e9, polarity, range_, f"{f:.2f}", q * 1e15, w * 1e9, full.get(f, math.nan)])
            summary.append(f"{label(polarity, range_)}: INL {inl:.2f}%, gain {slope:.3f} ns/fC, offset {offset:.1f} ns, "
                           f"full-scale width {widths[-1] * 1e9:.1f} ns, lowest charge with a pulse "
                           f"{lowest * 100:g}% ({lowest * FULL_SCALE[range_] * 1e15:.2f} fC)"
                           + (f", none at {', '.join(f'{b * 100:g}%' for b in below)}" if len(below) else ""))
    write_csv(args.out / "linearity.csv", ["tauc_ns", "polarity", "range", "fraction", "charge_fc", "width_ns",
                                           "deviation_pct"], rows)
    write_summary(args.out, summary)

    if args.plot:
        plt = pyplot()
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
        for (polarity, range_), (fractions_, widths, span, deviation) in results.items():
            style = dict(color=f"C{range_}", linestyle="-" if polarity == 0 else "--")
            top.plot(fractions_ * 100, widths * 1e9, label=label(polarity, range_), **style)
            bottom.plot(fractions_[span] * 100, deviation, marker=".", markersize=3, **style)
        top.set_ylabel("width (ns)")
        top.legend(fontsize=7)
        top.grid(alpha=0.3)
        bottom.axhline(0, color="0.5", linewidth=0.5)
        bottom.set_ylabel("deviation from line (% of FS width)")
        bottom.set_xlabel("charge (% of full scale: 38 fC coarse, 9.5 fC fine)")
        bottom.grid(alpha=0.3)
        top.set_title(f"ToT width and INL, tauc = {TAUC * 1e9:g} ns, Verilog-A model, {CORNER}", fontsize=9)
        footer(figure, "make record-linearity", "model")
        figure.tight_layout(rect=(0, 0.02, 1, 1))
        save_plot(figure, args.plot, "make record-linearity")


# pulse pair

def run_folder(base, bench):
    """The one run folder of a bench in a signoff sim output folder."""
    found = sorted((Path(base) / "spec" / bench).glob(f"{CORNER}*"))
    if len(found) != 1:
        raise RecordError(f"{base}: expected one {bench} run at {CORNER}, found {len(found)}")
    return found[0]


def read_widths(folder):
    """Hit times and widths (NaN where no pulse) that the post of a transistor run wrote."""
    path = Path(folder) / "widths.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file (the transistor run or its post did not finish)")
    hits, widths = [], []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["hit_s", "width_ns"]:
            raise ValueError(f"{path}: header {header}, expected hit_s,width_ns")
        for row in reader:
            if len(row) != 2:
                raise ValueError(f"{path}: unparsed row {row}")
            try:
                hits.append(float(row[0]))
                widths.append(float(row[1]) * 1e-9 if row[1] else math.nan)
            except ValueError:
                raise ValueError(f"{path}: unparsed row {row}") from None
    if not hits:
        raise ValueError(f"{path}: no hits")
    return hits, widths


def record_pair(args, model):
    delays = [float(x) * 1e-6 for x in args.delays.split(",")]
    if len(delays) < 10:
        raise RecordError("the pulse pair needs ten or more spacings")
    small, large = args.charge, FULL_SCALE[0]
    rows = []
    changes = {}
    alone = {}
    for polarity in (0, 1):
        alone[polarity] = model.widths(f"pair_alone_pol{polarity}", polarity, 0, [(HIT_START, small)],
                                       HIT_START + 1.5e-6)[0]
        if math.isnan(alone[polarity]):
            raise RecordError(f"POL {polarity}: the {small * 1e15:g} fC hit alone gave no pulse")
        for k, delay in enumerate(delays):
            widths = model.widths(f"pair_pol{polarity}_{k:02d}", polarity, 0,
                                  [(HIT_START, large), (HIT_START + delay, small)], HIT_START + delay + 1.5e-6)
            change = 100 * (widths[1] / alone[polarity] - 1)
            changes[(polarity, delay)] = change
            rows.append(["model", polarity, delay * 1e6, widths[0] * 1e9, alone[polarity] * 1e9, widths[1] * 1e9, change])

    at_1us = [changes[(p, d)] for p in (0, 1) for d in delays if abs(d - 1e-6) < 1e-12]
    if len(at_1us) != 2:
        raise RecordError("the spacings must include 1 us")
    summary = [f"Pulse pair, coarse range: a {large * 1e15:g} fC hit, then {small * 1e15:g} fC after it, "
               f"tauc = {TAUC * 1e9:g} ns, Verilog-A model at {CORNER}",
               f"alone: POL 0 {alone[0] * 1e9:.2f} ns, POL 1 {alone[1] * 1e9:.2f} ns", ""]
    for delay in delays:
        summary.append(f"{delay * 1e6:5.2f} us: POL 0 {percent(changes[(0, delay)])}, "
                       f"POL 1 {percent(changes[(1, delay)])}")
    worst = max(abs(x) for x in at_1us)
    summary += ["", f"pulse_pair (stretch row, at 1 us, worst polarity): {worst:.2f}% against a limit of 5% "
                    f"({'met' if worst <= 5 else 'missed'})"]

    transistor = {}
    if args.transistors:
        folder = run_folder(args.transistors, "pair")
        hits, widths = read_widths(folder)
        if len(hits) != 5:
            raise ValueError(f"{folder}: expected 5 hits (alone, then two pairs), found {len(hits)}")
        if math.isnan(widths[0]):
            raise RecordError("transistors: the 4 fC hit alone gave no pulse")
        summary += ["", f"Transistors (schematic channel, extracted CSA core), {CORNER}, POL 0, "
                        f"records/baltot.toml bench pair: alone {widths[0] * 1e9:.2f} ns"]
        for index, delay in ((2, hits[2] - hits[1]), (4, hits[4] - hits[3])):
            change = 100 * (widths[index] / widths[0] - 1)
            transistor[delay] = change
            rows.append(["transistors", 0, delay * 1e6, widths[index - 1] * 1e9, widths[0] * 1e9,
                         widths[index] * 1e9, change])
            match = [d for d in delays if abs(d - delay) < 1e-9]
            if match:
                modelled = changes[(0, match[0])]
                summary.append(f"{delay * 1e6:.2f} us: transistors {percent(change)}, model {percent(modelled)}, "
                               f"model less transistors {modelled - change:+.2f} points")
            else:
                summary.append(f"{delay * 1e6:.2f} us: transistors {percent(change)} (no model run at this spacing)")
    write_csv(args.out / "pair.csv", ["source", "polarity", "delay_us", "first_width_ns", "alone_ns", "width_ns",
                                      "change_pct"], rows)
    write_summary(args.out, summary)

    if args.plot:
        plt = pyplot()
        figure, axis = plt.subplots(figsize=(6, 3.4))
        for polarity in (0, 1):
            axis.plot([d * 1e6 for d in delays], [changes[(polarity, d)] for d in delays], marker=".",
                      label=f"model, POL {polarity}")
        if transistor:
            axis.plot([d * 1e6 for d in transistor], list(transistor.values()), "ks", markersize=5,
                      label="transistors, POL 0")
        axis.axhspan(-5, 5, color="0.9", zorder=0)
        axis.axvline(1, color="0.6", linewidth=0.5)
        axis.set_xlabel("spacing after the 38 fC hit (us)")
        axis.set_ylabel("width change of the 4 fC hit (%)")
        axis.set_title(f"Pulse pair, coarse range, {CORNER}", fontsize=9)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
        footer(figure, "make record-pair", "model; transistors: schematic channel, extracted CSA core")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save_plot(figure, args.plot, "make record-pair")


# hit train

def poisson_train(rate, count, seed, low=0.1, high=1.0, start=HIT_START):
    """Hit times of a Poisson train and their charges in fractions of full scale, uniform in [low, high)."""
    if rate <= 0 or count < 1 or not 0 < low < high:
        raise ValueError("rate and count must be positive and 0 < low < high")
    generator = np.random.default_rng(seed)
    times = start + np.cumsum(generator.exponential(1 / rate, count))
    fractions = generator.uniform(low, high, count)
    return times, fractions


def pulses(t, v, level):
    """Rising and falling edges of the complete pulses; a pulse that is high at the end is left out."""
    rises = crossings(t, v, level, rising=True)
    falls = crossings(t, v, level, rising=False)
    falls = falls[falls > rises[0]] if len(rises) else falls[:0]
    count = min(len(rises), len(falls))
    rises, falls = rises[:count], falls[:count]
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise ValueError("edges do not alternate")
    return rises, falls


def classify_hits(hits, rises, falls, window):
    """Which pulse answers each hit.

    A hit answers with the first pulse that rises within the window after it, even when OUT was
    high at the hit (a hit late in a pulse can raise TOTOUT again just after the fall). A hit
    whose pulse an earlier hit already took, or that comes while OUT is high and raises no pulse
    of its own, is merged with the one before. Returns the status of each hit ('ok', 'merged' or 'none'), the
    index of its pulse (-1 without one) and the number of pulses that answer no hit.
    """
    hits = np.asarray(hits, dtype=float)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) != len(falls) or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise ValueError("rises and falls must alternate, one fall after each rise")
    if np.any(np.diff(hits) < 0):
        raise ValueError("hits must be in time order")
    status = []
    owner = np.full(len(hits), -1)
    taken = set()
    for i, hit in enumerate(hits):
        k = np.searchsorted(rises, hit, side="left")
        if k < len(rises) and rises[k] - hit <= window:
            if k in taken:
                status.append("merged")
            else:
                taken.add(k)
                owner[i] = k
                status.append("ok")
        elif k > 0 and falls[k - 1] > hit:
            status.append("merged")
        else:
            status.append("none")
    return status, owner, len(rises) - len(taken)


def alone_table(model, range_, polarity, fractions):
    """Widths and rise delays of single hits at these fractions of full scale, as the train runs them."""
    widths, delays = [], []
    for k, fraction in enumerate(fractions):
        hit = (HIT_START, fraction * FULL_SCALE[range_])
        t, v = model.run(f"train_alone_range{range_}_{k:02d}", polarity, range_, [hit], HIT_START + 2e-6,
                         step=TRAIN_STEP, options=TRAIN_OPTIONS)
        rises, falls = pulses(t, v, VDD / 2)
        if len(rises) != 1:
            raise RecordError(f"range {range_}: a single hit of {fraction * 100:g}% gave {len(rises)} pulses")
        widths.append(falls[0] - rises[0])
        delays.append(rises[0] - HIT_START)
    return np.array(widths), np.array(delays)


def record_train(args, model):
    rates = [float(x) for x in args.rates.split(",")]
    polarity = args.polarity
    table_fractions = np.linspace(0.1, 1.0, 46)
    rows = []
    hit_rows = []
    summary = [f"Hit train, Verilog-A model at {CORNER}, POL {polarity}: Poisson hits, seed {args.seed}, "
               f"{args.count} hits a train, charges uniform from 10% to 100% of full scale, tauc = {TAUC * 1e9:g} ns",
               "lost: no pulse of its own (merged: the hit's charge went into the pulse of the hit before it; "
               "none: no pulse rose within the window after it)",
               "width error of the answered hits against the same charge alone (interpolated in 46 single-hit runs)",
               ""]
    results = {}
    for range_ in (0, 1):
        alone, delay = alone_table(model, range_, polarity, table_fractions)
        window = 2 * float(delay.max())
        summary.append(f"{RANGE_NAMES[range_]}: single hits {alone.min() * 1e9:.1f} to {alone.max() * 1e9:.1f} ns wide, "
                       f"rising {delay.min() * 1e9:.1f} to {delay.max() * 1e9:.1f} ns after the hit; "
                       f"window {window * 1e9:.1f} ns")
        for rate, count in [(args.control_rate, args.control_count)] + [(r, args.count) for r in rates]:
            times, fractions = poisson_train(rate, count, args.seed)
            stop = times[-1] + 3e-6
            name = f"train_range{range_}_{rate / 1e3:g}k"
            hits = list(zip(times, fractions * FULL_SCALE[range_]))
            t, v = model.run(name, polarity, range_, hits, stop, step=TRAIN_STEP, options=TRAIN_OPTIONS)
            rises, falls = pulses(t, v, VDD / 2)
            status, owner, spurious = classify_hits(times, rises, falls, window)

            errors = []
            for i, (time, fraction) in enumerate(zip(times, fractions)):
                error = math.nan
                if status[i] == "ok":
                    k = owner[i]
                    width = falls[k] - rises[k]
                    error = 100 * (width / np.interp(fraction, table_fractions, alone) - 1)
                    errors.append(error)
                hit_rows.append([range_, rate, i, time * 1e6, fraction, status[i], error])
            errors = np.array(errors)
            merged = status.count("merged")
            none = status.count("none")
            lost = merged + none
            measured_rate = (count - 1) / (times[-1] - times[0])
            results[(range_, rate)] = (lost / count, errors)
            rows.append([range_, rate, count, measured_rate, lost, merged, none, spurious, 100 * lost / count,
                         float(np.mean(errors)), float(np.median(errors)), float(np.sqrt(np.mean(errors ** 2))),
                         float(np.percentile(np.abs(errors), 95)), 100 * float(np.mean(np.abs(errors) > WITHIN))])
            summary.append(f"  {rate / 1e3:6g} kHz ({count} hits, {measured_rate / 1e3:.1f} kHz drawn): "
                           f"lost {lost} ({100 * lost / count:.2f}%: {merged} merged, {none} none), "
                           f"{spurious} spurious; width error mean {np.mean(errors):+.2f}%, median {np.median(errors):+.2f}%, "
                           f"rms {np.sqrt(np.mean(errors ** 2)):.2f}%, 95% within {np.percentile(np.abs(errors), 95):.2f}%, "
                           f"beyond 5%: {100 * np.mean(np.abs(errors) > WITHIN):.2f}% of the answered hits")
            if spurious:
                summary.append(f"  note: {spurious} pulses answer no hit at {rate / 1e3:g} kHz")
    write_csv(args.out / "train.csv", ["range", "rate_hz", "hits", "drawn_rate_hz", "lost", "merged", "none",
                                       "spurious", "lost_pct", "error_mean_pct", "error_median_pct", "error_rms_pct", "error_p95_pct",
                                       "beyond_5pct_pct"], rows)
    write_csv(args.out / "train_hits.csv", ["range", "rate_hz", "hit", "time_us", "fraction", "status", "error_pct"],
              hit_rows)
    write_summary(args.out, summary)

    if args.plot:
        plt = pyplot()
        figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
        for range_ in (0, 1):
            lost = [100 * results[(range_, r)][0] for r in rates]
            median = [float(np.median(results[(range_, r)][1])) for r in rates]
            left.plot([r / 1e3 for r in rates], lost, marker="o", label=RANGE_NAMES[range_])
            right.plot([r / 1e3 for r in rates], median, marker="o", label=RANGE_NAMES[range_])
        for axis in (left, right):
            axis.set_xscale("log")
            axis.set_xticks([r / 1e3 for r in rates], [f"{r / 1e3:g}" for r in rates])
            axis.minorticks_off()
            axis.set_xlabel("mean hit rate (kHz)")
            axis.grid(alpha=0.3, which="both")
            axis.legend(fontsize=7)
        left.set_ylabel("hits lost (%)")
        right.axhspan(-WITHIN, WITHIN, color="0.9", zorder=0)
        right.set_ylabel("median width error (%)")
        figure.suptitle(f"Poisson hit train, {args.count} hits, 10-100% of full scale, POL {polarity}, model, {CORNER}",
                        fontsize=9)
        footer(figure, "make record-train", "model")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save_plot(figure, args.plot, "make record-train")


# ENC against Cdet

def read_figures(path):
    """Every 'name = number' line of a run log, by name; the last value of a name counts."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


STOP_WORDS = ("timestep too small", "simulation interrupted", "aborted", "no convergence", "error")


def read_enc_run(folder):
    """ENC and threshold sigma of one noise run, or the reason why it gave none."""
    logs = [folder / "run.log", folder / "post.log"]
    text = "\n".join(p.read_text(errors="replace") for p in logs if p.exists())
    if not text:
        return None, "no run log"
    figures = {}
    for path in logs:
        if path.exists():
            figures.update(read_figures(path))
    if "enc_e" in figures and math.isfinite(figures["enc_e"]) and figures["enc_e"] > 0:
        return figures, None
    lowered = text.lower()
    found = [w for w in STOP_WORDS if w in lowered]
    return None, "stopped: " + (", ".join(found) if found else "no enc_e in the log")


def record_enc(args):
    rows = []
    summary = [f"ENC against Cdet, an estimate from .noise (transistors: schematic channel, extracted CSA core), "
               f"{CORNER}, 20 nA leakage, the noise deck of sign-off through records/baltot.toml", ""]
    curves = {}
    failures = []
    for polarity, range_ in SETTINGS:
        base = args.runs / f"pol{polarity}_range{range_}"
        folders = sorted((base / "spec" / "noise").glob(f"{CORNER}_cdet_*"))
        if not folders:
            failures.append(f"{label(polarity, range_)}: no runs under {base}")
            summary.append(f"{label(polarity, range_)}: not run")
            continue
        points = []
        for folder in folders:
            match = re.match(rf"{CORNER}_cdet_([0-9.eE+-]+)_polarity_{polarity}(\.0)?_range_{range_}(\.0)?$", folder.name)
            if not match:
                raise ValueError(f"{folder}: run folder of another setting")
            cdet = float(match.group(1))
            figures, reason = read_enc_run(folder)
            if figures is None:
                failures.append(f"{label(polarity, range_)} at {cdet * 1e12:g} pF: {reason}")
                rows.append([polarity, range_, cdet * 1e12, math.nan, math.nan, reason])
                continue
            points.append((cdet, figures["enc_e"]))
            rows.append([polarity, range_, cdet * 1e12, figures["enc_e"], figures.get("threshold_sigma", math.nan), ""])
        points.sort()
        curves[(polarity, range_)] = points
        text = ", ".join(f"{c * 1e12:g} pF {e:.0f} e" for c, e in points)
        if len(points) >= 2:
            slope, offset = np.polyfit([c * 1e12 for c, _ in points], [e for _, e in points], 1)
            text += f"; straight line {offset:.0f} e + {slope:.1f} e/pF"
        summary.append(f"{label(polarity, range_)}: {text}")
    if failures:
        summary += ["", "runs without a figure:"] + [f"  {f}" for f in failures]
    rows.sort(key=lambda row: row[:3])
    write_csv(args.out / "enc.csv", ["polarity", "range", "cdet_pf", "enc_e", "threshold_sigma", "failure"], rows)
    write_summary(args.out, summary)

    if args.plot and curves:
        plt = pyplot()
        figure, axis = plt.subplots(figsize=(6, 3.4))
        for (polarity, range_), points in curves.items():
            if points:
                axis.plot([c * 1e12 for c, _ in points], [e for _, e in points], marker="o", markersize=3,
                          color=f"C{range_}", linestyle="-" if polarity == 0 else "--", label=label(polarity, range_))
        axis.plot([10], [1000], "kv", label="limit at 10 pF")
        axis.plot([25], [1800], "k^", markerfacecolor="none", label="stretch limit at 25 pF")
        axis.set_xlabel("Cdet (pF)")
        axis.set_ylabel("ENC (e- rms), estimate from .noise")
        axis.set_title(f"ENC against detector capacitance, 20 nA, {CORNER}", fontsize=9)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
        footer(figure, "make record-enc", "transistors: schematic channel, extracted CSA core")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save_plot(figure, args.plot, "make record-enc")
    if failures:
        raise RecordError(f"{len(failures)} ENC runs gave no figure (see {args.out / 'summary.txt'})")


# overload

OVERLOAD = {0: (380e-15, 4e-15), 1: (95e-15, 1e-15)}
SEQUENCE = (2e-6, 5e-6, 10e-6, 20e-6, 40e-6, 60e-6, 80e-6, 100e-6)


def recovery(delays, changes, within=WITHIN):
    """The first spacing from which every later small hit is within the bound of its width alone."""
    delays = list(delays)
    changes = list(changes)
    if len(delays) != len(changes) or not delays or list(delays) != sorted(delays):
        raise ValueError("need spacings in rising order, one change each")
    for k in range(len(delays)):
        if all(not math.isnan(c) and abs(c) <= within for c in changes[k:]):
            return delays[k]
    return math.nan


def record_overload(args, model):
    scan = [float(x) * 1e-6 for x in args.delays.split(",")]
    rows = []
    summary = [f"Overload: a 10x full-scale hit, then small hits after it, tauc = {TAUC * 1e9:g} ns, "
               f"Verilog-A model at {CORNER}",
               f"recovery: the first spacing from which every small hit is within {WITHIN:g}% of its width alone", ""]
    curves = {}
    for polarity, range_ in SETTINGS:
        large, small = OVERLOAD[range_]
        alone = model.widths(f"overload_alone_pol{polarity}_range{range_}", polarity, range_, [(HIT_START, small)],
                             HIT_START + 1.5e-6)[0]
        if math.isnan(alone):
            raise RecordError(f"{label(polarity, range_)}: the {small * 1e15:g} fC hit alone gave no pulse")
        # the transistor run's sequence, its small hits in one transient
        hits = [(HIT_START, large)] + [(HIT_START + d, small) for d in SEQUENCE]
        widths = model.widths(f"overload_seq_pol{polarity}_range{range_}", polarity, range_, hits,
                              HIT_START + SEQUENCE[-1] + 1.5e-6, window=1e-6)
        sequence = [100 * (w / alone - 1) for w in widths[1:]]
        # one small hit a run, at each spacing of the scan
        changes = []
        for k, delay in enumerate(scan):
            pair = model.widths(f"overload_pol{polarity}_range{range_}_{k:02d}", polarity, range_,
                                [(HIT_START, large), (HIT_START + delay, small)], HIT_START + delay + 1.5e-6)
            changes.append(100 * (pair[1] / alone - 1))
            rows.append(["model scan", polarity, range_, delay * 1e6, pair[0] * 1e9, alone * 1e9, pair[1] * 1e9,
                         changes[-1]])
        for delay, width, change in zip(SEQUENCE, widths[1:], sequence):
            rows.append(["model sequence", polarity, range_, delay * 1e6, widths[0] * 1e9, alone * 1e9, width * 1e9,
                         change])
        back = recovery(scan, changes)
        curves[(polarity, range_)] = (scan, changes)
        summary.append(f"{label(polarity, range_)}: {large * 1e15:g} fC gives {widths[0] * 1e9:.0f} ns; "
                       f"{small * 1e15:g} fC alone {alone * 1e9:.1f} ns; within {WITHIN:g}% from "
                       + (f"{back * 1e6:g} us" if not math.isnan(back) else "no spacing of the scan")
                       + "; sequence " + ", ".join(f"{d * 1e6:g} us {percent(c)}" for d, c in zip(SEQUENCE, sequence)))

    transistor = None
    if args.transistors:
        folder = run_folder(args.transistors, "overload")
        hits, widths = read_widths(folder)
        rises, falls = read_edges(folder)
        levels = read_levels(folder)
        if len(hits) != 2 + len(SEQUENCE) or len(levels) != len(hits):
            raise ValueError(f"{folder}: expected {2 + len(SEQUENCE)} hits with their levels, found {len(hits)}")
        alone = widths[0]
        if math.isnan(alone):
            raise RecordError("transistors: the 4 fC hit alone gave no pulse")
        delays = [h - hits[1] for h in hits[2:]]
        changes = [100 * (w / alone - 1) for w in widths[2:]]
        for delay, width, change in zip(delays, widths[2:], changes):
            rows.append(["transistors", 0, 0, delay * 1e6, widths[1] * 1e9, alone * 1e9, width * 1e9, change])
        back = recovery(delays, changes)

        # the overload pulse, which may outlast the run
        start = [r for r in rises if hits[1] <= r <= hits[1] + 1e-6]
        if not start:
            overload = "no pulse"
        else:
            end = [f for f in falls if f > start[0]]
            overload = (f"{(end[0] - start[0]) * 1e9:.0f} ns" if end else
                        f"OUT high from {(start[0] - hits[1]) * 1e9:.0f} ns after the hit to the end of the run "
                        f"({(hits[-1] - hits[1]) * 1e6 + 2:g} us after it)")
        high = [any(r < h < f for r, f in zip(rises, falls)) or (len(rises) > len(falls) and h > rises[-1])
                for h in hits[2:]]
        summary += ["", f"Transistors (schematic channel, extracted CSA core), {CORNER}, POL 0 coarse, "
                        f"records/baltot.toml bench overload: 380 fC gives {overload}; 4 fC alone {alone * 1e9:.1f} ns; "
                        "within 5% from " + (f"{back * 1e6:g} us" if not math.isnan(back) else "no spacing of the run"),
                    "TOTOUT ahead of each small hit, against VTH = VBL + 11 mV: "
                    + ", ".join(f"{d * 1e6:g} us {1e3 * (x - VBL):+.1f} mV" for d, x in zip(delays, levels[2:])),
                    "small hits: " + ", ".join(f"{d * 1e6:g} us " + ("OUT already high" if h else percent(c))
                                                for d, c, h in zip(delays, changes, high))]
        transistor = (delays, changes, high)

    write_csv(args.out / "overload.csv", ["source", "polarity", "range", "delay_us", "overload_width_ns", "alone_ns",
                                          "width_ns", "change_pct"], rows)
    write_summary(args.out, summary)

    if args.plot:
        plt = pyplot()
        figure, axis = plt.subplots(figsize=(6, 3.4))
        for (polarity, range_), (delays, changes) in curves.items():
            axis.plot([d * 1e6 for d in delays], changes, marker=".", color=f"C{range_}",
                      linestyle="-" if polarity == 0 else "--", label=f"model, {label(polarity, range_)}")
        if transistor:
            delays, changes, high = transistor
            shown = [(d, c) for d, c in zip(delays, changes) if not math.isnan(c)]
            if shown:
                axis.plot([d * 1e6 for d, _ in shown], [c for _, c in shown], "ks", markersize=5,
                          label="transistors, POL 0 coarse")
            stuck = [d * 1e6 for d, h in zip(delays, high) if h]
            if stuck:
                axis.plot(stuck, [2.5] * len(stuck), "kx", markersize=6,
                          label="transistors, POL 0 coarse: OUT still high")
        axis.axhspan(-WITHIN, WITHIN, color="0.9", zorder=0)
        axis.set_xscale("log")
        axis.set_xticks([1, 2, 5, 10, 20, 50, 100], ["1", "2", "5", "10", "20", "50", "100"])
        axis.minorticks_off()
        axis.set_xlabel("spacing after the 10x full-scale hit (us)")
        axis.set_ylabel("width change of the small hit (%)")
        axis.set_title(f"Overload recovery, 380 fC / 4 fC coarse, 95 fC / 1 fC fine, {CORNER}", fontsize=9)
        axis.legend(fontsize=6)
        axis.grid(alpha=0.3, which="both")
        footer(figure, "make record-overload", "model; transistors: schematic channel, extracted CSA core")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        save_plot(figure, args.plot, "make record-overload")


# post of the transistor runs

def post(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", VDD))
    hits = [float(x) for x in args.hits.split(",")]
    t, v = read_tran(folder / args.file, args.vector)
    widths = hit_widths(t, v, vdd / 2, hits)
    rises = crossings(t, v, vdd / 2)
    falls = crossings(t, v, vdd / 2, rising=False)
    write_csv(folder / "widths.csv", ["hit_s", "width_ns"], [[f"{h:.9g}", w * 1e9] for h, w in zip(hits, widths)])
    write_csv(folder / "edges.csv", ["edge", "time_s"],
              sorted([["rise", f"{x:.9g}"] for x in rises] + [["fall", f"{x:.9g}"] for x in falls],
                     key=lambda row: float(row[1])))
    if args.level:
        # the level just ahead of each hit
        _, level = read_tran(folder / args.file, args.level)
        write_csv(folder / "levels.csv", ["hit_s", "level_v"],
                  [[f"{h:.9g}", float(np.interp(h - 10e-9, t, level))] for h in hits])
    print(f"rising_edges = {len(rises)}")
    print(f"answered = {sum(not math.isnan(w) for w in widths)}")
    for index, width in enumerate(widths, 1):
        if not math.isnan(width):
            print(f"width_{index}_ns = {width * 1e9:.3f}")
    return 0


def read_edges(folder):
    """OUT's rising and falling edges that the post of a transistor run wrote."""
    path = Path(folder) / "edges.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file (the transistor run or its post did not finish)")
    rises, falls = [], []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["edge", "time_s"]:
            raise ValueError(f"{path}: header is not edge,time_s")
        for row in reader:
            if len(row) != 2 or row[0] not in ("rise", "fall"):
                raise ValueError(f"{path}: unparsed row {row}")
            try:
                (rises if row[0] == "rise" else falls).append(float(row[1]))
            except ValueError:
                raise ValueError(f"{path}: unparsed row {row}") from None
    return rises, falls


def read_levels(folder):
    path = Path(folder) / "levels.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["hit_s", "level_v"]:
        raise ValueError(f"{path}: header is not hit_s,level_v")
    try:
        return [float(level) for _, level in rows[1:]]
    except ValueError:
        raise ValueError(f"{path}: unparsed row") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    def record(name, help_text, delays=None):
        command = sub.add_parser(name, help=help_text)
        command.add_argument("--params", type=Path, help="model_parameters.txt of the model bench's run")
        command.add_argument("--out", type=Path, required=True, help="folder for the tables and the summary")
        command.add_argument("--plot", type=Path, help="PNG to draw")
        command.add_argument("--reuse", action="store_true", help="read the runs whose deck is unchanged again")
        if delays:
            command.add_argument("--delays", default=delays, help="spacings in us, comma-separated")
        return command

    linearity = record("linearity", "width and INL against charge, model")
    linearity.add_argument("--lowest", type=float, default=0.02, help="lowest charge, fraction of full scale")
    linearity.add_argument("--step", type=float, default=0.02, help="charge step, fraction of full scale")
    linearity.add_argument("--tauc", default="5e-9,10e-9,25e-9", help="collection times in s, comma-separated")
    pair = record("pair", "a 4 fC hit after a full-scale coarse hit, model",
                  "0.5,0.75,1,1.25,1.5,2,2.5,3,3.5,4,4.5,5")
    pair.add_argument("--charge", type=float, default=4e-15, help="charge of the second hit, C")
    pair.add_argument("--transistors", type=Path, help="signoff sim folder of the transistor pair run")
    train = record("train", "Poisson hit trains, model")
    train.add_argument("--rates", default="1e5,3e5,1e6", help="mean rates in Hz, comma-separated")
    train.add_argument("--count", type=int, default=2000, help="hits a train")
    train.add_argument("--seed", type=int, default=1)
    train.add_argument("--polarity", type=int, choices=(0, 1), default=0)
    train.add_argument("--control-rate", type=float, default=1e4, help="rate of the low-rate control train, Hz")
    train.add_argument("--control-count", type=int, default=200, help="hits of the control train")
    overload = record("overload", "small hits after a 10x full-scale hit, model",
                      "1,1.5,2,2.5,3,4,5,7,10,15,20,30,40,60,80,100")
    overload.add_argument("--transistors", type=Path, help="signoff sim folder of the transistor overload run")
    enc = sub.add_parser("enc", help="ENC against Cdet from the noise runs")
    enc.add_argument("--runs", type=Path, required=True, help="folder of the four signoff sim runs")
    enc.add_argument("--out", type=Path, required=True)
    enc.add_argument("--plot", type=Path)
    posting = sub.add_parser("post", help="widths of the hits of a transistor run, for its bench's post")
    posting.add_argument("file")
    posting.add_argument("--hits", required=True, help="comma-separated hit times in seconds")
    posting.add_argument("--vector", default="v(out)")
    posting.add_argument("--level", help="a vector whose level ahead of each hit is written to levels.csv")
    args = parser.parse_args(argv)

    try:
        if args.command == "post":
            return post(args)
        args.out.mkdir(parents=True, exist_ok=True)
        if args.command == "enc":
            record_enc(args)
            return 0
        if args.params is None:
            raise RecordError("--params is required")
        corner, cards = read_parameters(args.params)
        if corner != CORNER:
            raise RecordError(f"{args.params}: parameters of corner {corner}, the records run at {CORNER}")
        model = Model(args.out / "runs", cards, args.reuse)
        {"linearity": record_linearity, "pair": record_pair, "train": record_train,
         "overload": record_overload}[args.command](args, model)
    except (RecordError, SimulationError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
