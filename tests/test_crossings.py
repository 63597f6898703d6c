"""Tests of the crossings document's readers on written run records."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402
from crossings import RunError, bench_results, printed, read_log, read_statuses, read_values, verdict  # noqa: E402

VALUES = "row,where,value,unit,netlist\nstartup,slow_cold,10.88,us,schematic\nstartup,ff_hot_low,25.5,us,schematic\n"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| every bias current within 5% of its final value after enable | at most 20 | 25.5 | us | ff_hot_low | 10.88 | 25.5 | missed on the schematic |
"""
LOG = """command: signoff sim benches/crossings.toml startup --corner slow_cold,ff_hot_low
date: 2026-12-22 06:00
startup slow_cold: settle_us=10.88, bias_ua=1.8062
startup ff_hot_low: settle_us=25.5 and 1 more
startup ss_rc_bcs: ngspice: Error: timestep too small; see run.log
Not a sign-off. Schematic of bias, opamp, trimdac; runs in build/crossings/startup/spec
exit: 1
"""
RUN_LOGS = {
    "slow_cold": "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nenable              =  5.002522e-06\n"
                 "settle_us = 1.0880000000e+01\nbias_ua = 1.8061888000e+00\n",
    "ff_hot_low": "settle_us = 2.5500000000e+01\nbias_ua = 1.8700000000e+00\n",
}
ROW = {"name": "startup", "figure": "startup.settle_us", "max": 20, "unit": "us",
       "about": "every bias current within 5% of its final value after enable"}


def write(folder, log=LOG, values=VALUES, table=TABLE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "startup.log").write_text(log)
    spec = folder / "startup" / "spec"
    spec.mkdir(parents=True)
    if values is not None:
        (spec / "values.csv").write_text(values)
    for crossing, text in RUN_LOGS.items():
        (spec / "startup" / crossing).mkdir(parents=True)
        (spec / "startup" / crossing / "run.log").write_text(text)
    (spec / "table.md").write_text(table)
    return folder


def test_log_figures_and_failures(tmp_path):
    record = read_log(write(tmp_path) / "startup.log", "startup")
    assert record["runs"]["slow_cold"] == {"settle_us": 10.88, "bias_ua": 1.8062}
    assert record["runs"]["ff_hot_low"] == {"settle_us": 25.5}
    assert record["runs"]["ss_rc_bcs"].startswith("ngspice: Error")
    assert record["exit"] == "1"
    assert record["closing"] == "Not a sign-off. Schematic of bias, opamp, trimdac"


def test_truncated_log_fails(tmp_path):
    path = tmp_path / "startup.log"
    path.write_text(LOG.rsplit("exit", 1)[0])
    with pytest.raises(RunError, match="exit"):
        read_log(path, "startup")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="no run log"):
        read_log(tmp_path / "startup.log", "startup")


def test_printed_figures(tmp_path):
    folder = write(tmp_path) / "startup" / "spec" / "startup"
    assert printed(folder / "slow_cold") == {"enable": 5.002522e-06, "settle_us": 10.88, "bias_ua": 1.8061888}
    with pytest.raises(RunError, match="no run log"):
        printed(folder / "ss_rc_bcs")


def test_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert read_values(path) == {("startup", "slow_cold"): 10.88, ("startup", "ff_hot_low"): 25.5}


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\nstartup,tt,1\n", "header"),
    (VALUES + "startup,ss_rc_bcs,abc,us,schematic\n", "no number"),
    (VALUES + "startup,ss_rc_bcs,9.9\n", "fields"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RunError, match="missing"):
        read_values(tmp_path / "values.csv")


