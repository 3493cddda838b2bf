#!/usr/bin/env python3
"""Supply gain from VDD to TOTOUT, one curve a run folder of the psrr bench."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_ac  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, a psrr run folder holding psrr_ac.raw")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for run in args.runs:
        label, _, folder = run.partition("=")
        if not folder:
            parser.error(f"{run}: expected LABEL=FOLDER")
        freq, (gain,) = read_ac(Path(folder) / "psrr_ac.raw", ["v(xdut.totout)"])
        if not np.all(np.isfinite(gain)):
            raise ValueError(f"{folder}: supply gain is not finite")
        axes.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
    axes.axvline(1e6, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VDD to TOTOUT (dB)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
