import os
import time

import numpy as np
import pytest

import datasheet
from test_measure import ramped_pulses, write_raw, write_tran

HEADER = "row,where,value,unit,netlist\n"


def rows():
    return [datasheet.Row("inl", "linearity.inl_pct", maximum=3, unit="%"),
            datasheet.Row("margin", "csa_loop.pm_deg", minimum=60, unit="deg"),
            datasheet.Row("gain", "model.tot_gain_error_pct", maximum=5, unit="%")]


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_worst_at_each_corner_in_either_order(tmp_path):
    # inl is met at tt and missed once at ss_hot; margin is missed at tt only, its corners in the other order
    path = write_values(tmp_path / "values.csv", [
        "inl,tt polarity=0 range=0,2.5,%,schematic",
        "inl,tt polarity=1 range=0,1.2,%,schematic",
        "inl,ss_hot polarity=0 range=0,2.9,%,schematic",
        "inl,ss_hot polarity=1 range=1,3.4,%,schematic",
        "margin,ss_hot cdet=1e-11,75,deg,schematic",
        "margin,ss_hot cdet=1e-12,64,deg,schematic",
        "margin,tt cdet=1e-12,58,deg,schematic",
        "margin,tt cdet=1e-11,71,deg,schematic",
    ])
    values = datasheet.read_values(path)
    tt = {result.row.name: result for result in datasheet.corner_results(rows(), values, "tt")}
    hot = {result.row.name: result for result in datasheet.corner_results(rows(), values, "ss_hot")}

    assert tt["inl"].worst.value == 2.5 and tt["inl"].missed == 0
    assert hot["inl"].worst.value == 3.4 and hot["inl"].missed == 1
    assert hot["inl"].worst.conditions() == {"polarity": 1.0, "range": 1.0}
    assert tt["margin"].worst.value == 58 and tt["margin"].missed == 1
    assert hot["margin"].worst.value == 64 and hot["margin"].missed == 0
    assert tt["gain"].values == []


def test_statistic_rows_keep_their_point(tmp_path):
    path = write_values(tmp_path / "values.csv", ['inl,"tt polarity=0 range=1, sigma/mean of 30 samples",0.031,,schematic'])
    (value,) = datasheet.read_values(path)
    assert value.corner == "tt"
    assert value.point == "tt polarity=0 range=1"


@pytest.mark.parametrize("text", [
    "row,where,value,unit\ninl,tt,2.5,%\n",
    "row,where,unit,netlist\ninl,tt,%,schematic\n",
    HEADER + "inl,tt,2.5 %,%,schematic\n",
    HEADER + "inl,tt,nan,%,schematic\n",
    HEADER + "inl,tt,2.5,%\n",
    HEADER,
    "",
])
def test_garbled_or_missing_column_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_values_of_an_unknown_row_fail(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["stranger,tt,1,,schematic"]))
    with pytest.raises(datasheet.DatasheetError, match="stranger"):
        datasheet.corner_results(rows(), values, "tt")


def test_missing_run_folder_fails(tmp_path):
    config = datasheet.load_config(datasheet.ROOT / "signoff" / "baltot.toml")
    with pytest.raises(datasheet.DatasheetError, match="no such run folder"):
        datasheet.open_runs([tmp_path / "absent"], config)
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.open_runs([tmp_path / "empty"], config)


def test_marking_of_model_schematic_and_extracted(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench function\n* csa_core, extracted by Magic\n.subckt csa_core IN\n.ends\n"
                     "* csa_amp\n.subckt csa_amp D1\n.ends\n")
    assert datasheet.extracted_cells(cells) == ["csa_core"]

    assert datasheet.figure_source("model", "schematic", ["csa_core"]) == "model"
    assert datasheet.figure_source("function", "schematic", ["csa_core"]) == "extracted"
    assert datasheet.figure_source("function", "schematic", []) == "schematic"
    assert datasheet.figure_source("function", "layout", []) == "extracted"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_source("function", "drawn", [])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.extracted_cells(tmp_path / "absent.spice")


