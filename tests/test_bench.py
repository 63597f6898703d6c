import math
import os
import subprocess

import pytest

from baytrim import ac, spice
from baytrim.bench import ChopError, GainError, chop, environment, gain, report
from baytrim.spice import SimulationError, bench_deck, printed, with_chop, with_gain


def test_report_prints_every_figure(capsys):
    assert report("ac", lambda: {"dc_gain_db": 74.08734, "pm_amplify_deg": 81.0}, (ValueError,)) == 0
    assert capsys.readouterr().out == "dc_gain_db = 74.0873\npm_amplify_deg = 81\n"


def test_report_fails_on_a_listed_error_and_prints_no_figure(capsys):
    def broken():
        raise ValueError("no column 'v(out)'")
    assert report("settle", broken, (ValueError,)) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "settle: no column 'v(out)'" in printed.err


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_report_refuses_a_figure_that_is_not_finite(value, capsys):
    assert report("trim", lambda: {"code": 33.0, "offset_mv": value}, (ValueError,)) == 1
    printed_lines = capsys.readouterr()
    assert printed_lines.out == ""
    assert "trim: offset_mv is no finite number" in printed_lines.err


def test_report_lets_an_unlisted_error_through():
    def broken():
        raise KeyError("x")
    with pytest.raises(KeyError):
        report("settle", broken, (ValueError,))


