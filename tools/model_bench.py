#!/usr/bin/env python3
"""Model of the channel against its transistors at one corner: block runs, fit and ToT gains."""
import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import hit_widths, read_ac, read_raw, read_tran
from measure import read_levels as measure_levels

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "baltot.va"
FULL_SCALE = {0: 38e-15, 1: 9.5e-15}
THRESHOLD = {0: 11e-3, 1: 28e-3}
VBL = 0.35
FRACTIONS = (0.1, 0.4, 0.7, 1.0)
TAUC = 10e-9
T_START = 20e-6
SPACING = 4e-6
PAIR_CHARGE = 4e-15
PAIR_DELAY = 1e-6


class SimulationError(RuntimeError):
    pass


# decks

GAIN_DECK = """baltot model bench: charge gain G from the strip to TOTIN, POL {polarity}
.include {header}
.include {netlist}
.include {root}/benches/strip.spice
.param polarity={polarity} sign={sign}

VDD vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Epol pol_src 0 vdd 0 {{polarity}}
Rpol pol_src pol 1k
Vrange rng 0 0

Xstrip in 0 strip cdet=10p leakage=20n sign={{sign}}
Xhit1 in 0 hit charge={charge_coarse} tauc=2n t0=200n sign={{sign}}
Xhit2 in 0 hit charge={charge_fine} tauc=2n t0=3.2u sign={{sign}}

Xcsa_core in d1 csaout pzout mirp mirn casn vdd 0 csa_core
Xcsa_feedback in csaout mirp mirn casn ibfb ibstb enib boost vdd 0 csa_feedback
Xcsa_amp d1amp csaout ibamp vdd 0 csa_amp

* M1's drain current, for gm1
Vd1 d1amp d1 0
Xbuffer pzout totin pol ibcb vdd 0 current_buffer
Xbias en pol rng eni enib rdy rdyb boost mirp mirn inr ibamp ibfb ibstb ibcb ibota ibid ibblh ibcmp vdd 0 bias

* the ToT stage's input held at its level; the other bias outputs see the diodes of their blocks
Vtotin totin 0 0.58
Xload_ota ibota ibota vdd vdd sg13_lv_pmos w=4u l=1u
Xload_id ibid ibid vdd vdd sg13_lv_pmos w=4u l=1u
Xload_blh ibblh ibblh vdd vdd sg13_lv_pmos w=4u l=1u
Xload_cmp ibcmp ibcmp vdd vdd sg13_lv_pmos w=4u l=1u

.save i(Vtotin) v(csaout) v(in) i(Vd1)
.control
optran 0 0 0 10n {settle} 0
set filetype=binary
tran 0.1n 6.2u 0 {step}
write gain_pol{polarity}.raw i(Vtotin) v(csaout) v(in) i(Vd1)
.endc
.end
"""

# FB is swept slowly up and down around VBL with TOTIN held at VREF, so that the pair's current
# gives I_d and its knee. A 20 mV step on the saturated pair at 6.5 us gives Cf,tot alone, and one
# at VBL at 20 us gives the pair's lag. The comparator input is ramped across VTH in the same run
# for its offset and hysteresis. SENSE closes a DC loop of 0.2 around VBL, so that the OTA's output
# sits where it works in the channel, and the AC run after the transient reads the open-loop gain
# as TOTOUT over SENSE. In RANGE 0 the baseline holder runs beside it with its output held at VREF
# and its input stepped around VBL.
TOT_DECK = """baltot model bench: ToT stage, comparator{holder_title}, RANGE {range}
.include {header}
.include {netlist}

VDD vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vpol pol 0 0
Erange rng 0 vdd 0 {range}
Vvbl vbl 0 {vbl}
Vvth vth 0 {vth}
Vrdy rdy 0 {{vdd}}
Vfb fb 0 PWL({fb})
Vcmp cmp 0 PWL(0 {cmp_low} 2u {cmp_low} 12u {cmp_high} 22u {cmp_low})
Etotin totin 0 xtot.vref 0 1

* OTA loop and AC injection
Eref ref 0 xtot.vref 0 1
Vinj inj ref DC 0 AC 1
Eloop sense inj totout vbl {loop_gain}

* breakpoints every 0.25 ns for 40 ns after each FB step, so that the steps' charge is resolved
* under the run's long maximum step
{grids}
Xtot totin sense totout fb vbl rng ibota ibid vdd 0 tot_stage
Xcomparator cmp vth out rdy ibcmp vdd 0 comparator
Xbias en pol rng eni enib rdyx rdyb boost vdd 0 inr ibamp ibfb ibstb ibcb ibota ibid ibblh ibcmp vdd 0 bias
Xload_amp ibamp ibamp vdd vdd sg13_lv_pmos w=4u l=1u
Xload_fb ibfb ibfb vdd vdd sg13_lv_pmos w=4u l=1u
Xload_stb ibstb ibstb vdd vdd sg13_lv_pmos w=4u l=1u
Xload_cb ibcb ibcb vdd vdd sg13_lv_pmos w=4u l=1u
Xload out outb vdd 0 sg13g2_inv_1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{holder}
.save i(Etotin) v(fb) v(cmp) v(out) v(totin) v(totout) v(sense) v(ref){holder_saves}
.control
optran 0 0 0 10n {settle} 0
set filetype=binary
tran 1n 22u 0 {step}
write tot_range{range}.raw i(Etotin) v(fb) v(cmp) v(out) v(totin) v(totout){holder_saves}
{ac}
.endc
.end
"""

