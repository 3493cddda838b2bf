#!/usr/bin/env python3
"""Nodesets of the enabled channel, so that the benches' operating points come from Newton.

ngspice's Newton iteration from its default starting values does not converge on the enabled
channel. Started from node voltages near the live state it converges in about 20 iterations to the
settled DC state, with the baseline holder's integrators balanced. This tool runs
benches/nodeset.spice (a 30 us transient power-up) through `signoff sim` at tt and at ss_cold,
for each POL and RANGE, and writes the node voltages as .nodeset files under benches/nodesets:

  channel_<group>_p<POL>_r<RANGE>.spice  node names of the channel as benches instantiate it (Xdut, baltot)
  core_<group>_p<POL>_r<RANGE>.spice     the same nodes in baltot_core, as the loop benches instantiate it
  channel.spice, core.spice              the selection that the benches include

The tt levels serve the tt and ff corners, the ss_cold levels the ss corners: from the tt levels
Newton did not converge at ss_cold, where the bias cell's CTAT follower node ran negative. The
selection reads the kit's corner parameter sg13g2_lv_nmos_dphibo (0.99 tt, 1.21 ss, 0.81 ff) and the
bench's ns_polarity and ns_range. A bench whose Newton solution still fails falls back on ngspice's
transient operating point, and signoff notes it.

A power-up that ngspice stops (kit notes, transient stops in ngspice 45) is run again with the next
time step of STEPS; the levels do not depend on the step, only where the solver stops does.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/baltot.toml"
GROUPS = {"tt": "tt", "ss": "ss_cold"}
SETTINGS = [(0, 0), (0, 1), (1, 0), (1, 1)]
STEPS = ("10n", "8n", "12n")
SS_THRESHOLD = 1.1
# nets of the channel's baltot level that the loop benches have at their top level
CORE_PORTS = {"xdut.csaout": "csaout", "xdut.totout": "totout", "xdut.totin": "totin"}
# live state: (low, high) in V
LIVE = {"in_v": (0.05, 0.45), "csaout_v": (0.35, 0.95), "totin_v": (0.35, 0.85), "rdy_v": (1.0, 1.4)}
LINE = re.compile(r"^\.ic v\((?P<node>[^)]+)\) = (?P<value>\S+)$")


class NodesetError(RuntimeError):
    pass


def start_run(corner, setting, step, out):
    polarity, range_ = setting
    command = ["signoff", "sim", CONFIG, "nodeset", "--corner", corner, "--at", f"polarity={polarity}",
               "--at", f"range={range_}", "--at", f"step={step}", "--out", str(out)]
    return subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def run_all(out, jobs):
    """Each group's power-ups, with up to jobs at a time; returns the run folder of each."""
    folders = {}
    pending = [(group, setting) for group in GROUPS for setting in SETTINGS]
    failures = []
    for step in STEPS:
        if not pending:
            break
        queue, running, failed = list(pending), [], []
        while queue or running:
            while queue and len(running) < jobs:
                group, setting = queue.pop(0)
                folder = out / GROUPS[group] / f"p{setting[0]}_r{setting[1]}_{step}"
                running.append((group, setting, folder, start_run(GROUPS[group], setting, step, folder)))
            group, setting, folder, process = running.pop(0)
            log, _ = process.communicate()
            runs = sorted((folder / "spec" / "nodeset").glob("*"))
            try:
                if process.returncode != 0 or len(runs) != 1:
                    raise NodesetError(f"signoff sim gave exit {process.returncode} and {len(runs)} runs:\n{log}")
                check_live(runs[0], read_levels(runs[0] / "nodeset_state.txt"))
                folders[(group, setting)] = runs[0]
            except (NodesetError, OSError, ValueError) as error:
                failed.append((group, setting))
                failures.append(f"{GROUPS[group]} POL {setting[0]} RANGE {setting[1]} at {step}: {error}")
        pending = failed
    if pending:
        raise NodesetError("power-ups that failed at every step:\n" + "\n".join(failures))
    for failure in failures:
        print(f"nodesets: run again with the next step after {failure.splitlines()[0]}")
    return folders


def read_levels(path):
    levels = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            levels[match.group(1)] = float(match.group(2))
    return levels


def check_live(run, levels):
    missing = [name for name in LIVE if name not in levels]
    if missing:
        raise NodesetError(f"{run}: no level printed for {', '.join(missing)}")
    for name, (low, high) in LIVE.items():
        if not low <= levels[name] <= high:
            raise NodesetError(f"{run}: {name} = {levels[name]:.4g} V lies outside {low} to {high} V")
    if abs(levels["totout_v"] - 0.35) > 0.05:
        raise NodesetError(f"{run}: TOTOUT = {levels['totout_v']:.4g} V is more than 50 mV from VBL")


def read_nodes(path):
    nodes = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NodesetError(f"{path}: unparsed line '{line}'")
        nodes.append((match.group("node"), float(match.group("value"))))
    if not nodes:
        raise NodesetError(f"{path}: no node voltages")
    return nodes


def core_nodes(nodes):
    """The channel's nodes under the names they have in the loop benches' baltot_core."""
    renamed = []
    for node, value in nodes:
        if node.startswith("xdut.xcore."):
            renamed.append(("xdut." + node[len("xdut.xcore."):], value))
        elif node in CORE_PORTS:
            renamed.append((CORE_PORTS[node], value))
        elif not node.startswith("xdut."):
            renamed.append((node, value))
    return renamed


def write_nodeset(path, nodes, source):
    lines = [f"* generated by tools/nodesets.py from {source}; do not edit"]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in nodes]
    path.write_text("\n".join(lines) + "\n")


def write_selection(path, kind):
    lines = [f"* {kind} nodesets, generated by tools/nodesets.py; do not edit",
             "* The bench sets ns_polarity and ns_range to the POL and RANGE of its operating point.",
             "* The ss levels serve the ss corners, the tt levels every other corner."]
    first = True
    for group in GROUPS:
        corner_test = (f"sg13g2_lv_nmos_dphibo > {SS_THRESHOLD}" if group == "ss"
                       else f"sg13g2_lv_nmos_dphibo <= {SS_THRESHOLD}")
        for polarity in (0, 1):
            for range_ in (0, 1):
                keyword = ".if" if first else ".elseif"
                first = False
                lines.append(f"{keyword} ({corner_test} && ns_polarity == {polarity} && ns_range == {range_})")
                lines.append(f".include {kind}_{group}_p{polarity}_r{range_}.spice")
    lines.append(".endif")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default="build/nodesets", help="folder of the signoff sim runs")
    parser.add_argument("-j", type=int, default=8, help="power-ups at a time")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    target = ROOT / "benches" / "nodesets"
    target.mkdir(parents=True, exist_ok=True)
    try:
        folders = run_all(out, args.j)
        for (group, (polarity, range_)), run in sorted(folders.items()):
            nodes = read_nodes(run / "nodes.ic")
            source = f"benches/nodeset.spice at {GROUPS[group]}, POL {polarity}, RANGE {range_}, step {run.name.rsplit('_', 1)[-1]}"
            write_nodeset(target / f"channel_{group}_p{polarity}_r{range_}.spice", nodes, source)
            write_nodeset(target / f"core_{group}_p{polarity}_r{range_}.spice", core_nodes(nodes), source)
        write_selection(target / "channel.spice", "channel")
        write_selection(target / "core.spice", "core")
    except (NodesetError, OSError, ValueError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    print(f"nodesets: wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
