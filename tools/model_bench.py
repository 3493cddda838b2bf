#!/usr/bin/env python3
"""Model of the channel against its transistors at one corner: block runs, fit and ToT gains."""
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import hit_widths, read_raw, read_tran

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
Xcsa_amp d1 csaout ibamp vdd 0 csa_amp
Xbuffer pzout totin pol ibcb vdd 0 current_buffer
Xbias en pol rng eni enib rdy rdyb boost mirp mirn inr ibamp ibfb ibstb ibcb ibota ibid ibblh ibcmp vdd 0 bias

* the ToT stage's input held at its level; the other bias outputs see the diodes of their blocks
Vtotin totin 0 0.58
Xload_ota ibota ibota vdd vdd sg13_lv_pmos w=4u l=1u
Xload_id ibid ibid vdd vdd sg13_lv_pmos w=4u l=1u
Xload_blh ibblh ibblh vdd vdd sg13_lv_pmos w=4u l=1u
Xload_cmp ibcmp ibcmp vdd vdd sg13_lv_pmos w=4u l=1u

.save i(Vtotin) v(csaout) v(in)
.control
optran 0 0 0 10n {settle} 0
set filetype=binary
tran 0.1n 6.2u 0 {step}
write gain_pol{polarity}.raw i(Vtotin) v(csaout) v(in)
.endc
.end
"""

# FB is swept slowly up and down around VBL with TOTIN held at VREF, so that the pair's
# current gives I_d and its knee, and the up/down difference gives Cf,tot less the lag's share.
# A 20 mV step at 20 us gives the lag of the pair gates. The comparator input is ramped
# across VTH in the same run for its offset and hysteresis.
TOT_DECK = """baltot model bench: ToT pair, feedback capacitor and comparator, RANGE {range}
.include {header}
.include {netlist}

VDD vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vpol pol 0 0
Erange rng 0 vdd 0 {range}
Vvbl vbl 0 {vbl}
Vvth vth 0 {vth}
Vrdy rdy 0 {{vdd}}
Vfb fb 0 PWL(0 {vbl} 2u {vbl} 6u {high} 7u {high} 15u {low} 16u {low} 18u {vbl} 20u {vbl} 20.001u {step_high} 22u {step_high})
Vcmp cmp 0 PWL(0 {cmp_low} 2u {cmp_low} 12u {cmp_high} 22u {cmp_low})
Etotin totin 0 xtot.vref 0 1

