#!/usr/bin/env python3
"""The channel's datasheet, doc/datasheet.md and its plots, from signoff run folders."""
import argparse
import csv
import dataclasses
import datetime
import fnmatch
import hashlib
import itertools
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
FULL_SCALE_FC = {0: 38.0, 1: 9.5}
RANGE_NAMES = {0: "coarse", 1: "fine"}
GENERATOR = "tools/datasheet.py (make datasheet)"


class DatasheetError(ValueError):
    pass


# configuration

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = None
    samples: int = 0
    statistic: str = "worst"
    at: dict = None

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def printed_name(self):
        return self.figure.split(".", 1)[1]

    def points(self):
        """The conditions of each run that the row takes at one corner, from its at table."""
        table = self.at or {}
        names = sorted(table)
        choices = [table[name] if isinstance(table[name], list) else [table[name]] for name in names]
        return [dict(zip(names, map(float, combination))) for combination in itertools.product(*choices)]

    def margin(self, value):
        bars = [(1, self.minimum), (-1, self.maximum)]
        return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0.0)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.minimum == self.maximum:
            return f"exactly {self.minimum:g}{unit}"
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}{unit}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}{unit}")
        text = " and ".join(words) or "none"
        return text + f" ({self.statistic})" * (self.statistic != "worst")


@dataclasses.dataclass
class Config:
    path: Path
    rows: list
    corners: list


def load_config(path):
    """Rows and corners of a signoff configuration, those of the files that it includes first."""
    path = Path(path)
    tables = []

    def read(file):
        if not file.exists():
            raise DatasheetError(f"{file}: no such configuration")
        table = tomllib.loads(file.read_text())
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(ROOT / name if not Path(name).is_absolute() else Path(name))
        tables.append(table)

    read(path)
    rows, corners = [], []
    for table in tables:
        for entry in table.get("spec", []):
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("about", ""), entry.get("stretch", False),
                            entry.get("corners"), entry.get("samples", 0), entry.get("statistic", "worst"),
                            entry.get("at")))
        corners += table.get("corner", [])
    if not rows or not corners:
        raise DatasheetError(f"{path}: no [[spec]] rows or no [[corner]] entries")
    return Config(path, rows, corners)


# values.csv

@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: "Run" = None
    # set for a figure read from a run's logs, where values.csv holds none
    source: str = None

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def point(self):
        """The run's conditions without the statistic that a samples row adds after a comma."""
        return self.where.split(",")[0].strip()

    def conditions(self):
        pairs = {}
        for word in self.point.split()[1:]:
            name, sep, text = word.partition("=")
            if not sep:
                raise DatasheetError(f"unparsed condition {word!r} in {self.where!r}")
            pairs[name] = float(text) if re.fullmatch(r"[-+0-9.eE]+", text) else text
        return pairs


def read_values(path, empty=False):
    """Every figure of a values.csv, as signoff writes it.

    A sim of benches that no row uses (psrr) writes the header alone, which empty allows.
    """
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header is None:
            raise DatasheetError(f"{path}: empty file")
        missing = [name for name in VALUE_COLUMNS if name not in header]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
        index = {name: header.index(name) for name in VALUE_COLUMNS}
        values = []
        for number, line in enumerate(table, 2):
            if len(line) != len(header):
                raise DatasheetError(f"{path}:{number}: {len(line)} fields where the header has {len(header)}")
            fields = {name: line[k].strip() for name, k in index.items()}
            try:
                value = float(fields["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields['value']!r} is not a number") from None
            if not math.isfinite(value) or not fields["row"] or not fields["where"]:
                raise DatasheetError(f"{path}:{number}: no finite value, row name and place")
            values.append(Value(fields["row"], fields["where"], value, fields["unit"], fields["netlist"]))
    if not values and not empty:
        raise DatasheetError(f"{path}: no figures")
    return values


@dataclasses.dataclass
class CornerResult:
    row: Row
    corner: str
    values: list

    @property
    def worst(self):
        return min(self.values, key=lambda item: self.row.margin(item.value))

    @property
    def missed(self):
        return sum(self.row.margin(item.value) < 0 for item in self.values)


def corner_results(rows, values, corner):
    """For each row, the figures at one corner; a row without any there has an empty list."""
    known = {row.name for row in rows}
    strangers = sorted({item.row for item in values} - known)
    if strangers:
        raise DatasheetError(f"values of rows that the configuration lacks: {', '.join(strangers)}")
    return [CornerResult(row, corner, [item for item in values if item.row == row.name and item.corner == corner])
            for row in rows]


def figure_source(bench, netlist, extracted):
    """model, schematic or extracted, for one figure.

    signoff's netlist column says schematic whenever one cell of the bench has no layout, so the
    channel rows read schematic although csa_core is extracted. The run's cells.spice tells.
    """
    if bench == "model":
        return "model"
    if netlist not in ("schematic", "configured", "layout"):
        raise DatasheetError(f"unknown netlist {netlist!r} in values.csv")
    if netlist == "layout" or extracted:
        return "extracted"
    return "schematic"


# run folders

@dataclasses.dataclass
class Run:
    folder: Path
    label: str = ""
    command: str = ""
    commit: str = ""
    provenance: str = ""
    finished: str = ""
    report: dict = None

    def ran_at(self, bench, corner):
        base = self.folder / "spec" / bench
        return base.is_dir() and any(path.name == corner or path.name.startswith(corner + "_") for path in base.iterdir())

    def point_folders(self, bench, point):
        base = self.folder / "spec" / bench
        name = re.sub(r"[^\w.+-]", "_", point)
        exact = base / name
        return [exact] if exact.is_dir() else sorted(base.glob(name + "_sample_*"))

    def benches(self):
        return sorted(path.name for path in (self.folder / "spec").iterdir() if path.is_dir())


def shown_path(path):
    path = Path(path)
    return str(path.resolve().relative_to(ROOT)) if path.resolve().is_relative_to(ROOT) else str(path)


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)}: {result.stderr.strip()}")
    return result.stdout.strip()