def test_table_status(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    assert read_statuses(path) == {ROW["about"]: "missed on the schematic"}
    path.write_text(TABLE.replace("| Status |", "|"))
    with pytest.raises(RunError, match="header"):
        read_statuses(path)


def test_table_status_with_escaped_pipe(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| damping, 1/(2\\|H\\|) | no limit | 1.3 |  | tt | 1.3 | 1.3 | measured on the schematic (stretch) |\n")
    statuses = read_statuses(path)
    assert statuses["damping, 1/(2|H|)"] == "measured on the schematic (stretch)"
    path.write_text(TABLE + "| damping | no limit | 1.3 | tt |\n")
    with pytest.raises(RunError, match="cells"):
        read_statuses(path)


@pytest.mark.parametrize("value, row, mark", [
    (19.9, {"max": 20}, ""),
    (20.1, {"max": 20}, " (missed)"),
    (66.1, {"min": 66}, ""),
    (65.9, {"min": 66}, " (missed)"),
    (-0.81, {"min": -0.8, "max": 0.8}, " (missed)"),
    (0.81, {"min": -0.8, "max": 0.8}, " (missed)"),
    (5.0, {}, ""),
])
def test_verdict(value, row, mark):
    assert verdict(value, row) == mark


def test_bench_results_show_signoffs_values_and_status(tmp_path):
    # signoff judged the row, so its values and status are shown with no mark of ours
    record, lines = bench_results("startup", write(tmp_path), [ROW], ["slow_cold", "ff_hot_low", "ss_rc_bcs", "ff_rc_wcs"])
    assert lines == [["``startup``", "at most 20 us", "10.88", "25.5", "failed", "failed", "missed on the schematic"]]


def test_signoffs_status_is_shown_as_it_is(tmp_path):
    # a status that disagrees with our own reading of the bound is still signoff's to give
    table = TABLE.replace("missed on the schematic", "met on the schematic")
    _, lines = bench_results("startup", write(tmp_path, table=table), [ROW], ["slow_cold", "ff_hot_low"])
    assert lines == [["``startup``", "at most 20 us", "10.88", "25.5", "met on the schematic"]]


def test_a_row_signoff_did_not_judge_is_compared_here(tmp_path):
    # a row with samples is left out of a --samples 0 run, so its figures are held to the bound here
    row = dict(ROW, name="startup_samples", samples=10, about="not in the table")
    _, lines = bench_results("startup", write(tmp_path), [row], ["slow_cold", "ff_hot_low", "ss_rc_bcs"])
    assert lines == [["``startup_samples``", "at most 20 us", "10.88", "25.5 (missed)", "failed",
                      "compared here, a row with samples, which --samples 0 leaves out"]]
    row = dict(ROW, name="startup_other", about="not in the table")
    _, lines = bench_results("startup", write(tmp_path / "again"), [row], ["ff_hot_low", "slow_cold"])
    assert lines == [["``startup_other``", "at most 20 us", "25.5 (missed)", "10.88",
                      "compared here, not in signoff's table of this run"]]


def test_a_judged_run_without_a_value_shows_so(tmp_path):
    values = VALUES.replace("startup,ff_hot_low,25.5,us,schematic\n", "")
    _, lines = bench_results("startup", write(tmp_path, values=values), [ROW], ["slow_cold", "ff_hot_low"])
    assert lines[0][2:4] == ["10.88", "no value"]


# figures that are no number

@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN"])
def test_values_that_are_not_finite_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + f"startup,ss_rc_bcs,{text},us,schematic\n")
    with pytest.raises(RunError, match="values.csv:4: .* no finite number"):
        read_values(path)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN"])
def test_printed_figures_that_are_not_finite_fail(tmp_path, text):
    folder = write(tmp_path) / "startup" / "spec" / "startup" / "slow_cold"
    (folder / "post.log").write_text(f"drift_mv = {text}\n")
    with pytest.raises(RunError, match=f"post.log: drift_mv = {text} is no finite number"):
        printed(folder)


def test_a_run_that_printed_nan_counts_as_failed(tmp_path):
    log = LOG.replace("startup slow_cold: settle_us=10.88, bias_ua=1.8062", "startup slow_cold: settle_us=nan, bias_ua=1.8062")
    path = tmp_path / "startup.log"
    path.write_text(log)
    assert read_log(path, "startup")["runs"]["slow_cold"] == "settle_us=nan, bias_ua=1.8062"
    row = dict(ROW, about="not in the table")
    _, lines = bench_results("startup", write(tmp_path / "run", log=log), [row], ["slow_cold", "ff_hot_low"])
    assert lines[0][2:4] == ["failed", "25.5 (missed)"]


def test_bench_results_without_values_fail(tmp_path):
    with pytest.raises(RunError, match="values.csv: missing"):
        bench_results("startup", write(tmp_path, values=None), [ROW], ["slow_cold"])


def test_stand_in_row_judges_other_bench(tmp_path, monkeypatch):
    monkeypatch.setitem(crossings.STAND_INS, "startup.bias_ua", "bias_budget")
    budget = {"name": "bias_budget", "figure": "other.bias_ua", "max": 1.85, "unit": "uA"}
    _, lines = bench_results("startup", write(tmp_path), [ROW, budget], ["slow_cold", "ff_hot_low"])
    assert lines[1][:4] == ["``bias_budget``", "at most 1.85 uA", "1.806", "1.87 (missed)"]
    assert lines[1][-1].startswith("compared here")


# rows of the gain-8 setting

GAIN8_LOG = """command: signoff sim benches/crossings.toml startup --corner slow_cold,ff_hot_low
date: 2026-12-22 06:00
startup slow_cold: settle_us=10.88, bias_ua=1.8062
startup ff_hot_low: settle_us=25.5 and 1 more
startup slow_cold gain=8: settle_us=12.5, bias_ua=1.9
startup ff_hot_low gain=8: ngspice: Error: timestep too small; see run.log
Not a sign-off. Schematic of bias, opamp, trimdac; runs in build/crossings/startup/spec
exit: 1
"""
GAIN8_VALUES = VALUES + "startup_gain8,slow_cold gain=8,12.5,us,schematic\n"
ROW8 = dict(ROW, name="startup_gain8", at={"gain": 8}, about="gain 8: " + ROW["about"])
GAIN8_TABLE = TABLE + f"| {ROW8['about']} | at most 20 | 12.5 | us | slow_cold gain=8 | 12.5 | 12.5 | met on the schematic |\n"


def test_run_names_of_both_settings(tmp_path):
    assert crossings.where("slow", {"gain": 8}) == "slow gain=8"
    assert crossings.folder_name("slow", {"gain": 8}) == "slow_gain_8"
    assert crossings.folder_name("slow", {}) == "slow"
    path = tmp_path / "startup.log"
    path.write_text(GAIN8_LOG)
    assert crossings.run_names(read_log(path, "startup"), ["slow_cold", "ff_hot_low"]) == [
        "slow_cold", "ff_hot_low", "slow_cold gain=8", "ff_hot_low gain=8"]
    path.write_text(LOG)
    assert crossings.run_names(read_log(path, "startup"), ["slow_cold"]) == ["slow_cold"]


def test_gain8_row_takes_its_own_runs(tmp_path):
    folder = write(tmp_path, log=GAIN8_LOG, values=GAIN8_VALUES, table=GAIN8_TABLE)
    _, lines = bench_results("startup", folder, [ROW, ROW8], ["slow_cold", "ff_hot_low"])
    assert lines[0][2:] == ["10.88", "25.5", "missed on the schematic"]
    assert lines[1] == ["``startup_gain8``", "at most 20 us", "12.5", "failed", "met on the schematic"]


CHOP_LOG = """command: signoff sim benches/crossings.toml startup --corner slow_cold,ff_hot_low
date: 2026-12-23 06:00
startup slow_cold: settle_us=10.88, bias_ua=1.8062
startup ff_hot_low: settle_us=25.5 and 1 more
startup slow_cold chop=1: settle_us=11.5, bias_ua=1.81
startup ff_hot_low chop=1: settle_us=19.5, bias_ua=1.88
startup slow_cold chop=1 gain=4: settle_us=11.5, bias_ua=1.81
startup ff_hot_low chop=1 gain=4: settle_us=19.5, bias_ua=1.88
startup slow_cold chop=1 gain=8: settle_us=13.5, bias_ua=1.91
startup ff_hot_low chop=1 gain=8: ngspice: Error: timestep too small; see run.log
exit: 0
"""


def test_rows_of_the_chopper_settings_take_their_own_runs(tmp_path):
    # signoff names the parameters in the order of their names, whatever the row's order
    assert crossings.where("slow", {"gain": 8, "chop": 1}) == "slow chop=1 gain=8"
    assert crossings.folder_name("slow", {"gain": 8, "chop": 1}) == "slow_chop_1_gain_8"
    assert crossings.setting_label({"gain": 8, "chop": 1}) == " (chop 1) (gain 8)"
    values = VALUES + "startup_chop,slow_cold chop=1,11.5,us,schematic\nstartup_chop,ff_hot_low chop=1,19.5,us,schematic\n"
    chop_row = dict(ROW, name="startup_chop", at={"chop": 1}, about="chop: " + ROW["about"])
    both_row = dict(ROW, name="startup_gain8_chop", at={"gain": 8, "chop": 1}, about="not in the table")
    table = TABLE + f"| {chop_row['about']} | at most 20 | 19.5 | us | ff_hot_low chop=1 | 11.5 | 19.5 | met on the schematic |\n"
    folder = write(tmp_path, log=CHOP_LOG, values=values, table=table)
    run = folder / "startup" / "spec" / "startup" / "slow_cold_chop_1_gain_8"
    run.mkdir(parents=True)
    (run / "run.log").write_text("settle_us = 13.5\n")
    _, lines = bench_results("startup", folder, [chop_row, both_row], ["slow_cold", "ff_hot_low"])
    assert lines[0] == ["``startup_chop``", "at most 20 us", "11.5", "19.5", "met on the schematic"]
    assert lines[1][:4] == ["``startup_gain8_chop``", "at most 20 us", "13.5", "failed"]
    path = folder / "startup.log"
    assert crossings.run_names(read_log(path, "startup"), ["slow_cold"]) == [
        "slow_cold", "slow_cold chop=1", "slow_cold chop=1 gain=4", "slow_cold chop=1 gain=8"]


def test_a_swept_row_has_a_line_for_each_value(tmp_path):
    values = VALUES + ("startup_chop,slow_cold chop=1 gain=4,11.5,us,schematic\n"
                       "startup_chop,ff_hot_low chop=1 gain=4,19.5,us,schematic\n"
                       "startup_chop,slow_cold chop=1 gain=8,13.5,us,schematic\n")
    row = dict(ROW, name="startup_chop", at={"gain": [4, 8], "chop": 1}, about="chop: " + ROW["about"])
    table = TABLE + f"| {row['about']} | at most 20 | 19.5 | us | ff_hot_low chop=1 gain=4 | 11.5 | 19.5 | met on the schematic |\n"
    folder = write(tmp_path, log=CHOP_LOG, values=values, table=table)
    assert crossings.settings_of(row) == [{"chop": 1, "gain": 4}, {"chop": 1, "gain": 8}]
    assert crossings.settings_of(ROW) == [{}]
    _, lines = bench_results("startup", folder, [row], ["slow_cold", "ff_hot_low"])
    assert lines == [["``startup_chop`` (gain 4)", "at most 20 us", "11.5", "19.5", "met on the schematic"],
                     ["``startup_chop`` (gain 8)", "at most 20 us", "13.5", "failed", "met on the schematic"]]


def test_noted_figures_in_each_setting(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "NOTED", {"startup.bias_ua": "bias current (uA)"})
    folder = write(tmp_path, log=GAIN8_LOG, values=GAIN8_VALUES)
    run = folder / "startup" / "spec" / "startup" / "slow_cold_gain_8"
    run.mkdir(parents=True)
    (run / "run.log").write_text("bias_ua = 1.9\n")
    records = {"startup": read_log(folder / "startup.log", "startup")}
    lines = crossings.noted_lines(folder, records, [ROW], ["slow_cold", "ff_hot_low"])
    assert lines == [["``startup.bias_ua``", "bias current (uA)", "1.806", "1.87"],
                     ["``startup.bias_ua`` (gain 8)", "bias current (uA)", "1.9", "failed"]]


def test_document_counts_signoffs_misses_apart_from_its_own(tmp_path):
    folder = write(tmp_path)
    own = dict(ROW, name="startup_samples", samples=10, about="not in the table")
    record, lines = bench_results("startup", folder, [ROW, own], ["slow_cold", "ff_hot_low", "ss_rc_bcs"])
    corners = [{"name": name, "process": "ss", "vdd": 1.08, "temp": -40} for name in ("slow_cold", "ff_hot_low", "ss_rc_bcs")]
    text = crossings.document(folder, corners, [ROW, own], {"startup": record}, {"startup": lines},
                              ["slow_cold", "ff_hot_low", "ss_rc_bcs"])
    assert ("signoff marks 1 row missed, 1 figure compared here misses its bound and 2 figures are missing" in text)
    assert "     - missed on the schematic" in text
    assert "``startup`` at ss_rc_bcs: ngspice: Error: timestep too small; see run.log" in text