def fake_run(folder, values, cells="* csa_core, extracted by Magic\n"):
    """A sim folder with one run of the power bench at tt, older than now."""
    write_values(folder / "spec" / "values.csv", values)
    (folder / "spec" / "table.md").write_text("| Row |\n")
    point = folder / "spec" / "power" / "tt_polarity_0_range_0"
    point.mkdir(parents=True)
    (point / "cells.spice").write_text(cells)
    (folder / ".signoff").write_text("")
    old = time.time() - 60
    for path in (folder / ".signoff", folder / "spec" / "values.csv"):
        os.utime(path, (old, old))
    return folder


def test_datasheet_of_a_partial_run(tmp_path):
    run = fake_run(tmp_path / "run", ["power,tt polarity=0 range=0,861.2,uW,schematic"])
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir()
    datasheet.write_datasheet([run], out, datasheet.ROOT / "signoff" / "baltot.toml", tmp_path / "records", partial=True)
    text = out.read_text()
    assert "| power | at most 900 uW | 861.2 uW (POL 0, coarse) |  | met | extracted | R1 |" in text
    assert "| tot_inl | at most 3 % | | | not run | | |" in text
    assert "tools/datasheet.py (make datasheet)" in text

    # without --partial every row needs its bench
    with pytest.raises(datasheet.DatasheetError, match="no run of bench"):
        datasheet.write_datasheet([run], out, datasheet.ROOT / "signoff" / "baltot.toml", tmp_path / "records")


def test_same_figure_in_two_runs_fails(tmp_path):
    line = "power,tt polarity=0 range=0,861.2,uW,schematic"
    first, second = fake_run(tmp_path / "one", [line]), fake_run(tmp_path / "two", [line])
    config = datasheet.load_config(datasheet.ROOT / "signoff" / "baltot.toml")
    with pytest.raises(datasheet.DatasheetError, match="in both"):
        datasheet.open_runs([first, second], config)


def linearity_folder(tmp_path, widths, printed):
    run = fake_run(tmp_path / "run", ["tot_inl,tt polarity=0 range=1 tauc=5e-09,1.5,%,schematic"])
    folder = run / "spec" / "linearity" / "tt_polarity_0_range_1_tauc_5e-09"
    folder.mkdir(parents=True)
    hits = [20e-6 + 4e-6 * k for k in range(len(widths))]
    t, v = ramped_pulses([hit + 100e-9 for hit in hits], widths, stop=20e-6 + 4e-6 * len(widths))
    write_tran(folder / "linearity_out.raw", t, {"v(out)": v})
    (folder / "post.log.cmd").write_text("python3 tools/measure.py linearity linearity_out.raw --hits "
                                         + ",".join(f"{hit:g}" for hit in hits) + "\n")
    (folder / "post.log").write_text("".join(f"width_{k}_ns = {w:.3f}\n" for k, w in enumerate(printed, 1)))
    return datasheet.Run(run, label="R1")


def test_linearity_curve_from_raw_file(tmp_path):
    widths = [60e-9 + 24e-9 * k for k in range(10)]
    run = linearity_folder(tmp_path, widths, [w * 1e9 for w in widths])
    curves, stopped = datasheet.linearity_curves([run], 1.2)
    ((key, (_, charges, measured, _)),) = curves.items()
    assert stopped == []
    assert dict(key) == {"polarity": 0.0, "range": 1.0, "tauc": 5e-9}
    assert charges == pytest.approx(np.arange(1, 11) * 0.95)
    assert measured == pytest.approx(np.array(widths) * 1e9, abs=0.01)


def test_linearity_widths_that_differ_from_the_post_fail(tmp_path):
    widths = [60e-9 + 24e-9 * k for k in range(10)]
    run = linearity_folder(tmp_path, widths, [w * 2e9 for w in widths])
    with pytest.raises(datasheet.DatasheetError, match="differ"):
        datasheet.linearity_curves([run], 1.2)