def extracted_cells(cells_file):
    """The cells that a run took from their layout, from the headers of its cells.spice."""
    if not cells_file.exists():
        raise DatasheetError(f"{cells_file}: no such file")
    return re.findall(r"(?m)^\* (\S+), extracted by", cells_file.read_text())


def corner_names(config):
    return [corner["name"] for corner in config.corners]


def open_run(folder, config):
    """A run folder of signoff run or signoff sim, its command and the commit it ran on."""
    folder = Path(folder)
    for needed in (folder / "spec" / "values.csv", folder / "spec" / "table.md"):
        if not needed.exists():
            raise DatasheetError(f"{needed}: no such file; is {folder} a signoff run folder?")
    run = Run(folder)
    shown, config_name = shown_path(folder), shown_path(config.path)
    finished = datetime.datetime.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime)
    run.finished = finished.strftime("%Y-%m-%d %H:%M")

    report = folder / "report.json"
    if report.exists():
        try:
            run.report = json.loads(report.read_text())
        except json.JSONDecodeError as err:
            raise DatasheetError(f"{report}: unreadable ({err})") from None
        run.command = f"signoff run {config_name}"
        verdict = run.report.get("verdict", "without a verdict")
        head = git("rev-parse", "--short", "HEAD")
        # build products such as the GDS are inputs too, but only committed files can name a commit
        tracked = set(git("ls-files").splitlines())
        inputs = run.report.get("inputs")
        if not inputs:
            raise DatasheetError(f"{report}: no input hashes")
        changed = [name for name, digest in inputs.items() if name in tracked and not same_as_commit(name, digest)]
        run.commit = head
        run.provenance = f"SIGNOFF {verdict}; its inputs are those of commit {head}"
        if changed:
            run.provenance = f"SIGNOFF {verdict}; its inputs differ from commit {head} in {', '.join(changed)}"
    else:
        corners = sorted({item.corner for item in read_values(folder / "spec" / "values.csv", empty=True)}
                         | {name for path in folder.glob("spec/*/*") for name in corner_names(config)
                            if path.name == name or path.name.startswith(name + "_")})
        run.command = f"signoff sim {config_name} {' '.join(run.benches())} --corner {','.join(corners)} --out {shown}"
        # signoff opens .signoff as the run starts
        mark = folder / ".signoff"
        if not mark.exists():
            raise DatasheetError(f"{mark}: no such file; is {folder} a signoff run folder?")
        started = datetime.datetime.fromtimestamp(mark.stat().st_mtime)
        commit = git("rev-list", "-1", f"--before={started.isoformat()}", "HEAD")
        if not commit:
            raise DatasheetError(f"{folder}: no commit is older than the run")
        run.commit = commit[:7]
        run.provenance = "the last commit before the run started, since a sim folder records no input hashes"
    return run


def same_as_commit(name, digest):
    blob = subprocess.run(["git", "cat-file", "blob", f"HEAD:{name}"], cwd=ROOT, capture_output=True)
    return blob.returncode == 0 and hashlib.sha256(blob.stdout).hexdigest() == digest


def open_runs(folders, config):
    runs, values, seen = [], [], {}
    for number, folder in enumerate(folders, 1):
        if not Path(folder).is_dir():
            raise DatasheetError(f"{folder}: no such run folder")
        run = open_run(folder, config)
        run.label = f"R{number}"
        for item in read_values(Path(folder) / "spec" / "values.csv", empty=True):
            key = (item.row, item.where)
            if key in seen:
                raise DatasheetError(f"{item.row} at {item.where} is in both {seen[key]} and {folder}")
            seen[key] = folder
            item.run = run
            values.append(item)
        runs.append(run)
    if not values:
        raise DatasheetError(f"no figures in the values.csv of {', '.join(map(str, folders))}")
    return runs, values


def find_points(runs, bench, corner="tt"):
    """{conditions: (run, folder)} of one bench at one corner over all runs."""
    found = {}
    for run in runs:
        base = run.folder / "spec" / bench
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            if not folder.is_dir() or not (folder.name == corner or folder.name.startswith(corner + "_")):
                continue
            words = folder.name[len(corner) + 1:].split("_") if folder.name != corner else []
            if len(words) % 2 or "sample" in words:
                continue
            key = tuple((words[k], float(words[k + 1])) for k in range(0, len(words), 2))
            if key in found:
                raise DatasheetError(f"{bench} {folder.name} is in two runs: {found[key][1]} and {folder}")
            found[key] = (run, folder)
    return found


def post_hits(folder):
    """The hit times that the bench's post measured, from its command line in the run folder."""
    command = folder / "post.log.cmd"
    if not command.exists():
        raise DatasheetError(f"{command}: no such file")
    match = re.search(r"--hits ([0-9.eE,+-]+)", command.read_text())
    if not match:
        raise DatasheetError(f"{command}: no --hits")
    return [float(word) for word in match.group(1).split(",")]


# runs that ngspice stopped

# the logs in which a run prints its figures: the deck's, its post's, or a command bench's
FIGURE_LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed_figures(folder):
    """{name: [numbers]} of the 'name = number' lines in the logs of one run folder."""
    found = {}
    for name in FIGURE_LOGS:
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def folder_conditions(name, corner):
    """The conditions in a run folder's name at one corner, or None for another corner or a sample."""
    if name != corner and not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2 or "sample" in words:
        return None
    try:
        return {words[k]: float(words[k + 1]) for k in range(0, len(words), 2)}
    except ValueError:
        return None


# the words by which ngspice's log says that it stopped a transient, as tools/model_bench.py reads them
STOPS = ("timestep too small", "simulation interrupted", "aborted", "doanalyses:", "no convergence")


def stopped(folder):
    """Whether ngspice's log of a deck run says that it stopped; the deck may print figures after it."""
    log = folder / "run.log"
    return log.exists() and any(word in log.read_text(errors="replace").lower() for word in STOPS)


def stop_words(folder):
    """Where ngspice stopped a run, from its log."""
    texts = [(folder / name).read_text(errors="replace") for name in FIGURE_LOGS if (folder / name).exists()]
    text = "\n".join(texts)
    words = []
    part = re.search(r"(?m)^model_bench: (\w+): ngspice failed", text)
    if part:
        words.append(f"in its {part.group(1)} deck")
    when = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", text)
    if when:
        words.append(f"at {float(when.group(1)) * 1e6:.2f} us (timestep too small)")
    return "stopped " + " ".join(words) if words else "gave no figure, for a cause that its logs do not name"