# The holder's ready delay is over (RDYB low), and INR rises after the operating point, so that
# the operating point presets VI to the level at which its sink balances its source.
HOLDER_BLOCK = """
* baseline holder after its ready delay
Vrdyb_holder rdyb_holder 0 0
Vinr_holder inr_holder 0 PWL(0 0 0.2u 0 0.201u {vdd})
Vholder_in holder_in 0 PWL({holder_in})
Eholder holder_out 0 xtot.vref 0 1
Xholder holder_in vbl holder_out ibblh rdyb_holder inr_holder vdd 0 baseline_holder
"""

HOLDER_LOAD = "Xload_blh ibblh ibblh vdd vdd sg13_lv_pmos w=4u l=1u\n"

# Every ac solves its own operating point, so the levels come from that one. 20 us of transient
# settle the OTA and its bias from zero.
OTA_AC = """optran 0 0 0 10n 20u 0
ac dec 10 100 1g
let totout_v = @n.xtot.xmon.nsg13_lv_nmos[vds]
let vref_v = @n.xtot.xrfn.nsg13_lv_nmos[vds]
let tail_ua = @n.xtot.xt1.nsg13_lv_nmos[ids] * 4e6
print totout_v vref_v tail_ua > tot_ac_state.txt
write tot_ac.raw v(totout) v(sense) v(ref)"""

CHANNEL_DECK = """baltot model bench: transistor channel, four charges, POL {polarity} RANGE {range}
.include {header}
.include {netlist}
.param polarity={polarity} range={range} cdet=10p leakage=20n tauc={tauc}
.include {root}/benches/strip.spice
.include {root}/benches/pins.spice
.include {root}/design/baltot.spice
.include {root}/benches/settle.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {{vdd}}
Ven en_src 0 PWL(0 0 0.5u 0 0.5005u {{vdd}})
Ren en_src en 1k
Xstrip in 0 strip cdet={{cdet}} leakage={{leakage}} sign={{sign}}
Xdut in out vth vbl pol rng en vdd 0 baltot
{hits}

.save v(out) v(xdut.totout)
.control
set filetype=binary
tran 0.5n {stop} 0 5n
write channel_pol{polarity}_range{range}.raw v(out) v(xdut.totout)
.endc
.end
"""

MODEL_DECK = """baltot model bench: Verilog-A model, {title}
.include {root}/benches/strip.spice
.param sign={sign}

Vdd vdd 0 {vdd}
Vvbl vbl 0 {vbl}
Vvth vth 0 {vth}
Vpol pol 0 {pol_level}
Vrange rng 0 {range_level}
Ven en 0 {vdd}
Xstrip in 0 strip cdet=10p leakage=20n sign={{sign}}
{hits}
N1 in out vth vbl pol rng en vdd 0 channel
.model channel baltot {parameters}
Cload out 0 25f
{options}

.control
pre_osdi {osdi}
set filetype=binary
tran 0.5n {stop} 0 {step}
write {name}.raw v(out)
.endc
.end
"""


def hit_lines(charges, times, tauc=TAUC):
    return "\n".join(f"Xhit{k} in 0 hit charge={q:.6g} tauc={tauc:.6g} t0={t:.6g} sign={{sign}}"
                     for k, (q, t) in enumerate(zip(charges, times), 1))


# running ngspice

STOPS = ("timestep too small", "simulation interrupted", "aborted", "doanalyses:", "no convergence")


def run_ngspice(folder, name, deck, log_lines):
    """Run one deck in the folder; raise SimulationError on any failure."""
    path = folder / f"{name}.spice"
    path.write_text(deck)
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = time.time() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    log_lines.append(f"{name}: {cpu:.1f} s CPU, {elapsed:.1f} s")
    print(f"ran {name} in {cpu:.1f} s CPU ({elapsed:.1f} s)", flush=True)
    lowered = log.lower()
    stopped = [s for s in STOPS if s in lowered]
    if result.returncode != 0 or stopped:
        tail = "\n".join(log.splitlines()[-15:])
        raise SimulationError(f"{name}: ngspice failed ({', '.join(stopped) or 'exit ' + str(result.returncode)})\n{tail}")
    return log


def write_spiceinit(folder, osdi):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {pdk / (model + '.osdi')}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_model(folder):
    target = folder / "baltot.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return target


# stimuli of the ToT run

FB_STEP = 0.02
FB_SWING = 0.3
SATURATED_STEP = (6.5e-6, 6.75e-6)
LAG_STEP = 20e-6
EDGE = 1e-9

HOLDER_SMALL = 0.01
HOLDER_LARGE = 0.2
# (start, end, TOTOUT - VBL) of the holder's input steps
HOLDER_STEPS = ((2e-6, 6e-6, HOLDER_SMALL), (6e-6, 10e-6, -HOLDER_SMALL),
                (10e-6, 14e-6, HOLDER_LARGE), (14e-6, 18e-6, -HOLDER_LARGE))
HOLDER_CAP = 8e-12
OTA_LOOP_GAIN = 0.2