def test_missing_variable_is_reported(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert environment("ac", ["SIGNOFF_DIR", "SIGNOFF_HEADER"]) is None
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_variables_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert environment("trim", ["SIGNOFF_VDD", "SIGNOFF_DIR"]) == ["1.08", "/tmp/run"]


# gain setting

@pytest.mark.parametrize("text, setting", [(None, 4), ("4", 4), ("8", 8), ("8.0", 8)])
def test_gain_setting(monkeypatch, text, setting):
    if text is None:
        monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN", text)
    assert gain() == setting


@pytest.mark.parametrize("text, message", [("2", "gains 4 and 8 only"), ("16", "gains 4 and 8 only"),
                                           ("eight", "no number"), ("", "no number")])
def test_gain_setting_refused(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_GAIN", text)
    with pytest.raises(GainError, match=message):
        gain()


def test_deck_takes_the_gain():
    deck = "title\n.param gain=4\n.param step={0.4/gain}\n"
    assert with_gain(deck, 8) == "title\n.param gain=8\n.param step={0.4/gain}\n"
    assert with_gain(deck, 4) == deck


@pytest.mark.parametrize("deck", ["title\n.param step=0.1\n", "title\n.param gain=4\n.param gain=4\n",
                                  "title\n.param gain=8\n"])
def test_deck_without_one_default_gain_fails(deck):
    with pytest.raises(SimulationError, match="can't take gain 8"):
        with_gain(deck, 8)


# chopper setting

@pytest.mark.parametrize("text, setting", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_chop_setting(monkeypatch, text, setting):
    if text is None:
        monkeypatch.delenv("SIGNOFF_CHOP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CHOP", text)
    assert chop() == setting


@pytest.mark.parametrize("text, message", [("2", "chopper settings 0 and 1 only"), ("-1", "chopper settings 0 and 1 only"),
                                           ("0.5", "chopper settings 0 and 1 only"), ("nan", "chopper settings 0 and 1 only"),
                                           ("on", "no number"), ("", "no number")])
def test_chop_setting_refused(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_CHOP", text)
    with pytest.raises(ChopError, match=f"SIGNOFF_CHOP.*{message}"):
        chop()


def test_the_settings_are_read_apart(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN", "8")
    monkeypatch.setenv("SIGNOFF_CHOP", "1")
    assert (gain(), chop()) == (8, 1)
    monkeypatch.setenv("SIGNOFF_GAIN", "1")
    with pytest.raises(GainError):
        gain()
    assert chop() == 1


def test_deck_takes_the_chopper_setting():
    deck = "title\n.param gain=4\n.param chop=0\nvchs chs 0 {vdd*chop}\n"
    assert with_chop(deck, 1) == "title\n.param gain=4\n.param chop=1\nvchs chs 0 {vdd*chop}\n"
    assert with_chop(deck, 0) == deck


@pytest.mark.parametrize("deck", ["title\nvchs chs 0 0\n", "title\n.param chop=0\n.param chop=0\n", "title\n.param chop=1\n"])
def test_deck_without_one_default_chop_fails(deck):
    with pytest.raises(SimulationError, match="can't take chop 1"):
        with_chop(deck, 1)


def test_bench_deck_takes_both_settings(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("bench title\n.param gain=4\n.param chop=0\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt opamp vdd vss\n.ends\n")
    text = bench_deck(path, "header.spice", netlist, 8, 1)[0]
    assert ".param gain=8\n.param chop=1\n" in text
    assert text.startswith("bench title\n")
    assert ".param gain=4\n.param chop=0\n" in bench_deck(path, "header.spice", netlist)[0]


# printed figures and failed runs

def test_printed_figures():
    log = "Doing analysis\nsearch_code = 33\nsearch_held_mv = -0.125\nother = 2\n"
    assert printed(log, r"search_\w+", ["search_code", "search_held_mv"]) == {"search_code": 33.0, "search_held_mv": -0.125}


@pytest.mark.parametrize("line, message", [
    ("search_held_mv = nan", "no finite number"),
    ("search_held_mv = inf", "no finite number"),
    ("search_held_mv = -inf", "no finite number"),
    ("search_held_mv = 1.2.3", "no number"),
    ("search_held_mv = ", "no number"),
    ("search_held = 0.1", "printed no search_held_mv"),
])
def test_printed_refuses_a_missing_or_broken_figure(line, message):
    with pytest.raises(SimulationError, match=message):
        printed(f"search_code = 33\n{line}\n", r"search_\w+", ["search_code", "search_held_mv"])


class FakeNgspice:
    """Stands in for ngspice: prints a given log with a given exit status."""

    def __init__(self, log, status=0):
        self.log, self.status = log, status

    def __call__(self, command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, self.status, self.log, "")


def test_run_returns_a_clean_log(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", FakeNgspice("Circuit: deck\ndc_selected = 0.1\n"))
    assert spice.run(tmp_path, "points", "deck\n.end\n") == "Circuit: deck\ndc_selected = 0.1\n"
    assert (tmp_path / "points.sp").read_text() == "deck\n.end\n"
    assert (tmp_path / "points.log").is_file()


# one line of each kind that ngspice prints when a run fails, inside an otherwise clean log
@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-20: trouble with node \"out\"",
    "Fatal error in d_cosim: cannot load ./sar.vvp",
    "Error: no such vector held_out",
    "error on line 12: unknown subckt opamp",
    "run simulation(s) aborted",
])
def test_run_fails_on_every_trouble_line(tmp_path, monkeypatch, line):
    monkeypatch.setattr(spice.subprocess, "run", FakeNgspice(f"Circuit: deck\n{line}\ndc_selected = 0.1\n"))
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run(tmp_path, "points", "deck\n.end\n")


def test_run_fails_on_an_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", FakeNgspice("Circuit: deck\n", status=1))
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run(tmp_path, "points", "deck\n.end\n")


def test_a_word_inside_a_line_is_no_trouble(tmp_path, monkeypatch):
    # only a line that begins with error is one; "no errors" in a message is not
    monkeypatch.setattr(spice.subprocess, "run", FakeNgspice("Circuit: deck\nNote: no errors found\n"))
    assert "no errors" in spice.run(tmp_path, "points", "deck\n.end\n")


# ac bench

COUNTS = {"m1": 2, "m6": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_the_least_unit_in_either_order(order):
    units = [0.12, 0.061][::order]
    values = {"vsat_m1_0": units[0], "vsat_m1_1": units[1], "vsat_m6_0": 0.2}
    figures = ac.margins(values, COUNTS)
    assert figures["margin_m1_mv"] == pytest.approx(61.0)
    assert figures["margin_m6_mv"] == pytest.approx(200.0)
    assert figures["margin_min_mv"] == pytest.approx(61.0)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_keep_the_low_output_copy_apart(order):
    # the 0.3 V copy's own least margin, never mixed into the 0.7 V figure
    low, high = [0.03, 0.09][::order]
    values = {"vsat_m1_0": 0.12, "vsat_m1_1": 0.2, "vsat_m6_0": high, "vsat_m6_0v3_0": low}
    figures = ac.margins(values, COUNTS | {"m6_0v3": 1})
    assert figures["margin_min_mv"] == pytest.approx(min(1e3 * high, 120.0))
    assert figures["margin_0v3_min_mv"] == pytest.approx(1e3 * low)


def test_saturated_repeats_every_device_on_the_low_output_copy():
    devices = ac.saturated(8)
    low = [device for device in devices if device[0].endswith("_0v3")]
    assert len(low) == len(devices) // 2
    assert {device[1] for device in low} == {"xamp5", "xbias5", "xdac5"}
    assert ("m6_0v3", "xamp5", "opamp", "out", "g6", "m6") in low


@pytest.mark.parametrize("name", ["vsat_m1_0", "vsat_m1_1", "vsat_m6_0"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_margins_refuse_a_value_that_is_not_finite(name, value):
    values = {"vsat_m1_0": 0.12, "vsat_m1_1": 0.061, "vsat_m6_0": 0.2} | {name: value}
    with pytest.raises(SimulationError, match=f"{name} is no finite number"):
        ac.margins(values, COUNTS)


AC_LOG = """copy_op_mv = -1.25e+00
copy_error_mv = 1.25e+00
out_dc_v = 7.000000e-01
out_dc_0v5_v = 5.000000e-01
out_dc_0v3_v = 3.000000e-01
dc_gain_0v7_db      =  7.408734e+01
dc_gain_0v5_db      =  7.301000e+01
dc_gain_0v3_db      =  6.612000e+01
dc_gain_db = 6.612000e+01
"""


def test_deck_figures_of_the_ac_log():
    assert ac.deck_figures_of(AC_LOG) == {"copy_op_mv": -1.25, "copy_error_mv": 1.25, "out_dc_v": 0.7,
                                          "out_dc_0v5_v": 0.5, "out_dc_0v3_v": 0.3, "dc_gain_0v7_db": 74.08734,
                                          "dc_gain_0v5_db": 73.01, "dc_gain_0v3_db": 66.12, "dc_gain_db": 66.12}


@pytest.mark.parametrize("old, new, message", [
    ("7.408734e+01", "nan", "no finite number"),
    ("7.000000e-01", "inf", "no finite number"),
    ("1.25e+00\nout", "1.2.5\nout", "no number"),
    ("dc_gain_db = 6.612000e+01\n", "", "no dc_gain_db"),
    ("dc_gain_0v3_db      =  6.612000e+01\n", "", "no dc_gain_0v3_db"),
    ("out_dc_0v3_v = 3.000000e-01\n", "", "no out_dc_0v3_v"),
])
def test_deck_figures_of_a_broken_ac_log_fail(old, new, message):
    with pytest.raises(SimulationError, match=message):
        ac.deck_figures_of(AC_LOG.replace(old, new, 1))


@pytest.mark.parametrize("setting, chopper", [(4, 0), (8, 1)])
def test_ac_deck_takes_both_settings(tmp_path, setting, chopper):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no blocks\n")
    text, counts = ac.deck("header.spice", netlist, ac.saturated(setting), setting, chopper)
    assert f"\n.param gain={setting}\n" in text and f"\n.param chop={chopper}\n" in text
    assert "vchs chs 0 {vdd*chop}" in text
    assert ("m5g8" in counts) == (setting == 8)


def signoff_variables(monkeypatch, folder, **settings):
    """Every SIGNOFF_ variable cleared, then the run's own and the given settings set."""
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


@pytest.mark.parametrize("text", ["2", "one"])
def test_ac_refuses_a_chopper_setting_it_does_not_have(text, tmp_path, monkeypatch, capsys):
    signoff_variables(monkeypatch, tmp_path, chop=text)
    assert ac.main([]) == 1
    assert "SIGNOFF_CHOP" in capsys.readouterr().err


def test_ac_prints_both_settings_first(tmp_path, monkeypatch, capsys):
    signoff_variables(monkeypatch, tmp_path, gain="8", chop="1.0")
    seen = []

    def fake_run_deck(folder, header, netlist, devices, setting, chopper):
        seen.append((setting, chopper))
        values = {f"{quantity}_{label}_0": 1e-6 for label in ("m1", "m2", "m5", "m5g8", "m7") for quantity in ac.QUANTITIES}
        return {"dc_gain_db": 74.0, "copy_error_mv": 1.0, "out_dc_v": 0.7}, values, dict.fromkeys(("m1", "m2", "m5", "m5g8", "m7"), 1)

    monkeypatch.setattr(ac, "run_deck", fake_run_deck)
    monkeypatch.setattr(ac, "read_loops", lambda path, open_loop: {"pm_amplify_deg": 75.0})
    assert ac.main([]) == 0
    assert seen == [(8, 1)]
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["gain_setting = 8", "chop_setting = 1"]