@dataclasses.dataclass
class Stop:
    bench: str
    corner: str
    conditions: dict
    folder: Path
    words: str
    standin: "StandIn" = None


def log_results(row, runs, corner):
    """A row's figures at one corner from the logs of its runs, and the runs that gave none.

    signoff's values.csv holds no figure of a row of which one run gave none, at any corner.
    """
    values, stops = [], []
    points = row.points()
    for run in runs:
        base = run.folder / "spec" / row.bench
        if not base.is_dir():
            continue
        for folder in sorted(base.iterdir()):
            conditions = folder_conditions(folder.name, corner) if folder.is_dir() else None
            if conditions is None or conditions not in points:
                continue
            numbers = printed_figures(folder).get(row.printed_name)
            if not numbers or stopped(folder):
                stops.append(Stop(row.bench, corner, conditions, folder, stop_words(folder)))
                continue
            where = " ".join([corner] + [f"{name}={value:g}" for name, value in conditions.items()])
            source = figure_source(row.bench, "schematic", extracted_cells(folder / "cells.spice"))
            values += [Value(row.name, where, number, row.unit, "logs", run, source) for number in numbers]
    return values, stops


@dataclasses.dataclass
class StandIn:
    label: str
    folder: Path
    bench: str
    corner: str
    conditions: dict
    figures: dict
    method: str
    commit: str
    used: bool = False


def integration_method(folder):
    """The integration method of the .option lines in a run folder's decks."""
    found = set()
    for path in sorted(folder.iterdir()):
        if path.suffix in (".sp", ".spice"):
            for line in path.read_text(errors="replace").splitlines():
                if line.lower().startswith(".option"):
                    method = re.search(r"method=(\w+)", line, re.I)
                    order = re.search(r"maxord=(\d+)", line, re.I)
                    found.add((method.group(1).lower() if method else "trap", order.group(1) if order else ""))
    if len(found) != 1:
        raise DatasheetError(f"{folder}: {'no .option line' if not found else 'decks with different methods'}")
    ((method, order),) = found
    if method == "gear" and order == "1":
        return "backward Euler"
    return f"{method}, order {order}" if order else method


def open_standins(folders, config):
    """Sim folders of one run each that stand in for runs that ngspice stopped."""
    standins = []
    for number, folder in enumerate(folders, 1):
        folder = Path(folder)
        mark = folder / ".signoff"
        if not mark.exists():
            raise DatasheetError(f"{mark}: no such file; is {folder} a stand-in's signoff sim folder?")
        points = [path for path in sorted(folder.glob("spec/*/*")) if path.is_dir()]
        if len(points) != 1:
            raise DatasheetError(f"{folder}: {len(points)} run folders where a stand-in has one")
        (point,) = points
        corner = next((name for name in corner_names(config) if folder_conditions(point.name, name) is not None), None)
        if corner is None:
            raise DatasheetError(f"{point}: no corner of {shown_path(config.path)}")
        started = datetime.datetime.fromtimestamp(mark.stat().st_mtime)
        commit = git("rev-list", "-1", f"--before={started.isoformat()}", "HEAD")
        # a stand-in that ngspice stopped as well gives no figure, whatever its deck printed after the stop
        figures = {} if stopped(point) else printed_figures(point)
        standins.append(StandIn(f"S{number}", folder, point.parent.name, corner, folder_conditions(point.name, corner),
                                figures, integration_method(point), commit[:7] or "none"))
    return standins


def attach_standins(stops, standins):
    for stop in stops:
        found = [item for item in standins
                 if (item.bench, item.corner, item.conditions) == (stop.bench, stop.corner, stop.conditions)]
        if len(found) > 1:
            raise DatasheetError(f"{stop.folder}: stood in for by {', '.join(str(item.folder) for item in found)}")
        if found:
            stop.standin = found[0]
            found[0].used = True


def stop_text(stop, row):
    """One stopped run: its conditions, where it stopped and its stand-in's figure."""
    where = label_of(sorted(stop.conditions.items()))
    text = f"{where + ' ' if where else 'the run '}{stop.words}"
    if stop.standin is None:
        return text + ", no stand-in given"
    numbers = stop.standin.figures.get(row.printed_name)
    unit = f" {row.unit}" if row.unit else ""
    figure = "gives " + ", ".join(f"{number:.4g}{unit}" + ", a miss" * (row.margin(number) < 0) for number in numbers) if numbers else f"gives no {row.printed_name}"
    return text + f", stand-in {stop.standin.label} ({stop.standin.method}) {figure}"


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


# plots

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns, figsize=(6, 4), dpi=100, **options)
    return figure, axes


def save_figure(figure, path, made):
    """made names the runs or records behind the plot; it is printed under it."""
    footer = textwrap.fill(f"Generated by {GENERATOR} from {made}", 125)
    figure.text(0.01, 0.005, footer, fontsize=5.5, color="grey", va="bottom")
    figure.tight_layout(rect=(0, 0.025 * (footer.count("\n") + 1) + 0.01, 1, 1))
    figure.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(figure)


def netlist_words(folders):
    """How the runs in these folders took the channel, for a plot's title."""
    cells = sorted({cell for folder in folders for cell in extracted_cells(folder / "cells.spice")})
    return f"extracted {', '.join(cells)}" if cells else "schematic"


def made_by(runs):
    unique = sorted({run.label: run for run in runs}.values(), key=lambda run: run.label)
    return "; ".join(f"run {run.label}, {run.command}, commit {run.commit}" for run in unique)


def label_of(conditions):
    words = []
    for name, value in conditions:
        if name == "polarity":
            words.append(f"POL {value:g}")
        elif name == "range":
            words.append(RANGE_NAMES.get(int(value), f"range {value:g}"))
        elif name == "tauc":
            words.append(f"tauc {value * 1e9:g} ns")
        elif name == "cdet":
            words.append(f"{value * 1e12:g} pF")
        elif name == "leakage":
            words.append(f"{value * 1e9:g} nA")
        else:
            words.append(f"{name} {value:g}")
    return ", ".join(words)