def pwl(points):
    return " ".join(f"{t:.7g} {v:.7g}" for t, v in points)


def fb_wave(vbl):
    high, low = vbl + FB_SWING, vbl - FB_SWING
    up, down = SATURATED_STEP
    return pwl([(0, vbl), (2e-6, vbl), (6e-6, high), (up, high), (up + EDGE, high + FB_STEP),
                (down, high + FB_STEP), (down + EDGE, high), (7e-6, high), (15e-6, low), (16e-6, low),
                (18e-6, vbl), (LAG_STEP, vbl), (LAG_STEP + EDGE, vbl + FB_STEP), (22e-6, vbl + FB_STEP)])


def step_grids():
    lines = []
    for k, edge in enumerate((*SATURATED_STEP, LAG_STEP)):
        lines.append(f"Vgrid{k} grid{k} 0 PULSE(0 1m {edge:.7g} 0.25n 0.25n 0 0.5n 80)")
        lines.append(f"Rgrid{k} grid{k} 0 1meg")
    return "\n".join(lines)


def holder_wave(vbl):
    points = [(0, vbl)]
    level = vbl
    for begin, _, offset in HOLDER_STEPS:
        points += [(begin, level), (begin + EDGE, vbl + offset)]
        level = vbl + offset
    end = HOLDER_STEPS[-1][1]
    points += [(end, level), (end + EDGE, vbl), (22e-6, vbl)]
    return pwl(points)


# levels of the live blocks

GAIN_LEVELS = {"in_v": (0.1, 0.5), "csaout_v": (0.4, 0.85), "m1_ua": (200.0, 1000.0)}
TOT_LEVELS = {"vref_v": (0.4, 0.8), "totout_offset_mv": (-100.0, 100.0)}
ID_RANGE = {0: (1e-6, 6e-6), 1: (0.2e-6, 1.6e-6)}
OTA_LEVELS = {"totout_v": (0.25, 0.45), "vref_v": (0.4, 0.8), "tail_ua": (4.0, 20.0)}
HOLDER_LEVELS = {"vi_v": (0.1, 0.8), "rest_na": (-2000.0, 2000.0)}


def check_live(label, levels, windows):
    """Raise unless every level lies in its window; a missing level counts as wrong."""
    wrong = []
    for name, (low, high) in windows.items():
        value = levels.get(name)
        if value is None or not math.isfinite(value) or not low <= value <= high:
            wrong.append(f"{name} = {value} (expected {low} to {high})")
    if wrong:
        raise ValueError(f"{label}: block not in its working state: " + "; ".join(wrong))


def read_levels(path):
    """The 'name = value' lines that ngspice printed; a file without any fails."""
    levels = measure_levels(path)
    if not levels:
        raise ValueError(f"{path}: no levels")
    return levels


def mean_between(t, v, start, stop):
    window = (t > start) & (t < stop)
    if window.sum() < 2:
        raise ValueError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(v[window]))


def slope_between(t, v, start, stop):
    window = (t > start) & (t < stop)
    if window.sum() < 3:
        raise ValueError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    return float(np.polyfit(t[window] - start, v[window], 1)[0])


def integral_between(t, v, start, stop):
    """Trapezoidal integral from start to stop exactly, with both ends interpolated."""
    inside = (t > start) & (t < stop)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times))


def cumulative(t, v):
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (v[1:] + v[:-1]))])


def step_time(t, v, start, stop, fraction=0.5):
    """Time at which v, between start and stop, has made the fraction of its whole step."""
    window = (t >= start) & (t <= stop)
    tw, vw = t[window], v[window]
    base = vw[0]
    extreme = vw[np.argmax(np.abs(vw - base))]
    level = base + fraction * (extreme - base)
    rising = extreme > base
    above = (vw >= level) if rising else (vw <= level)
    k = int(np.argmax(above))
    if k == 0:
        raise ValueError("no step found")
    return tw[k - 1] + (level - vw[k - 1]) / (vw[k] - vw[k - 1]) * (tw[k] - tw[k - 1]), extreme - base


def extract_gm1(t, v_in, drain, start, stop):
    """M1's transconductance from its drain current against IN during a hit.

    The drain current is the ammeter's into the core's D1, which rises with IN. Its integral is fitted to gm1 times the integral of IN plus a capacitance times IN, so that the
    gate-drain current does not enter gm1.
    """
    before = (t > start - 60e-9) & (t < start - 5e-9)
    if before.sum() < 3:
        raise ValueError("no samples before the hit")
    window = (t >= start - 5e-9) & (t <= stop)
    tw = t[window]
    d_in = v_in[window] - np.mean(v_in[before])
    d_drain = drain[window] - np.mean(drain[before])
    if np.max(np.abs(d_in)) < 1e-5:
        raise ValueError("IN does not move in the hit")
    columns = np.column_stack([cumulative(tw, d_in), d_in])
    (slope, _), *_ = np.linalg.lstsq(columns, cumulative(tw, d_drain), rcond=None)
    gm1 = float(slope)
    if gm1 <= 0:
        raise ValueError(f"M1's drain current does not rise with IN (gm1 {gm1:.3g} S)")
    return gm1