def test_a_stopped_linearity_run_is_named_not_plotted(tmp_path):
    widths = [60e-9 + 24e-9 * k for k in range(10)]
    run = linearity_folder(tmp_path, widths, [w * 1e9 for w in widths])
    for folder in (tmp_path).rglob("post.log"):
        folder.unlink()
    curves, stopped = datasheet.linearity_curves([run], 1.2)
    assert curves == {}
    assert [dict(key) for key in stopped] == [{"polarity": 0.0, "range": 1.0, "tauc": 5e-9}]


def test_enc_records_in_farads_or_picofarads(tmp_path):
    (tmp_path / "enc_pf.csv").write_text("cdet_pf,enc_e\n10,700\n1,300\n")
    (tmp_path / "enc_f.csv").write_text("cdet,enc_e\n1e-11,700\n")
    (tmp_path / "other.csv").write_text("rate_hz,lost\n1e5,0.01\n")
    (tmp_path / "enc_split.csv").write_text("polarity,range,cdet_pf,enc_e\n0,1,10,650\n1,1,10,640\n0,1,1,280\n")
    curves = {(path.name, key): points for (path, key), points in datasheet.read_enc_records(tmp_path).items()}
    assert curves == {("enc_pf.csv", ()): [(1.0, 300.0), (10.0, 700.0)], ("enc_f.csv", ()): [(10.0, 700.0)],
                      ("enc_split.csv", (("polarity", 0.0), ("range", 1.0))): [(1.0, 280.0), (10.0, 650.0)],
                      ("enc_split.csv", (("polarity", 1.0), ("range", 1.0))): [(10.0, 640.0)]}
    path, files = datasheet.plot_enc(tmp_path, tmp_path)
    assert path.exists() and files == sorted(str(p) for p in tmp_path.glob("enc_*.csv"))
    (tmp_path / "enc_failed.csv").write_text("polarity,range,cdet_pf,enc_e,failure\n1,1,1,,stopped\n1,1,10,640,\n")
    assert datasheet.enc_record_failures(tmp_path) == ["polarity 1, range 1, cdet_pf 1: stopped"]
    assert [(path.name, points) for (path, _), points in datasheet.read_enc_records(tmp_path).items()
            if path.name == "enc_failed.csv"] == [("enc_failed.csv", [(10.0, 640.0)])]
    (tmp_path / "enc_failed.csv").unlink()
    (tmp_path / "enc_bad.csv").write_text("cdet_pf,enc_e\n10,lots\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_enc_records(tmp_path)


def test_whole_run_names_its_commit_and_what_differs(tmp_path):
    import hashlib
    import json
    import subprocess

    committed = subprocess.run(["git", "cat-file", "blob", "HEAD:Makefile"], cwd=datasheet.ROOT,
                               capture_output=True, check=True).stdout
    run = fake_run(tmp_path / "run", ["power,tt polarity=0 range=0,861.2,uW,schematic"])
    config = datasheet.load_config(datasheet.ROOT / "signoff" / "baltot.toml")
    items = [{"name": "power", "status": "pass", "text": "861.2 uW"},
             {"name": "startup", "status": "error", "text": "1 of 16 runs gave no value", "pending": "tool: a stop"}]
    report = {"name": "baltot", "verdict": "OPEN", "checks": {"spec": {"items": items}},
              "inputs": {"Makefile": hashlib.sha256(committed).hexdigest(), "build/gds/csa_core.gds": "0" * 64}}
    (run / "report.json").write_text(json.dumps(report))
    (opened,), _ = datasheet.open_runs([run], config)
    assert opened.command == "signoff run signoff/baltot.toml"
    assert "inputs are those of commit" in opened.provenance
    pending = tmp_path / "pending"
    pending.write_text("baltot:spec:startup  tool: a stop, as the list reads now\nown_item  not built yet\n")
    text = datasheet.section_verdict([opened], pending)
    assert "- startup (error): 1 of 16 runs gave no value.\n  Pending, `baltot:spec:startup`: tool: a stop, as the list reads now" in text
    assert "tool: a stop\n" not in text and "power (pass)" not in text
    assert "- `own_item`: not built yet" in text

    report["inputs"]["Makefile"] = "1" * 64
    (run / "report.json").write_text(json.dumps(report))
    (opened,), _ = datasheet.open_runs([run], config)
    assert opened.provenance.endswith("differ from commit " + opened.commit + " in Makefile")


def test_verdict_quotes_the_present_pending_list(tmp_path):
    items = [{"name": "tot_inl", "status": "error", "text": "2 of 48 runs gave no value", "pending": "an older text"},
             {"name": "pz_tail", "status": "fail", "text": "6.2 % (at most 1)"},
             {"name": "enc", "status": "fail", "text": "1010 e- (at most 1000)"}]
    run = datasheet.Run(tmp_path, label="R1", report={"name": "baltot", "verdict": "FAIL", "checks": {"spec": {"items": items}}})
    pending = tmp_path / "pending"
    pending.write_text("# open items\nbaltot:spec:tot_*   the present text\n\ncsa_core:spec:pz_tail_core  another design\n"
                       "b*:spec:pz_tail  the tail\n")
    text = datasheet.section_verdict([run], pending)
    assert "Pending, `baltot:spec:tot_*`: the present text" in text and "an older text" not in text
    assert "Pending, `b*:spec:pz_tail`: the tail" in text
    assert "- enc (fail): 1010 e- (at most 1000).\n  No row of the pending list covers it." in text
    assert "had no row for pz_tail and enc" in text
    assert "- `csa_core:spec:pz_tail_core`: another design" in text

    pending.write_text("baltot:spec:tot_inl\n")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.section_verdict([run], pending)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.section_verdict([run], tmp_path / "absent")


def stopped_linearity_run(tmp_path, report_count=None):
    """A whole run whose values.csv lacks tot_inl: two linearity runs at tt completed, one stopped."""
    import json

    run = fake_run(tmp_path / "run", ["power,tt polarity=0 range=0,861.2,uW,schematic"])
    base = run / "spec" / "linearity"
    for name, inl in (("tt_polarity_0_range_0_tauc_5e-09", 1.2), ("tt_polarity_1_range_0_tauc_5e-09", 2.4)):
        (base / name).mkdir(parents=True)
        (base / name / "cells.spice").write_text("* csa_core, extracted by Magic\n")
        (base / name / "run.log").write_text("baseline_drift_mv = 0.0001\n")
        (base / name / "post.log").write_text(f"inl_pct = {inl}\n")
    folder = base / "tt_polarity_0_range_1_tauc_5e-09"
    folder.mkdir()
    (folder / "cells.spice").write_text("* csa_core, extracted by Magic\n")
    # the deck's control block goes on after the stop and prints what it finds; the run is void
    (folder / "run.log").write_text('doAnalyses: TRAN:  Timestep too small; time = 0.000286166, timestep = 2.5e-19: trouble with node "vbl"\n'
                                    "tran simulation(s) aborted\ninl_pct = 0.5\n")
    items = [{"name": "tot_inl", "status": "error", "text": f"{report_count or 1} of 8 runs gave no value: at tt ..."}]
    (run / "report.json").write_text(json.dumps({"name": "baltot", "verdict": "OPEN", "checks": {"spec": {"items": items}},
                                                 "inputs": {"build/gds/csa_core.gds": "0" * 64}}))
    return run


def standin_folder(path, point, method_line, printed):
    folder = path / "spec" / "linearity" / point
    folder.mkdir(parents=True)
    (path / ".signoff").write_text("")
    (folder / "run.sp").write_text(f"* stand-in\n{method_line}\n.end\n")
    (folder / "post.log").write_text(printed)
    return path


def test_rows_without_values_come_from_the_logs_with_their_stopped_runs(tmp_path):
    run = stopped_linearity_run(tmp_path)
    config = datasheet.load_config(datasheet.ROOT / "signoff" / "baltot.toml")
    runs, values = datasheet.open_runs([run], config)
    standin = standin_folder(tmp_path / "standin", "tt_polarity_0.0_range_1.0_tauc_5e-09",
                             ".option seed=1 method=gear maxord=1 reltol=1e-4", "inl_pct = 3.4\n")
    standins = datasheet.open_standins([standin], config)
    assert standins[0].method == "backward Euler" and standins[0].conditions == {"polarity": 0.0, "range": 1.0, "tauc": 5e-9}
    text = datasheet.section_results(config, values, runs, partial=True, standins=standins)
    line = next(line for line in text.splitlines() if line.startswith("| tot_inl | at most 3 % | 2.4"))
    assert "| 1.2 to 2.4 in 2 | met in the 2 that completed; ngspice stopped 1 of 3: POL 0, fine, tauc 5 ns stopped at 286.17 us" in line
    assert "stand-in S1 (backward Euler) gives 3.4 %, a miss | extracted | R1, logs |" in line
    assert standins[0].used

    # without its stand-in the stopped run is named all the same
    text = datasheet.section_results(config, values, runs, partial=True)
    assert "stopped at 286.17 us (timestep too small), no stand-in given" in text


def test_stopped_runs_must_agree_with_the_report(tmp_path):
    run = stopped_linearity_run(tmp_path, report_count=2)
    config = datasheet.load_config(datasheet.ROOT / "signoff" / "baltot.toml")
    runs, values = datasheet.open_runs([run], config)
    with pytest.raises(datasheet.DatasheetError, match="1 stopped runs of tot_inl, signoff's report 2"):
        datasheet.section_results(config, values, runs, partial=True)


def test_a_standin_for_no_stopped_run_fails(tmp_path):
    run = stopped_linearity_run(tmp_path)
    standin = standin_folder(tmp_path / "standin", "tt_polarity_1.0_range_1.0_tauc_5e-09",
                             ".option method=gear maxord=2", "inl_pct = 1.0\n")
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir()
    pending = tmp_path / "pending"
    pending.write_text("baltot:spec:tot_inl  tool: a stop\n")
    with pytest.raises(datasheet.DatasheetError, match="stand-ins for no run that ngspice stopped"):
        datasheet.write_datasheet([run], out, datasheet.ROOT / "signoff" / "baltot.toml", tmp_path / "records",
                                  partial=True, standin_folders=[standin], pending=pending)
    assert not out.exists()


@pytest.mark.parametrize("printed, ok", [(31622.7, True), (2 * 31622.7, False), (31622.7 / 2, False)])
def test_noise_spectrum_adds_up_to_the_printed_noise(tmp_path, printed, ok):
    # 1 uV/sqrt(Hz) of white noise up to 1 GHz is 31.6 mV rms
    freq = np.logspace(2, 9, 141)
    write_raw(tmp_path / "noise_spectrum.raw", "Noise Spectral Density Curves",
              [("frequency", "frequency", freq), ("noise1.onoise_spectrum", "notype", np.full_like(freq, 1e-6))])
    (tmp_path / "post.log").write_text(f"vrms_uv = {printed}\nenc_e = 864.5\n")
    if ok:
        _, density = datasheet.noise_spectrum(tmp_path)
        assert density == pytest.approx(1e-6)
    else:
        with pytest.raises(datasheet.DatasheetError, match="adds up"):
            datasheet.noise_spectrum(tmp_path)


@pytest.mark.parametrize("with_totout", [True, False])
def test_pulse_plot_says_whether_totout_was_written(tmp_path, with_totout):
    run = fake_run(tmp_path / "run", ["function,tt polarity=0 range=0,3,,schematic"])
    folder = run / "spec" / "function" / "tt_polarity_0_range_0"
    folder.mkdir(parents=True)
    t, v = ramped_pulses([25.03e-6, 30.03e-6], [100e-9, 300e-9], stop=31e-6)
    vectors = {"v(out)": v} | ({"v(xdut.totout)": 0.35 + 0.5 * v} if with_totout else {})
    write_tran(folder / "function_out.raw", t, vectors)
    (folder / "post.log.cmd").write_text("python3 tools/measure.py pulses function_out.raw --hits 25e-6,30e-6,65e-6\n")
    path, found, _ = datasheet.plot_pulse([datasheet.Run(run, label="R1", command="signoff sim", commit="0000000")], tmp_path)
    assert found == with_totout
    assert path.exists() and path.stat().st_size > 0
