import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "baltot.va"

# Pair saturated at once and a fast CSA and buffer, so that the width is G Q / I_d plus a few ns
GAIN = 20
ID_COARSE = 2e-6
ID_FINE = 0.5e-6
PARAMETERS = (f"gain={GAIN} id_coarse={ID_COARSE} id_fine={ID_FINE} knee_coarse=2m knee_fine=2m "
              "tau_buffer=1n csa_load=1p lag_fine=0")
SPACING = 3e-6
TAUC = 10e-9


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    target = tmp_path_factory.mktemp("model") / "baltot.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return target


def hit_source(index, charge):
    start = 1e-6 + SPACING * index
    peak = charge / (TAUC + 0.15e-9)
    return f"Ihit{index} 0 in EXP(0 {peak:.6e} {start:.6e} 0.05n {start + 0.2e-9:.6e} {TAUC})"


def simulate(osdi, folder, charges, polarity=0, fine=0, enable=1, parameters=PARAMETERS):
    """Width in ns of the OUT pulse after each hit, None where no pulse comes."""
    hits = "\n".join(hit_source(k, q) for k, q in enumerate(charges))
    stop = 1e-6 + SPACING * len(charges)
    deck = f"""model test
Vdd vdd 0 1.2
Vbl vbl 0 0.35
Vth vth 0 0.361
Vpol pol 0 {1.2 * polarity}
Vrange rng 0 {1.2 * fine}
Ven en 0 {1.2 * enable}
Cdet in 0 10p
{hits}
N1 in out vth vbl pol rng en vdd 0 channel
.model channel baltot {parameters}
Cload out 0 20f
.control
pre_osdi {osdi}
tran 0.1n {stop:.6e} 0 0.5n
wrdata {folder}/out.txt v(out)
.endc
.end
"""
    path = folder / "test.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed:\n{log[-3000:]}")
    return pulse_widths(folder / "out.txt", len(charges))


def pulse_widths(path, count, level=0.6):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    t = [float(r[0]) for r in rows]
    v = [float(r[1]) for r in rows]
    found = [None] * count
    rise = None
    for k in range(1, len(t)):
        if v[k - 1] <= level < v[k]:
            rise = t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])
        elif v[k - 1] > level >= v[k] and rise is not None:
            fall = t[k - 1] + (v[k - 1] - level) / (v[k - 1] - v[k]) * (t[k] - t[k - 1])
            hit = int((rise - 1e-6) // SPACING)
            if 0 <= hit < count and found[hit] is None:
                found[hit] = (fall - rise) * 1e9
            rise = None
    return found


def slope_and_offset(charges, widths):
    (q1, q2), (w1, w2) = charges, widths
    slope = (w2 - w1) / ((q2 - q1) * 1e15)
    return slope, w1 - slope * q1 * 1e15


def test_coarse_width_is_gain_times_charge_over_id(osdi, tmp_path):
    # 10 fC stays under the clip, 30 fC clips and parks its excess on C_in
    charges = [10e-15, 30e-15]
    widths = simulate(osdi, tmp_path, charges)
    assert None not in widths
    slope, offset = slope_and_offset(charges, widths)
    assert slope == pytest.approx(GAIN / ID_COARSE * 1e-15 * 1e9, rel=0.03)
    assert -5 < offset < 10


def test_fine_width_uses_the_fine_id(osdi, tmp_path):
    charges = [2.5e-15, 7.5e-15]
    widths = simulate(osdi, tmp_path, charges, fine=1)
    assert None not in widths
    slope, offset = slope_and_offset(charges, widths)
    assert slope == pytest.approx(GAIN / ID_FINE * 1e-15 * 1e9, rel=0.03)


def test_negative_charge_needs_pol_1(osdi, tmp_path):
    charges = [-10e-15, -30e-15]
    assert simulate(osdi, tmp_path, charges, polarity=0) == [None, None]
    widths = simulate(osdi, tmp_path, charges, polarity=1)
    assert None not in widths
    slope, _ = slope_and_offset(charges, widths)
    assert -slope == pytest.approx(GAIN / ID_COARSE * 1e-15 * 1e9, rel=0.03)


def test_positive_charge_gives_no_pulse_with_pol_1(osdi, tmp_path):
    assert simulate(osdi, tmp_path, [20e-15], polarity=1) == [None]


def test_disabled_channel_holds_out_low(osdi, tmp_path):
    assert simulate(osdi, tmp_path, [20e-15], enable=0) == [None]


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 0\n1e-6 not-a-number\n")
    with pytest.raises(ValueError):
        pulse_widths(path, 1)


def rest_level(osdi, folder, parameters):
    deck = f"""model test, rest
Vdd vdd 0 1.2
Vbl vbl 0 0.35
Vth vth 0 0.361
Vpol pol 0 0
Vrange rng 0 0
Ven en 0 1.2
Cdet in 0 10p
N1 in out vth vbl pol rng en vdd 0 channel
.model channel baltot {parameters}
Cload out 0 20f
.control
pre_osdi {osdi}
tran 1n 2u 0 10n
wrdata {folder}/rest.txt v(out)
.endc
.end
"""
    path = folder / "rest.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed:\n{log[-3000:]}")
    rows = [line.split() for line in (folder / "rest.txt").read_text().splitlines() if line.strip()]
    return float(rows[-1][1])


def test_holder_offset_moves_the_baseline_across_the_threshold(osdi, tmp_path):
    # VTH is 11 mV above VBL: a holder zero 20 mV above VBL holds OUT high, one below keeps it low
    assert rest_level(osdi, tmp_path, PARAMETERS + " blh_offset=0.02") > 1.1
    assert rest_level(osdi, tmp_path, PARAMETERS + " blh_offset=-0.02") < 0.1
    assert rest_level(osdi, tmp_path, PARAMETERS) < 0.1