def extract_gain(t, current, csaout, charges, starts, v_in=None, drain=None):
    """G from the charge into TOTIN, Cf from the CSAOUT step, Rf from its decay, CSA and buffer times."""
    results = []
    for charge, start in zip(charges, starts):
        before = (t > start - 60e-9) & (t < start - 5e-9)
        if before.sum() < 3:
            raise ValueError("no samples before the hit")
        standing = float(np.mean(current[before]))
        window = (t >= start - 5e-9) & (t <= start + 2.8e-6)
        signal = current[window] - standing
        collected = float(np.trapezoid(signal, t[window]))
        results.append(abs(collected) / charge)
    # CSA of the first (coarse) hit
    start = starts[0]
    t50_csa, step = step_time(t, csaout, start - 5e-9, start + 150e-9)
    t10, _ = step_time(t, csaout, start - 5e-9, start + 150e-9, 0.1)
    t90, _ = step_time(t, csaout, start - 5e-9, start + 150e-9, 0.9)
    before = (t > start - 60e-9) & (t < start - 5e-9)
    csa_rest = float(np.mean(csaout[before]))
    cf = charges[0] / abs(step)
    # Rf Cf from the decay between 0.4 and 1.6 us after the hit
    late = (t > start + 0.4e-6) & (t < start + 1.6e-6)
    excursion = np.abs(csaout[late] - csa_rest)
    if np.any(excursion <= 0):
        raise ValueError("CSAOUT decay crosses its rest level")
    slope = np.polyfit(t[late], np.log(excursion), 1)[0]
    if slope >= 0:
        raise ValueError("CSAOUT does not decay")
    rf = -1 / slope / cf
    # buffer pole from the delay of the TOTIN charge behind the CSAOUT step
    window = (t >= start - 5e-9) & (t <= start + 150e-9)
    before_current = float(np.mean(current[(t > start - 60e-9) & (t < start - 5e-9)]))
    charge_in = cumulative(t[window], current[window] - before_current)
    t50_out, _ = step_time(t[window], charge_in, start - 5e-9, start + 150e-9)
    result = {
        "gain_coarse": results[0], "gain_fine": results[1], "cf": cf, "rf": rf,
        "csa_rise": (t90 - t10), "tau_buffer": max(t50_out - t50_csa, 0.2e-9), "csa_level": csa_rest,
        "standing_na": standing * 1e9,
    }
    if v_in is not None and drain is not None:
        result["gm1"] = extract_gm1(t, v_in, drain, start, start + 100e-9)
        result["in_level"] = float(np.mean(v_in[before]))
        result["m1_ua"] = float(np.mean(drain[before])) * 1e6
    return result


def step_charge(t, current, edge, before, settle, window):
    """Charge of a step response over the window less the settled current's share, and that step."""
    base = mean_between(t, current, edge - before, edge)
    settled = mean_between(t, current, edge + window, edge + window + settle)
    charge = integral_between(t, current - base, edge - 0.5e-9, edge + window)
    return charge - (settled - base) * (window - 0.5 * EDGE), settled - base