Xtot totin totin totout fb vbl rng ibota ibid vdd 0 tot_stage
Xcomparator cmp vth out rdy ibcmp vdd 0 comparator
Xbias en pol rng eni enib rdyx rdyb boost vdd 0 inr ibamp ibfb ibstb ibcb ibota ibid ibblh ibcmp vdd 0 bias
Xload_amp ibamp ibamp vdd vdd sg13_lv_pmos w=4u l=1u
Xload_fb ibfb ibfb vdd vdd sg13_lv_pmos w=4u l=1u
Xload_stb ibstb ibstb vdd vdd sg13_lv_pmos w=4u l=1u
Xload_cb ibcb ibcb vdd vdd sg13_lv_pmos w=4u l=1u
Xload_blh ibblh ibblh vdd vdd sg13_lv_pmos w=4u l=1u
Xload out outb vdd 0 sg13g2_inv_1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.save i(Etotin) v(fb) v(cmp) v(out) v(totin)
.control
optran 0 0 0 10n {settle} 0
set filetype=binary
tran 1n 22u 0 {step}
write tot_range{range}.raw i(Etotin) v(fb) v(cmp) v(out)
.endc
.end
"""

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

.save v(out)
.control
set filetype=binary
tran 0.5n {stop} 0 5n
write channel_pol{polarity}_range{range}.raw v(out)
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
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    elapsed = time.time() - start
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    log_lines.append(f"{name}: {elapsed:.1f} s")
    print(f"ran {name} in {elapsed:.1f} s", flush=True)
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


# extraction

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


def extract_gain(t, current, csaout, charges, starts):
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
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(t[window]) * 0.5 *
                                                 ((current[window][1:] + current[window][:-1]) - 2 * before_current))])
    t50_out, _ = step_time(t[window], cumulative, start - 5e-9, start + 150e-9)
    return {
        "gain_coarse": results[0], "gain_fine": results[1], "cf": cf, "rf": rf,
        "csa_rise": (t90 - t10), "tau_buffer": max(t50_out - t50_csa, 0.2e-9), "csa_level": csa_rest,
    }


def extract_tot(t, current, fb, cmp, out, vdd, vth):
    """I_d, knee and Cf,tot of the pair from the FB sweep; offset and hysteresis of the comparator."""
    # Etotin's current flows from TOTIN into the source: the pair's current into TOTIN is +i
    pair = current

    def mean_between(a, b):
        window = (t > a) & (t < b)
        return float(np.mean(pair[window]))

    rest = mean_between(1.5e-6, 2e-6)
    high = mean_between(6.5e-6, 7e-6)
    low = mean_between(15.5e-6, 16e-6)
    id_high = high - rest
    id_low = rest - low
    # up ramp 2-6 us, down ramp 7-15 us, both through VBL
    up = (t > 2.2e-6) & (t < 5.8e-6)
    down = (t > 7.2e-6) & (t < 14.8e-6)
    rate_up = 0.3 / 4e-6
    rate_down = -0.6 / 8e-6
    grid = np.linspace(0.01, 0.28, 28)
    i_up = np.interp(grid, fb[up] - VBL, pair[up])
    order = np.argsort(fb[down])
    i_down = np.interp(grid, fb[down][order] - VBL, pair[down][order])
    # knee of I_d tanh(v / knee), fitted to the static curve from 10 to 280 mV
    static = 0.5 * (i_up + i_down)
    knees = np.linspace(0.03, 0.4, 371)
    misfit = [np.sum((static - id_high * np.tanh(grid / k)) ** 2) for k in knees]
    knee = float(knees[int(np.argmin(misfit))])
    # lag: mean delay of the pair's step behind the 1 ns FB edge at 20 us. The Cf spike fills
    # the edge itself, so the pair is taken as not yet moved during its first 1.5 ns.
    before = mean_between(19.5e-6, 20e-6)
    after = mean_between(21.5e-6, 22e-6)
    if abs(after - before) < 1e-9:
        raise ValueError("the pair current does not follow the FB step")
    settle = (t > 20.002e-6) & (t < 21.5e-6)
    response = (pair[settle] - before) / (after - before)
    lag = 1.5e-9 + float(np.trapezoid(1 - response, t[settle]))
    # the lag shifts the up and down currents apart by gm lag dV/dt, against Cf
    gm = id_high / knee
    low_end = grid <= 0.05
    cf_tot = float(np.mean((i_up - i_down)[low_end] / (rate_up - rate_down))) + gm * lag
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
        "id": id_high, "id_low": id_low, "knee": knee, "cftot": cf_tot, "lag": lag,
        "cmp_offset": 0.5 * (trip_up + trip_down), "cmp_hysteresis": trip_up - trip_down,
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


def model_parameters(gain, tot, polarity, vdd):
    card = {
        "gain": gain[polarity]["gain_coarse"],
        "cf": gain[polarity]["cf"], "rf": gain[polarity]["rf"],
        "csa_level": gain[polarity]["csa_level"], "tau_buffer": gain[polarity]["tau_buffer"],
        "csa_load": csa_load(gain[polarity]["csa_rise"], gain[polarity]["cf"]),
        "lag_fine": max(tot[1]["lag"] - tot[0]["lag"], 0.0),
        "id_coarse": tot[0]["id"], "id_fine": tot[1]["id"],
        "knee_coarse": tot[0]["knee"], "knee_fine": tot[1]["knee"],
        "cftot_coarse": tot[0]["cftot"], "cftot_fine": tot[1]["cftot"],
        "cmp_offset": tot[0]["cmp_offset"], "cmp_hysteresis": max(tot[0]["cmp_hysteresis"], 0.2e-3),
    }
    # the fine hits see the gain of a fine-sized charge
    card_fine = dict(card, gain=gain[polarity]["gain_fine"])
    return card, card_fine


def card_text(card):
    return " ".join(f"{k}={v:.6g}" for k, v in card.items())


def run_model(folder, osdi, name, card, polarity, range_, charges, times, stop, vdd, log_lines):
    deck = MODEL_DECK.format(
        root=ROOT, title=name, sign=1 - 2 * polarity, vdd=vdd, vbl=VBL, vth=VBL + THRESHOLD[range_],
        pol_level=vdd * polarity, range_level=vdd * range_, hits=hit_lines(charges, times),
        parameters=card_text(card), osdi=osdi, stop=f"{stop:.6g}", step="1n", name=name)
    run_ngspice(folder, name, deck, log_lines)
    t, v = read_tran(folder / f"{name}.raw", "v(out)")
    return hit_widths(t, v, vdd / 2, times)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, default=40e-6, help="transient operating point of the block runs, s")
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

        # block runs: G per polarity, pair and comparator per range
        gain = {}
        charges = (FULL_SCALE[0] / 2, FULL_SCALE[1] / 2)
        starts = (200e-9, 3.2e-6)
        for polarity in (0, 1):
            deck = GAIN_DECK.format(root=ROOT, header=header, netlist=netlist, polarity=polarity, sign=1 - 2 * polarity,
                                    charge_coarse=charges[0], charge_fine=charges[1],
                                    settle=f"{args.settle:.6g}", step="0.5n")
            run_ngspice(folder, f"gain_pol{polarity}", deck, log_lines)
            t, (current, csaout, _) = read_raw(folder / f"gain_pol{polarity}.raw",
                                               ["i(vtotin)", "v(csaout)", "v(in)"], plot="Transient Analysis")
            gain[polarity] = extract_gain(t, current.real, csaout.real, charges, starts)
        tot = {}
        for range_ in (0, 1):
            vth = VBL + THRESHOLD[range_]
            deck = TOT_DECK.format(root=ROOT, header=header, netlist=netlist, range=range_, vbl=VBL, vth=vth,
                                   high=VBL + 0.3, low=VBL - 0.3, cmp_low=vth - 0.01, cmp_high=vth + 0.01,
                                   step_high=VBL + 0.02, settle=f"{args.settle:.6g}", step="2n")
            run_ngspice(folder, f"tot_range{range_}", deck, log_lines)
            t, (current, fb, cmp, out) = read_raw(folder / f"tot_range{range_}.raw",
                                                  ["i(etotin)", "v(fb)", "v(cmp)", "v(out)"], plot="Transient Analysis")
            tot[range_] = extract_tot(t, current.real, fb.real, cmp.real, out.real, vdd, vth)

        # parameters
        cards = {}
        lines = [f"corner = {os.environ.get('SIGNOFF_CORNER', '?')}"]
        for polarity in (0, 1):
            cards[polarity] = model_parameters(gain, tot, polarity, vdd)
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
        (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")

        # the same hits on the transistors and on the model
        transistor_gain = {}
        model_gain = {}
        for range_ in (0, 1):
            for polarity in (0, 1):
                charges_q = [f * FULL_SCALE[range_] for f in FRACTIONS]
                times = [T_START + SPACING * k for k in range(len(FRACTIONS))]
                stop = times[-1] + 1.5e-6
                deck = CHANNEL_DECK.format(root=ROOT, header=header, netlist=netlist, polarity=polarity, range=range_,
                                           tauc=TAUC, hits=hit_lines(charges_q, times), stop=f"{stop:.6g}")
                name = f"channel_pol{polarity}_range{range_}"
                run_ngspice(folder, name, deck, log_lines)
                t, v = read_tran(folder / f"{name}.raw", "v(out)")
                widths = hit_widths(t, v, vdd / 2, times)
                model_widths = run_model(folder, osdi, f"model_pol{polarity}_range{range_}",
                                         cards[polarity][range_], polarity, range_, charges_q,
                                         [x - T_START + 2e-6 for x in times], stop - T_START + 2e-6, vdd, log_lines)
                for fraction, w, m in zip(FRACTIONS, widths, model_widths):
                    print(f"width_pol{polarity}_range{range_}_{int(fraction * 100)}pct: transistors {w * 1e9:.2f} ns,"
                          f" model {m * 1e9:.2f} ns")
                key = (polarity, range_)
                transistor_gain[key] = gain_per_fc(charges_q, widths)
                model_gain[key] = gain_per_fc(charges_q, model_widths)
                print(f"gain_pol{polarity}_range{range_}_ns_per_fc = {transistor_gain[key]:.4f}")
                print(f"model_gain_pol{polarity}_range{range_}_ns_per_fc = {model_gain[key]:.4f}")

        error, where = worst_error(model_gain, transistor_gain)
        print(f"worst agreement at POL {where[0]} RANGE {where[1]}")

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
    print(f"tot_gain_error_pct = {error:.3f}")
    print(f"pair_change_pct = {change:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