def post_widths(folder):
    """The widths that the bench's post printed, in ns, in hit order."""
    log = folder / "post.log"
    if not log.exists():
        raise DatasheetError(f"{log}: no such file")
    found = dict(re.findall(r"(?m)^width_(\d+)_ns = (\S+)$", log.read_text()))
    return [float(found[str(k)]) for k in range(1, len(found) + 1)]


def linearity_curves(runs, vdd):
    """Widths against charge at tt, from the linearity bench's raw files, by conditions.

    The widths are measured again from the raw file as the post does, at VDD/2, and must agree with
    the ones it printed, so that a wrong hit list or raw file cannot pass.
    """
    curves, stopped = {}, []
    for key, (run, folder) in find_points(runs, "linearity").items():
        conditions = dict(key)
        # a run that ngspice stopped has no post; it stands in signoff/pending and is named on the plot
        if not (folder / "post.log").exists():
            stopped.append(key)
            continue
        t, v = measure.read_tran(folder / "linearity_out.raw", "v(out)")
        hits = post_hits(folder)
        widths = np.array(measure.hit_widths(t, v, vdd / 2, hits)) * 1e9
        if not np.all(np.isfinite(widths)):
            raise DatasheetError(f"{folder}: a hit gave no complete pulse")
        printed = post_widths(folder)
        if len(printed) != len(widths) or not np.allclose(widths, printed, atol=0.01, rtol=0):
            raise DatasheetError(f"{folder}: widths {np.round(widths, 3)} differ from the post's {printed}")
        charges = np.arange(1, len(hits) + 1) / len(hits) * FULL_SCALE_FC[int(conditions["range"])]
        curves[key] = (run, charges, widths, folder)
    return curves, stopped


def plot_linearity(runs, out, vdd):
    curves, stopped = linearity_curves(runs, vdd)
    if not curves:
        return None
    paths = []
    for range_value in (0, 1):
        chosen = {key: curve for key, curve in curves.items() if dict(key).get("range") == range_value}
        if not chosen:
            continue
        figure, (top, bottom) = new_figure(2, 1, sharex=True)
        for key, (_, charges, widths, _) in sorted(chosen.items()):
            label = label_of([pair for pair in key if pair[0] != "range"])
            slope, offset = np.polyfit(charges, widths, 1)
            deviation = 100 * (widths - (slope * charges + offset)) / widths[np.argmax(charges)]
            top.plot(charges, widths, marker="o", markersize=3, label=label)
            bottom.plot(charges, deviation, marker="o", markersize=3)
        bottom.axhline(3, color="grey", lw=0.8, ls=":")
        bottom.axhline(-3, color="grey", lw=0.8, ls=":")
        top.set_ylabel("ToT width (ns)")
        bottom.set_ylabel("INL (% of FS width)")
        bottom.set_xlabel("charge (fC)")
        top.set_title(f"{RANGE_NAMES[range_value]} range, tt, {netlist_words(curve[3] for curve in chosen.values())}", fontsize=9)
        top.legend(fontsize=7)
        for axes in (top, bottom):
            axes.grid(True, lw=0.3)
        path = out / f"datasheet_linearity_{RANGE_NAMES[range_value]}.png"
        made = made_by(curve[0] for curve in chosen.values())
        left_out = [label_of([pair for pair in key if pair[0] != "range"]) for key in stopped
                    if dict(key).get("range") == range_value]
        if left_out:
            made += f"; not plotted, stopped in ngspice: {', '.join(left_out)}"
        save_figure(figure, path, made)
        paths.append(path)
    return paths


def noise_spectrum(folder):
    """The output noise density of one noise run, which must add up to the rms noise that its post printed."""
    freq, (density,) = measure.read_raw(folder / "noise_spectrum.raw", ["noise1.onoise_spectrum"],
                                        plot="Noise Spectral Density Curves")
    density = np.abs(density)
    total = math.sqrt(np.trapezoid(density ** 2, freq))
    printed = measure.read_value(folder / "post.log", "vrms_uv") * 1e-6
    if abs(total / printed - 1) > 0.02:
        raise DatasheetError(f"{folder}: the spectrum adds up to {total * 1e6:.1f} uV rms, the post printed {printed * 1e6:.1f}")
    return freq, density