def extract_tot(t, current, fb, cmp, out, vdd, vth):
    """I_d, knee, Cf,tot and lag of the pair from the FB sweep and steps; the comparator's trip points."""
    # Etotin's current flows from TOTIN into the source: the pair's current into TOTIN is +i
    pair = current

    rest = mean_between(t, pair, 1.5e-6, 2e-6)
    high = mean_between(t, pair, 6.2e-6, 6.5e-6)
    low = mean_between(t, pair, 15.5e-6, 16e-6)
    id_high = high - rest
    id_low = rest - low
    if id_high <= 0 or id_low <= 0:
        raise ValueError(f"the pair's current does not follow FB ({id_high:.3g} A up, {id_low:.3g} A down)")

    # up ramp 2-6 us, down ramp 7-15 us, both through VBL
    up = (t > 2.2e-6) & (t < 5.8e-6)
    down = (t > 7.2e-6) & (t < 14.8e-6)
    rate_up = FB_SWING / 4e-6
    rate_down = -2 * FB_SWING / 8e-6
    # the up ramp's samples start 15 mV above VBL, so the grid starts at 20 mV to avoid clamping
    grid = np.linspace(0.02, 0.28, 27)
    i_up = np.interp(grid, fb[up] - VBL, pair[up])
    order = np.argsort(fb[down])
    i_down = np.interp(grid, fb[down][order] - VBL, pair[down][order])

    # knee of I_d tanh(v / knee), fitted to the static curve from 20 to 280 mV
    static = 0.5 * (i_up + i_down)
    knees = np.linspace(0.03, 0.4, 371)
    misfit = [np.sum((static - id_high * np.tanh(grid / k)) ** 2) for k in knees]
    best = int(np.argmin(misfit))
    if best in (0, len(knees) - 1):
        raise ValueError(f"the pair's current is no tanh of FB (knee fit ends at {knees[best]:.3g} V)")
    knee = float(knees[best])

    # Cf,tot alone from the step on the saturated pair, up and down
    up_edge, down_edge = SATURATED_STEP
    charge_up, _ = step_charge(t, pair, up_edge, 0.1e-6, 0.05e-6, 0.15e-6)
    charge_down, _ = step_charge(t, pair, down_edge, 0.05e-6, 0.05e-6, 0.15e-6)
    cf_up, cf_down = charge_up / FB_STEP, -charge_down / FB_STEP
    if cf_up <= 0 or cf_down <= 0:
        raise ValueError(f"no charge through Cf,tot ({cf_up:.3g} F up, {cf_down:.3g} F down)")
    cf_tot = 0.5 * (cf_up + cf_down)

    # The step at VBL carries Cf,tot's charge and the pair's current, which comes lag late, so
    # its charge less Cf's share gives the lag. The Cf spike lasts for several ns through the
    # series switches at the slow corners, so the lag cannot be read from the current's shape.
    charge, pair_step = step_charge(t, pair, LAG_STEP, 0.5e-6, 0.3e-6, 0.2e-6)
    if pair_step < 1e-9:
        raise ValueError("the pair current does not follow the FB step")
    lag = (cf_tot * FB_STEP - charge) / pair_step

    # the ramps' up/down difference checks both steps: Cf,tot less gm lag near VBL, Cf,tot alone
    # on the saturated pair
    difference = (i_up - i_down) / (rate_up - rate_down)
    cf_ramp = float(np.mean(difference[grid <= 0.03]))
    cf_ramp_saturated = float(np.mean(difference[grid >= 0.15]))

    # comparator trip points
    level = vdd / 2
    rise_times = np.nonzero((out[:-1] <= level) & (out[1:] > level))[0]
    fall_times = np.nonzero((out[:-1] > level) & (out[1:] <= level))[0]
    if len(rise_times) != 1 or len(fall_times) != 1:
        raise ValueError(f"comparator gave {len(rise_times)} rising and {len(fall_times)} falling edges")
    # the 10 ns decision delay at 2 mV/us moves each trip point by 0.02 mV
    trip_up = float(cmp[rise_times[0]]) - vth
    trip_down = float(cmp[fall_times[0]]) - vth
    return {
        "id": id_high, "id_low": id_low, "knee": knee, "cftot": cf_tot, "cftot_up": cf_up,
        "cftot_down": cf_down, "lag": lag, "pair_step": pair_step,
        "cftot_ramp": cf_ramp, "cftot_ramp_saturated": cf_ramp_saturated,
        "cmp_offset": 0.5 * (trip_up + trip_down), "cmp_hysteresis": trip_up - trip_down,
    }


def extract_ota(freq, totout, sense, reference):
    """Open-loop DC gain and gain-bandwidth of the OTA from TOTOUT over its input (SENSE - VREF).

    The gain-bandwidth is |A| f where |A| falls through 10, near the crossover of the ToT loop.
    """
    freq = np.asarray(freq, dtype=float)
    gain = -np.asarray(totout, dtype=complex) / (np.asarray(sense, dtype=complex) - np.asarray(reference, dtype=complex))
    if len(freq) < 10 or not np.all(np.isfinite(gain)):
        raise ValueError("OTA response: too few or non-finite points")
    if gain[0].real <= 0:
        raise ValueError(f"OTA response: not inverting at {freq[0]:.3g} Hz (A = {gain[0]:.3g})")
    dc_gain = float(abs(gain[0]))
    magnitude = np.abs(gain)
    if abs(magnitude[1] / magnitude[0] - 1) > 0.05:
        raise ValueError(f"OTA response: not flat at {freq[0]:.3g} Hz")
    if dc_gain <= 10 or magnitude[-1] >= 10:
        raise ValueError(f"OTA response: |A| does not fall through 10 (DC {dc_gain:.3g}, last {magnitude[-1]:.3g})")
    k = int(np.argmax(magnitude < 10))
    lf = np.log(freq[k - 1]) + (np.log(10) - np.log(magnitude[k - 1])) / (
        np.log(magnitude[k]) - np.log(magnitude[k - 1])) * (np.log(freq[k]) - np.log(freq[k - 1]))
    return {"ota_gain": dc_gain, "ota_gbw": float(10 * np.exp(lf))}


def holder_slopes(t, current, hold):
    """Slopes of the holder's output current and of VI in each input step, skipping its first 0.5 us."""
    slopes = []
    for begin, end, offset in HOLDER_STEPS:
        slopes.append((offset, slope_between(t, current, begin + 0.5e-6, end),
                       slope_between(t, hold, begin + 0.5e-6, end)))
    return slopes


