#!/usr/bin/env python3
"""Run times of every bench in a signoff run folder, as the table of doc/benches.rst."""
import argparse
import sys
from pathlib import Path


class RunFolderError(ValueError):
    pass


def run_seconds(run):
    """Seconds from the run's command file to its last log; signoff writes both."""
    start = [run / name for name in ("run.log.cmd", "command.log.cmd") if (run / name).exists()]
    end = [run / name for name in ("post.log", "run.log", "command.log") if (run / name).exists()]
    if not start or not end:
        raise RunFolderError(f"{run}: no command file or log")
    seconds = max(p.stat().st_mtime for p in end) - min(p.stat().st_mtime for p in start)
    if seconds < 0:
        raise RunFolderError(f"{run}: log older than its command file")
    return seconds


def bench_times(spec):
    """Bench name to the list of its run times, from spec/<bench>/<run>/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RunFolderError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if runs:
            times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise RunFolderError(f"{spec}: no runs")
    return times


def table(times):
    header = ("bench", "runs", "mean per run (s)", "longest run (s)", "all runs (CPU min)")
    rows = [(name, str(len(t)), f"{sum(t) / len(t):.1f}", f"{max(t):.1f}", f"{sum(t) / 60:.1f}")
            for name, t in times.items()]
    total = sum(sum(t) for t in times.values())
    rows.append(("all", str(sum(len(t) for t in times.values())), "", "", f"{total / 60:.1f}"))
    widths = [max(len(r[k]) for r in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda r: "  ".join(c.ljust(w) if k == 0 else c.rjust(w) for k, (c, w) in enumerate(zip(r, widths)))
    return "\n".join([rule, line(header), rule] + [line(r) for r in rows[:-1]] + [rule, line(rows[-1]), rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/baltot/spec")
    args = parser.parse_args(argv)
    try:
        print(table(bench_times(args.spec)))
    except RunFolderError as err:
        print(f"bench_times: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