def plot_noise(runs, out):
    found = find_points(runs, "noise")
    if not found:
        return None
    written = {key: item for key, item in found.items() if "noise_spectrum.raw" in (item[1] / "run.sp").read_text()}
    if not written:
        return "missing"
    figure, axes = new_figure()
    for key, (_, folder) in sorted(written.items()):
        conditions = dict(key)
        if conditions.get("cdet", 10e-12) != 10e-12:
            continue
        freq, density = noise_spectrum(folder)
        axes.loglog(freq, np.abs(density) * 1e9, label=label_of([p for p in key if p[0] in ("polarity", "range")]))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at TOTOUT (nV/sqrt(Hz))")
    axes.set_title(f"Noise density at TOTOUT from .noise, tt, 10 pF, 20 nA, {netlist_words(item[1] for item in written.values())}", fontsize=8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    path = out / "datasheet_noise.png"
    save_figure(figure, path, made_by(item[0] for item in written.values()))
    return path


def read_enc_records(folder):
    """ENC against Cdet from the records' CSV files with columns cdet (pF or F) and enc (e-).

    Gives {(file, conditions): [(cdet_pf, enc)]}, one curve for each polarity and range column value.
    """
    curves = {}
    for path in sorted(Path(folder).glob("**/*.csv")):
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
        if not table:
            continue
        header = [name.strip().lower() for name in table[0]]
        cdet = [k for k, name in enumerate(header) if name.startswith("cdet")]
        enc = [k for k, name in enumerate(header) if name.startswith("enc")]
        if not cdet or not enc:
            continue
        split = [k for k, name in enumerate(header) if name in ("polarity", "pol", "range")]
        failure = [k for k, name in enumerate(header) if name == "failure"]
        found = {}
        for line in table[1:]:
            if not line:
                continue
            # a run that the record lists as failed has no figure to plot
            if failure and len(line) > failure[0] and line[failure[0]].strip() and not line[enc[0]].strip():
                continue
            try:
                point = (float(line[cdet[0]]), float(line[enc[0]]))
                key = tuple((header[k], float(line[k])) for k in split)
            except (ValueError, IndexError):
                raise DatasheetError(f"{path}: unparsed row {line} under {table[0]}") from None
            found.setdefault(key, []).append(point)
        if not found:
            raise DatasheetError(f"{path}: no ENC values")
        for key, points in found.items():
            # a Cdet column in farads
            if all(c < 1e-6 for c, _ in points):
                points = [(c * 1e12, e) for c, e in points]
            curves[(path, key)] = sorted(points)
    return curves


def enc_record_failures(folder):
    """Rows of the ENC records that name a failure in place of a figure, as short texts."""
    failed = []
    for path in sorted(Path(folder).glob("**/*.csv")):
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
        for line in table:
            row = {key.strip().lower(): (value or "").strip() for key, value in line.items() if key}
            if row.get("failure") and not any(row.get(k) for k in row if k.startswith("enc")):
                where = ", ".join(f"{k} {row[k]}" for k in ("polarity", "range", "cdet_pf", "cdet") if row.get(k))
                failed.append(f"{where}: {row['failure']}")
    return failed


def plot_enc(records, out):
    curves = read_enc_records(records) if Path(records).is_dir() else {}
    if not curves:
        return None
    figure, axes = new_figure()
    for (path, key), points in curves.items():
        cdet, enc = zip(*points)
        named = [("polarity" if name == "pol" else name, value) for name, value in key]
        axes.plot(cdet, enc, marker="o", markersize=3, label=", ".join([path.stem] + [label_of(named)] * bool(named)))
    axes.axhline(1000, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("Cdet (pF)")
    axes.set_ylabel("ENC estimate (e- rms)")
    axes.set_title("ENC estimate from .noise against detector capacitance", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    path = out / "datasheet_enc.png"
    files = sorted({shown_path(file) for file, _ in curves})
    save_figure(figure, path, "the records " + ", ".join(files))
    return path, files


def plot_psrr(runs, out):
    found = find_points(runs, "psrr")
    if not found:
        return None
    figure, axes = new_figure()
    for key, (_, folder) in sorted(found.items()):
        freq, (gain,) = measure.read_ac(folder / "psrr_ac.raw", ["v(xdut.totout)"])
        axes.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label_of(key) or "as configured")
    axes.axhline(-20, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VDD to TOTOUT (dB)")
    axes.set_title(f"Supply rejection, tt, {netlist_words(item[1] for item in found.values())}", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    path = out / "datasheet_psrr.png"
    save_figure(figure, path, made_by(item[0] for item in found.values()))
    return path


def plot_pulse(runs, out):
    """OUT and TOTOUT through the function bench's first two hits, tt, POL 0, coarse."""
    found = find_points(runs, "function")
    key = (("polarity", 0.0), ("range", 0.0))
    if key not in found:
        return None
    run, folder = found[key]
    t, (out_v,) = measure.read_raw(folder / "function_out.raw", ["v(out)"], plot="Transient Analysis")
    _, pairs = measure.read_raw(folder / "function_out.raw", plot="Transient Analysis")
    names = [name.lower() for name, _ in pairs]
    totout = dict((name.lower(), values) for name, values in pairs).get("v(xdut.totout)")
    hits = post_hits(folder)[:2]
    figure, panels = new_figure(1, 2, sharey=True)
    for axes, hit, words in zip(panels, hits, ("10% of full scale", "full scale")):
        window = (t >= hit - 50e-9) & (t <= hit + 500e-9)
        time_ns = (t[window] - hit) * 1e9
        if totout is not None:
            axes.plot(time_ns, np.real(totout[window]), label="TOTOUT")
        axes.plot(time_ns, np.real(out_v[window]), label="OUT")
        axes.set_title(f"{words} at {hit * 1e6:g} us", fontsize=9)
        axes.set_xlabel("time after the hit (ns)")
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("V")
    panels[0].legend(fontsize=7)
    path = out / "datasheet_pulse.png"
    save_figure(figure, path, made_by([run]))
    return path, totout is not None, names


# sections

def section_design():
    return """baltot is a time-over-threshold readout channel for double-sided silicon microstrip sensors,
on IHP SG13G2 with the 1.2 V MOS devices. A strip's charge of either polarity comes out as one
pulse on OUT whose width grows linearly with the charge, for a TDC beside the channel. POL picks
the sign of the charge and RANGE picks a coarse (38 fC) or a fine (9.5 fC) full scale, each ending
within 400 ns. The main figure is an ENC under 1000 electrons at 10 pF for under 900 uW.

The charge-sensitive amplifier integrates the strip current on a 300 fF feedback capacitor, and a
current-mirror pole-zero network hands 20 times the strip current to a class-AB common-gate
current buffer, which fixes the sign. The ToT stage is a second integrator with a
Krummenacher-style feedback that removes the charge at a constant current once it saturates, so
the width is linear in charge. A slow baseline holder cancels the strip's leakage, and a
comparator with hysteresis makes OUT. Each cell has a design note of its own.
"""


def section_pins():
    return """## Pins

| Pin | Type | Function |
|---|---|---|
| IN | analog | strip input, charge of either sign, at the input device's gate level (0.22 V at tt) |
| OUT | digital out | high while TOTOUT is above VTH |
| VTH | analog in | comparator threshold, VBL plus 11 mV (coarse) or 28 mV (fine) in the benches |
| VBL | analog in | baseline of TOTOUT, 0.35 V |
| POL | digital in | 0: positive charge (p-side), 1: negative charge (n-side) |
| RANGE | digital in | 0: coarse, 38 fC full scale; 1: fine, 9.5 fC |
| EN | digital in | 1: on; 0: standby, OUT held low |
| VDD, VSS | supply | one supply, substrate on VSS |
"""


def section_conditions(config):
    lines = ["## Operating conditions", "",
             "The channel works from one supply of 1.14 to 1.26 V between 0 and 85 C, with 0 to 20 nA of strip",
             "leakage of the signal's sign at a detector capacitance of 10 pF. The results are taken at the",
             "sign-off corners of the specification, and the curves at tt:", "",
             "| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in config.corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"{passives}, {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    lines += ["", STARTUP_AND_SIGN]
    return "\n".join(lines) + "\n"


# diagnostic runs of the startup and function sequences, described in the bias cell's design note
# (Results) and the Verilog-A model's (Equations)
STARTUP_AND_SIGN = """Start-up with EN held high is shown for a supply ramp of 10 us, at every corner (startup bench). A
200 us ramp fails in the fine range in diagnostic runs (schematic channel with the extracted CSA core,
not kept; the bias cell's design note, Results): in POL 1, OUT goes high while the supply is still
coming up (tt, ff_cold), and at ss_hot a 10% hit 60 us after the ramp gives no pulse. For a supply
slower than 10 us, raise EN after the supply has settled, as the function bench does.

A hit of the sign that POL does not select is not rejected. TOTOUT swings under VBL, and its return
overshoots VTH. On the transistors, in diagnostic runs (schematic channel with the extracted CSA core,
not kept; the Verilog-A model's design note, Equations), a fifth of the fine full scale (1.9 fC) of
the wrong sign gave a false pulse of 22 to 35 ns, 0.12 to 0.15 us after the hit, at tt and ff_cold
in both polarities. In the coarse range a fifth gave none, and half (19 fC) gave one at ff_cold and
none at tt. The Verilog-A model gives no pulse for a wrong-sign fifth of full scale, but one for half
of the fine full scale."""


def section_power(config, values):
    rows = [row for row in config.rows if row.bench == "power"]
    found = [item for item in values for row in rows if item.row == row.name]
    lines = ["## Power", ""]
    if not found:
        return "\n".join(lines + ["The given runs hold no run of the power bench.", ""])
    numbers = [item.value for item in found]
    corners = sorted({item.corner for item in found})
    spread = f"{min(numbers):.4g} to {max(numbers):.4g}" if len(set(numbers)) > 1 else f"{numbers[0]:.4g}"
    lines.append(f"The idle supply power, taken from a transient with no hit, is {spread} uW at {', '.join(corners)} "
                 f"over {len(found)} settings of POL and RANGE ({found[0].run.label}), against the specification's "
                 f"{rows[0].limit()}.")
    return "\n".join(lines) + "\n"


def describe_where(item):
    conditions = item.conditions()
    text = label_of([(name, value) for name, value in conditions.items() if isinstance(value, float)])
    statistic = item.where.partition(",")[2].strip()
    return ", ".join(word for word in (text, statistic) if word)


def section_results(config, values, runs, partial, standins=()):
    ran = {bench for run in runs for bench in run.benches()}
    sources = {}
    # signoff runs a samples row without corners at the typical one alone
    typical = next(corner["name"] for corner in config.corners if corner["process"] == "tt")
    extracted = ", ".join(run_extracted(runs)) or "none"
    lines = ["## Results", "",
             "Each table holds every row of the specification and of the project at one corner: its limit, the",
             "worst figure at that corner with its conditions, and whether the row is met there. The column",
             "From says whether the figure comes from the Verilog-A model (the rows of the model bench), the",
             "schematic, or the extracted layout. In these runs the cells taken from their layout are",
             f"{extracted}, and every other cell is simulated as a schematic with estimated wire loads.",
             "signoff's values.csv and table.md call such a run \"schematic\" (\"met on the schematic\"),",
             "because signoff marks a figure so whenever one cell of the bench has no layout. Those figures are",
             "marked extracted here when the run's netlist (cells.spice in its folder) holds an extracted cell.",
             "ENC is an estimate from .noise, for 1 fC in a 5 ns pulse (tauc = 5 ns) as the noise bench takes it:",
             "the rms noise at TOTOUT over the linear peak of that pulse. A longer pulse peaks lower, so its ENC",
             "is higher.", "",
             "Where ngspice stopped a run of a row, signoff's values.csv holds no figure of that row at any",
             "corner, and its report gives the row as an error. For such a row the table takes the figures that",
             "the runs which completed printed in their logs (the \"name = number\" lines of run.log, post.log",
             "or command.log in the run's folder), compares them with the limit here, and says \"logs\" in the",
             "Run column; signoff judged none of them. The status names each stopped run with where ngspice",
             "stopped it and with the figure of its stand-in, the same run again with another integration",
             "method (listed under Runs). A stand-in's figure is not a sign-off figure either.", "",
             "| Row | Measured | Limit | Corners |", "|---|---|---|---|"]
    for row in config.rows:
        corners = ", ".join(row.corners) if row.corners else typical if row.samples else "every corner"
        about = row.about + f", {row.samples} samples" * bool(row.samples)
        lines.append(f"| {row.name}{' (stretch)' * row.stretch} | {about} | {row.limit()} | {corners} |")
    lines.append("")
    counted = {}
    for corner in [corner["name"] for corner in config.corners]:
        lines += [f"### {corner}", "", "| Row | Limit | Worst | Spread | Status | From | Run |", "|---|---|---|---|---|---|---|"]
        for result in corner_results(config.rows, values, corner):
            row = result.row
            name = row.name + " (stretch)" * row.stretch
            if row.corners is not None and corner not in row.corners or row.samples and row.corners is None and corner != typical:
                lines.append(f"| {name} | {row.limit()} | | | not held at {corner} | | |")
                continue
            stops = []
            if not result.values and not row.samples:
                logged, stops = log_results(row, runs, corner)
                attach_standins(stops, standins)
                counted[row.name] = counted.get(row.name, 0) + len(stops)
                result = CornerResult(row, corner, logged)
            if not result.values:
                if row.bench not in ran and not partial:
                    raise DatasheetError(f"no run of bench {row.bench} for row {row.name}; give its run folder, or --partial")
                measured = any(run.ran_at(row.bench, corner) for run in runs)
                status = "not measured" if measured else "not run"
                if stops:
                    status = "no run completed: " + "; ".join(stop_text(stop, row) for stop in stops)
                lines.append(f"| {name} | {row.limit()} | | | {status} | | |")
                continue
            worst = result.worst
            source = item_source(worst, row.bench, sources)
            unit = f" {row.unit}" if row.unit else ""
            numbers = [item.value for item in result.values]
            spread = ""
            if len(numbers) > 1:
                spread = f"{min(numbers):.4g} to {max(numbers):.4g} in {len(numbers)}" if len(set(numbers)) > 1 else f"{numbers[0]:.4g} in " + ("both" if len(numbers) == 2 else f"all {len(numbers)}")
            status = "met" if not result.missed else f"missed in {result.missed} of {len(numbers)}" if len(numbers) > 1 else "missed"
            label = worst.run.label
            if worst.netlist == "logs":
                label += ", logs"
                if stops:
                    status += f" in the {len(numbers)} that completed" if len(numbers) > 1 else " in the one that completed"
                    status += f"; ngspice stopped {len(stops)} of {len(numbers) + len(stops)}: " + "; ".join(stop_text(stop, row) for stop in stops)
            where = describe_where(worst)
            lines.append(f"| {name} | {row.limit()} | {worst.value:.4g}{unit}" + f" ({where})" * bool(where)
                         + f" | {spread} | {status} | {source} | {label} |")
        lines.append("")
    check_stop_counts(runs, counted)
    return "\n".join(lines)


def check_stop_counts(runs, counted):
    """The stopped runs read from the logs must be as many as signoff's report counts for each row."""
    for run in runs:
        items = (run.report or {}).get("checks", {}).get("spec", {}).get("items", [])
        for item in items:
            match = re.match(r"(\d+) of \d+ runs gave no value", item.get("text", ""))
            reported = int(match.group(1)) if match else 0
            if item.get("name") in counted and counted[item["name"]] != reported:
                raise DatasheetError(f"{run.folder}: the logs show {counted[item['name']]} stopped runs of {item['name']}, "
                                     f"signoff's report {reported}")


def item_source(item, bench, cache):
    if item.source:
        return item.source
    key = (id(item.run), bench, item.point)
    if key not in cache:
        folders = item.run.point_folders(bench, item.point)
        if not folders:
            raise DatasheetError(f"{item.run.folder}: no run folder for {bench} at {item.where}")
        cache[key] = figure_source(bench, item.netlist, extracted_cells(folders[0] / "cells.spice"))
    return cache[key]


def read_pending(path):
    """[(key, reason)] of a pending list: a row a line, its key, then white space and its reason."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.rstrip())
        if not match:
            raise DatasheetError(f"{path}:{number}: unparsed row {line!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def pending_row(rows, design, item):
    """The reason of the pending row whose key, NAME:spec:ITEM with * in NAME and ITEM, covers an item."""
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(design, parts[0]) and fnmatch.fnmatchcase(item, parts[2]):
            return key, reason
    return None


def section_verdict(runs, pending_path):
    """What signoff said of the rows that did not pass, each with its row on the present pending list."""
    rows = read_pending(pending_path)
    shown, head = shown_path(pending_path), git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", str(pending_path)) if Path(pending_path).resolve().is_relative_to(ROOT) else "changed"
    state = f"as it stands in commit {head}" if not changed else f"as it stands in the working tree, which differs from commit {head}"
    lines, quoted = [], set()
    for run in runs:
        if run.report is None:
            continue
        items = run.report.get("checks", {}).get("spec", {}).get("items")
        if items is None:
            raise DatasheetError(f"{run.folder}/report.json: no items of the spec check")
        design = run.report.get("name")
        if not design:
            raise DatasheetError(f"{run.folder}/report.json: no design name")
        missed = [item for item in items if item.get("status") != "pass"]
        lines += [f"### Rows that did not pass in {run.label}", "",
                  f"signoff's report of {run.label} ends in SIGNOFF {run.report.get('verdict')}. "
                  + (f"{len(missed)} of {len(items)} items of its spec check did not pass." if missed else "Every item of its spec check passed."),
                  ""]
        if not missed:
            continue
        unlisted = [item["name"] for item in missed if "pending" not in item]
        if unlisted:
            lines += [f"The pending list that the run read at its start had no row for {listed(unlisted)}; signoff",
                      "signs a run OPEN only when all that failed is on that list.", ""]
        lines += [f"Under each item stands its row on the pending list ({shown}) {state}.", ""]
        for item in missed:
            lines.append(f"- {item['name']} ({item['status']}): {item['text']}.")
            found = pending_row(rows, design, item["name"])
            if found:
                quoted.add(found[0])
                lines.append(f"  Pending, `{found[0]}`: {found[1]}")
            else:
                lines.append(f"  No row of the pending list covers it.")
        lines.append("")
    others = [(key, reason) for key, reason in rows if key not in quoted]
    if others:
        lines += ["### Other rows of the pending list", "",
                  f"The other rows of the pending list ({shown}) {state}: items of other designs, and the",
                  "project's own open items (a key with no colon).", ""]
        lines += [f"- `{key}`: {reason}" for key, reason in others]
        lines.append("")
    return "\n".join(lines)


def section_curves(config, runs, out, records, partial):
    lines = ["## Curves", "", "The plots come from the raw files of the runs below, at tt.", ""]

    def absent(what, bench):
        if not partial:
            raise DatasheetError(f"no {bench} run at tt for {what}; give its run folder, or --partial")
        lines.extend([f"The given runs hold no {bench} run at tt, so {what} is left out.", ""])

    typical = next(corner for corner in config.corners if corner["name"] == "tt")
    linearity = plot_linearity(runs, out, typical["vdd"])
    if linearity:
        lines += ["### ToT width and INL", "",
                  "Width of OUT against charge for hits of 10 to 100% of full scale, 4 us apart, from the linearity",
                  "bench, with the deviation from the straight-line fit in % of the full-scale width below it.", ""]
        lines += [f"![{path.stem}]({path.name})" for path in linearity] + [""]
    else:
        absent("the linearity plot", "linearity")

    noise = plot_noise(runs, out)
    if noise == "missing":
        lines += ["### Noise", "", "The noise bench of these runs writes only the integrated noise, not its spectrum,",
                  "so the spectrum at TOTOUT is left out.", ""]
    elif noise:
        lines += ["### Noise", "", "Output noise density at TOTOUT from .noise in the noise bench (10 pF, 20 nA).",
                  "The ENC in the results is this noise integrated and divided by the linear peak response to",
                  "1 fC in a 5 ns pulse, an estimate from .noise.", "", f"![noise]({noise.name})", ""]
    else:
        absent("the noise spectrum", "noise")

    enc = plot_enc(records, out)
    lines += ["### ENC against detector capacitance", ""]
    if enc:
        path, files = enc
        lines += ["ENC estimate from .noise against Cdet, from the records in " + ", ".join(files) + ".",
                  "", f"![enc]({path.name})", ""]
        failed = enc_record_failures(records)
        if failed:
            lines += ["These record runs gave no figure and are missing from the plot: " + "; ".join(failed) + ".", ""]
    else:
        lines += [f"There are no ENC records in {shown_path(records)}, so this plot is left out. The results give the ENC",
                  "estimate at 10 pF (row enc) and 25 pF (row enc_25pf).", ""]

    psrr = plot_psrr(runs, out)
    if psrr:
        lines += ["### Supply rejection", "", "Gain from a small signal on VDD to TOTOUT from the psrr bench (AC analysis",
                  "after a 30 us transient operating point), with POL at the bench's default of 0 unless the",
                  "legend names it.", "", f"![psrr]({psrr.name})", ""]
    else:
        absent("the supply rejection", "psrr")

    pulse = plot_pulse(runs, out)
    if pulse:
        path, with_totout, _ = pulse
        traces = "OUT and TOTOUT" if with_totout else "OUT"
        lines += ["### A pulse", "", f"{traces} through the function bench's hits of 10% and 100% of full scale (tt, POL 0, coarse)."]
        if not with_totout:
            lines += ["The function bench writes only v(out), so the TOTOUT trace is missing."]
        else:
            lines += ["TOTOUT rises above VTH (VBL plus 11 mV) and OUT stays high until the ToT stage has removed the charge."]
        lines += ["", f"![pulse]({path.name})", ""]
    else:
        absent("the pulse", "function")
    return "\n".join(lines)


def section_layout():
    return """## Layout

The CSA core (input device, feedback capacitor, pole-zero network and the feedback mirrors) is
drawn by layout/csa_core.py, 153 um by 136 um, and is extracted back into every channel run.

![CSA core layout](csa_core_layout.png)
"""


def run_extracted(runs):
    return sorted({cell for run in runs for path in run.folder.glob("spec/*/*/cells.spice") for cell in extracted_cells(path)})


def section_runs(runs, standins=()):
    lines = ["## Runs", ""]
    if any(run.report is None for run in runs):
        lines += ["A sim folder does not record the --at and -j options of its command, so the command below",
                  "names the benches and corners only. The conditions of each figure are in the results.", ""]
    lines += ["| Run | Command | Commit | Ended | Folder | Extracted cells |", "|---|---|---|---|---|---|"]
    for run in runs:
        cells = run_extracted([run])
        lines.append(f"| {run.label} | `{run.command}` | {run.commit}, {run.provenance} | {run.finished} | {shown_path(run.folder)} | {', '.join(cells) or 'none'} |")
    if standins:
        lines += ["", "The stand-ins are runs of `make standin` (which CI runs), each the one run that ngspice stopped,",
                  "with the integration method of its decks' .option line. Their commit is the last one before",
                  "the run started.", "",
                  "| Stand-in | Bench | Corner | Conditions | Method | Commit | Folder |", "|---|---|---|---|---|---|---|"]
        for item in standins:
            lines.append(f"| {item.label} | {item.bench} | {item.corner} | {label_of(sorted(item.conditions.items())) or 'all'} "
                         f"| {item.method} | {item.commit} | {shown_path(item.folder)} |")
    return "\n".join(lines) + "\n"


def write_datasheet(folders, out, config_path, records, partial=False, standin_folders=(), pending=None):
    config = load_config(config_path)
    runs, values = open_runs(folders, config)
    standins = open_standins(standin_folders, config)
    out = Path(out)
    plots = out.parent
    head = git("rev-parse", "--short", "HEAD")
    results = section_results(config, values, runs, partial, standins)
    unused = [item for item in standins if not item.used]
    if unused:
        raise DatasheetError("stand-ins for no run that ngspice stopped: " + ", ".join(str(item.folder) for item in unused))
    parts = ["# baltot datasheet", "",
             f"Generated by {GENERATOR} on commit {head} from the runs " + ", ".join(f"{run.label} ({run.command})" for run in runs)
             + (f", with the stand-ins {standins[0].label} to {standins[-1].label}" if len(standins) > 1 else f", with the stand-in {standins[0].label}" if standins else "")
             + ", listed at the end."
             + " Rows and curves whose bench is in none of these runs are marked as not run (--partial)." * partial, "",
             section_design(), section_pins(), section_conditions(config), section_power(config, values),
             results, section_verdict(runs, pending or ROOT / "signoff" / "pending"),
             section_curves(config, runs, plots, records, partial), section_layout(), section_runs(runs, standins)]
    out.write_text("\n".join(parts))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", help="a signoff run folder (default build/signoff/baltot); give several to combine sim folders")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "baltot.toml"))
    parser.add_argument("--records", default=str(ROOT / "build" / "records"))
    parser.add_argument("--partial", action="store_true", help="write rows and plots whose bench no run holds as not run")
    parser.add_argument("--standin", action="append", default=[], help="a signoff sim folder of one run that stands in for a stopped one")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"), help="the pending list that the datasheet quotes")
    args = parser.parse_args(argv)
    try:
        path = write_datasheet(args.run or [str(ROOT / "build" / "signoff" / "baltot")], args.out, args.config, args.records, args.partial,
                               args.standin, args.pending)
    except (DatasheetError, OSError, measure.RawFileError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