def solve_knee(ratio, small, large):
    """knee with tanh(small / knee) / tanh(large / knee) = ratio, by bisection."""
    if not 0 < ratio < 1:
        raise ValueError(f"holder: small-step rate is {ratio:.3g} of the slew rate")
    low, high = small / 20, large * 20
    for _ in range(100):
        middle = math.sqrt(low * high)
        if math.tanh(small / middle) / math.tanh(large / middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def extract_holder(t, current, hold):
    """Baseline holder: transconductance of VI onto TOTIN, VI's slew, knee and input offset.

    current is the holder's current into TOTIN; it must rise, and VI fall, while TOTOUT is above VBL.
    """
    steps = {offset: (i_rate, v_rate) for offset, i_rate, v_rate in holder_slopes(t, current, hold)}
    small_up, small_down = steps[HOLDER_SMALL], steps[-HOLDER_SMALL]
    large_up, large_down = steps[HOLDER_LARGE], steps[-HOLDER_LARGE]
    slew_current = 0.5 * (large_up[0] - large_down[0])
    slew_hold = 0.5 * (large_up[1] - large_down[1])
    if slew_current <= 0:
        raise ValueError(f"holder: its current falls while TOTOUT is above VBL ({slew_current:.3g} A/s)")
    if slew_hold >= 0:
        raise ValueError(f"holder: VI rises while TOTOUT is above VBL ({slew_hold:.3g} V/s)")
    small = 0.5 * (small_up[0] - small_down[0])
    knee = solve_knee(small / slew_current, HOLDER_SMALL, HOLDER_LARGE)
    # the rate goes through zero where TOTOUT - VBL is the offset
    offset = -HOLDER_SMALL * (small_up[0] + small_down[0]) / (small_up[0] - small_down[0])
    gout = slew_current / -slew_hold
    return {
        "blh_gout": gout, "blh_tail": HOLDER_CAP * -slew_hold, "blh_cap": HOLDER_CAP, "blh_knee": knee,
        "blh_offset": offset, "blh_slew": slew_current,
    }


def gain_per_fc(charges, widths):
    """ToT gain in ns/fC from a straight-line fit of width against charge."""
    charges = np.asarray(charges, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if len(charges) != len(widths) or len(charges) < 2:
        raise ValueError("need two or more charges with their widths")
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise ValueError("every width must be a positive number")
    return float(np.polyfit(charges * 1e15, widths * 1e9, 1)[0])


def worst_error(model_gains, transistor_gains):
    """Largest |model / transistor - 1| in %, with the key where it falls."""
    if set(model_gains) != set(transistor_gains) or not model_gains:
        raise ValueError("model and transistor gains must cover the same settings")
    errors = {key: abs(model_gains[key] / transistor_gains[key] - 1) * 100 for key in model_gains}
    key = max(errors, key=errors.get)
    return errors[key], key


def csa_load(rise_10_90, cf, cdet=10e-12, cgs=2.1e-12, gm1=12.4e-3):
    """Load at the model's CSA output that gives the measured 10-90% rise at the bench's Cdet."""
    tau = rise_10_90 / 2.2
    c_input = cdet + cgs
    beta = cf / (c_input + cf)
    return max(tau * gm1 * beta - cf * c_input / (c_input + cf), 0.1e-12)


def model_parameters(gain, tot, holder, ota, polarity):
    """The model's cards for the coarse and the fine range of one polarity."""
    csa = gain[polarity]
    card = {
        "gain": csa["gain_coarse"], "cf": csa["cf"], "rf": csa["rf"],
        "in_level": csa["in_level"], "csa_level": csa["csa_level"], "tau_buffer": csa["tau_buffer"],
        "gm1": csa["gm1"], "csa_load": csa_load(csa["csa_rise"], csa["cf"], gm1=csa["gm1"]),
        "ota_gain": ota["ota_gain"], "ota_gbw": ota["ota_gbw"],
        "cmp_offset": tot[0]["cmp_offset"], "cmp_hysteresis": max(tot[0]["cmp_hysteresis"], 0.2e-3),
    }
    # The model's pair lags by at least nothing, and Cf,tot takes up the rest, so that the
    # pair's low-frequency admittance gm + s (Cf,tot - gm lag) stays what the block run gave.
    for range_, name in ((0, "coarse"), (1, "fine")):
        part = tot[range_]
        gm = part["id"] / part["knee"]
        lag = max(part["lag"], 0.0)
        card[f"id_{name}"] = part["id"]
        card[f"knee_{name}"] = part["knee"]
        card[f"cftot_{name}"] = part["cftot"] - gm * (part["lag"] - lag)
        card[f"lag_{name}"] = lag
    card.update({key: holder[key] for key in ("blh_gout", "blh_tail", "blh_cap", "blh_knee", "blh_offset")})
    # the fine hits see the gain of a fine-sized charge
    card_fine = dict(card, gain=csa["gain_fine"])
    return card, card_fine


def card_text(card):
    return " ".join(f"{k}={v:.6g}" for k, v in card.items())


def run_model(folder, osdi, name, card, polarity, range_, charges, times, stop, vdd, log_lines):
    deck = MODEL_DECK.format(
        root=ROOT, title=name, sign=1 - 2 * polarity, vdd=vdd, vbl=VBL, vth=VBL + THRESHOLD[range_],
        pol_level=vdd * polarity, range_level=vdd * range_, hits=hit_lines(charges, times),
        parameters=card_text(card), osdi=osdi, stop=f"{stop:.6g}", step="0.2n", name=name, options="")
    run_ngspice(folder, name, deck, log_lines)
    t, v = read_tran(folder / f"{name}.raw", "v(out)")
    return hit_widths(t, v, vdd / 2, times)


def real_vectors(path, names):
    t, values = read_raw(path, names, plot="Transient Analysis")
    if any(np.iscomplexobj(v) and np.any(v.imag != 0) for v in values):
        raise ValueError(f"{path}: complex values in a transient")
    return t, [np.real(v) for v in values]


def load_gain_run(path):
    t, (current, csaout, v_in, drain) = real_vectors(path, ["i(vtotin)", "v(csaout)", "v(in)", "i(vd1)"])
    return t, current, csaout, v_in, drain


def load_tot_run(path, with_holder):
    names = ["i(etotin)", "v(fb)", "v(cmp)", "v(out)", "v(totin)", "v(totout)"]
    if with_holder:
        names += ["i(eholder)", "v(xholder.vi)"]
    return real_vectors(path, names)


def standing_baseline(t, totout, first_hit):
    """TOTOUT less VBL over the microsecond before the first hit."""
    return mean_between(t, totout, first_hit - 1e-6, first_hit - 20e-9) - VBL


def run_gain_blocks(folder, header, netlist, settle, log_lines):
    """G, the CSA and the buffer for each polarity."""
    gain = {}
    charges = (FULL_SCALE[0] / 2, FULL_SCALE[1] / 2)
    starts = (200e-9, 3.2e-6)
    for polarity in (0, 1):
        name = f"gain_pol{polarity}"
        deck = GAIN_DECK.format(root=ROOT, header=header, netlist=netlist, polarity=polarity, sign=1 - 2 * polarity,
                                charge_coarse=charges[0], charge_fine=charges[1],
                                settle=f"{settle:.6g}", step="0.5n")
        run_ngspice(folder, name, deck, log_lines)
        t, current, csaout, v_in, drain = load_gain_run(folder / f"{name}.raw")
        result = extract_gain(t, current, csaout, charges, starts, v_in, drain)
        check_live(name, {"in_v": result["in_level"], "csaout_v": result["csa_level"], "m1_ua": result["m1_ua"]},
                   GAIN_LEVELS)
        gain[polarity] = result
    return gain


def run_tot_blocks(folder, header, netlist, vdd, settle, log_lines):
    """Pair, Cf,tot and comparator for each range; the OTA and the baseline holder in RANGE 0."""
    tot = {}
    for range_ in (0, 1):
        name = f"tot_range{range_}"
        vth = VBL + THRESHOLD[range_]
        with_holder = range_ == 0
        holder_saves = " i(Eholder) v(xholder.vi)" if with_holder else ""
        deck = TOT_DECK.format(
            header=header, netlist=netlist, range=range_, vbl=VBL, vth=vth, fb=fb_wave(VBL),
            cmp_low=vth - 0.01, cmp_high=vth + 0.01, loop_gain=OTA_LOOP_GAIN, settle=f"{settle:.6g}", step="5n", grids=step_grids(),
            holder_title=", baseline holder" if with_holder else "",
            holder=HOLDER_BLOCK.format(vdd=vdd, holder_in=holder_wave(VBL)) if with_holder else HOLDER_LOAD,
            holder_saves=holder_saves, ac=OTA_AC if with_holder else "")
        run_ngspice(folder, name, deck, log_lines)
        t, values = load_tot_run(folder / f"{name}.raw", with_holder)
        current, fb, cmp, out, totin, totout = values[:6]
        check_live(name, {"vref_v": mean_between(t, totin, 1.5e-6, 2e-6),
                          "totout_offset_mv": (mean_between(t, totout, 1.5e-6, 2e-6) - VBL) * 1e3}, TOT_LEVELS)
        tot[range_] = extract_tot(t, current, fb, cmp, out, vdd, vth)
        low, high = ID_RANGE[range_]
        if not low <= tot[range_]["id"] <= high:
            raise ValueError(f"{name}: I_d {tot[range_]['id']:.3g} A outside {low:.3g} to {high:.3g} A")
        if with_holder:
            holder_current, hold = values[6:]
            check_live(f"{name}, holder", {"vi_v": mean_between(t, hold, 1e-6, 2e-6),
                                           "rest_na": mean_between(t, holder_current, 1e-6, 2e-6) * 1e9},
                       HOLDER_LEVELS)
            holder = extract_holder(t, holder_current, hold)
            check_live(f"{name}, OTA", read_levels(folder / "tot_ac_state.txt"), OTA_LEVELS)
            freq, (ac_out, ac_sense, ac_ref) = read_ac(folder / "tot_ac.raw", ["v(totout)", "v(sense)", "v(ref)"])
            ota = extract_ota(freq, ac_out, ac_sense, ac_ref)
    return tot, holder, ota


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, default=40e-6, help="transient operating point of the block runs, s")
    parser.add_argument("--blocks-only", action="store_true", help="stop after the block runs and the parameters")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"model_bench: {missing} is not set")
    log_lines = []
    try:
        osdi = compile_model(folder)
        write_spiceinit(folder, osdi)

        gain = run_gain_blocks(folder, header, netlist, args.settle, log_lines)
        tot, holder, ota = run_tot_blocks(folder, header, netlist, vdd, args.settle, log_lines)

        # parameters
        cards = {}
        lines = [f"corner = {os.environ.get('SIGNOFF_CORNER', '?')}"]
        for polarity in (0, 1):
            cards[polarity] = model_parameters(gain, tot, holder, ota, polarity)
            for range_, card in zip((0, 1), cards[polarity]):
                lines.append(f"pol{polarity}_range{range_}: {card_text(card)}")
        for polarity in (0, 1):
            for key, value in gain[polarity].items():
                print(f"pol{polarity}_{key} = {value:.6g}")
        for range_ in (0, 1):
            for key, value in tot[range_].items():
                print(f"range{range_}_{key} = {value:.6g}")
            tau_k = tot[range_]["cftot"] * tot[range_]["knee"] / tot[range_]["id"]
            print(f"range{range_}_tau_k_ns = {tau_k * 1e9:.3f}")
        for key, value in {**ota, **holder}.items():
            print(f"{key} = {value:.6g}")
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
        if args.blocks_only:
            (folder / "model_times.txt").write_text("\n".join(log_lines) + "\n")
            return 0

        # The same hits on the transistors and on the model. The channel's ready delay can end
        # before its holder has settled TOTOUT, and the slow integrator then needs far longer than
        # the hits to remove the rest (3 to 6 mV at ss_cold). The model's holder settles exactly, so
        # the model runs once on its own baseline and once with its holder's zero moved to the
        # channel's standing baseline, which gives the agreement.
        transistor_gain = {}
        model_gain = {}
        own_gain = {}
        for range_ in (0, 1):
            for polarity in (0, 1):
                charges_q = [f * FULL_SCALE[range_] for f in FRACTIONS]
                times = [T_START + SPACING * k for k in range(len(FRACTIONS))]
                stop = times[-1] + 1.5e-6
                deck = CHANNEL_DECK.format(root=ROOT, header=header, netlist=netlist, polarity=polarity, range=range_,
                                           tauc=TAUC, hits=hit_lines(charges_q, times), stop=f"{stop:.6g}")
                name = f"channel_pol{polarity}_range{range_}"
                run_ngspice(folder, name, deck, log_lines)
                t, (v, totout) = real_vectors(folder / f"{name}.raw", ["v(out)", "v(xdut.totout)"])
                widths = hit_widths(t, v, vdd / 2, times)
                baseline = standing_baseline(t, totout, T_START)
                print(f"baseline_pol{polarity}_range{range_}_mv = {baseline * 1e3:.3f}")
                model_times = [x - T_START + 2e-6 for x in times]
                card = cards[polarity][range_]
                own_widths = run_model(folder, osdi, f"model_pol{polarity}_range{range_}", card, polarity, range_,
                                       charges_q, model_times, stop - T_START + 2e-6, vdd, log_lines)
                model_widths = run_model(folder, osdi, f"model_baseline_pol{polarity}_range{range_}",
                                         dict(card, blh_offset=baseline), polarity, range_,
                                         charges_q, model_times, stop - T_START + 2e-6, vdd, log_lines)
                for fraction, w, m, own in zip(FRACTIONS, widths, model_widths, own_widths):
                    print(f"width_pol{polarity}_range{range_}_{int(fraction * 100)}pct: transistors {w * 1e9:.2f} ns,"
                          f" model {m * 1e9:.2f} ns, model on its own baseline {own * 1e9:.2f} ns")
                key = (polarity, range_)
                transistor_gain[key] = gain_per_fc(charges_q, widths)
                model_gain[key] = gain_per_fc(charges_q, model_widths)
                own_gain[key] = gain_per_fc(charges_q, own_widths)
                print(f"gain_pol{polarity}_range{range_}_ns_per_fc = {transistor_gain[key]:.4f}")
                print(f"model_gain_pol{polarity}_range{range_}_ns_per_fc = {model_gain[key]:.4f}")
                print(f"model_own_gain_pol{polarity}_range{range_}_ns_per_fc = {own_gain[key]:.4f}")

        error, where = worst_error(model_gain, transistor_gain)
        own_error, own_where = worst_error(own_gain, transistor_gain)
        print(f"worst agreement at POL {where[0]} RANGE {where[1]}")
        print(f"worst agreement on the model's own baseline at POL {own_where[0]} RANGE {own_where[1]}")

        # pulse pair on the model alone, coarse, both polarities
        change = 0.0
        for polarity in (0, 1):
            card = cards[polarity][0]
            alone = run_model(folder, osdi, f"pair_alone_pol{polarity}", card, polarity, 0,
                              [PAIR_CHARGE], [2e-6], 5e-6, vdd, log_lines)
            pair = run_model(folder, osdi, f"pair_pol{polarity}", card, polarity, 0,
                             [FULL_SCALE[0], PAIR_CHARGE], [2e-6, 2e-6 + PAIR_DELAY], 6e-6, vdd, log_lines)
            if math.isnan(alone[0]) or math.isnan(pair[1]):
                raise SimulationError(f"pulse pair, POL {polarity}: the 4 fC hit gave no pulse")
            print(f"pair_pol{polarity}: alone {alone[0] * 1e9:.2f} ns, after full scale {pair[1] * 1e9:.2f} ns")
            change = max(change, abs(pair[1] / alone[0] - 1) * 100)
    except (SimulationError, ValueError, FileNotFoundError) as error_:
        print(f"model_bench: {error_}", file=sys.stderr)
        (folder / "model_times.txt").write_text("\n".join(log_lines) + "\n")
        return 1
    (folder / "model_times.txt").write_text("\n".join(log_lines) + "\n")
    print(f"cpu_s = {sum(float(line.split()[1]) for line in log_lines):.1f}")
    print(f"tot_gain_error_pct = {error:.3f}")
    print(f"tot_gain_error_own_baseline_pct = {own_error:.3f}")
    print(f"pair_change_pct = {change:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
