"""Tests of the datasheet plots' inputs, on a small run made here."""

import numpy as np
import pytest

from baytrim import plots
from baytrim.runs import RunError

CORNERS = ["tt", "slow", "fast", "slow_cold"]
SAMPLES = 10
OTHERS = ["--leave-out", "step", "--leave-out", "step8", "--leave-out", "loops", "--leave-out", "noise", "--leave-out", "chopped"]
STEP8_OUT = ["--leave-out", "step8"]

CELLS = """* The cells of bench trim
* opamp, extracted by the project
.subckt opamp vdd vss inp inn out vbp trima trimb
.ends
* trimdac, extracted by the project
.subckt trimdac vdd vss vbpd vbpc code0 code1 code2 code3 code4 code5 cal trima trimb
.ends
* bias
.subckt bias vdd vss iref en vbp vbpc vbpd
.ends
* network
.subckt network vdd vss vin vcm phi1 phi2 cal zero inp inn out
.ends
* readgate
.subckt readgate vdd vss out cal comp
.ends
"""


HEADER = "offset_untrimmed_mv residual_mv stage_offset_mv chopped_mean_mv\n"


def statistics(path, rows=50, seed=1):
    generator = np.random.default_rng(seed)
    table = np.column_stack([generator.normal(-1.5, 2.7, rows), generator.uniform(-0.3, 0.3, rows),
                             generator.normal(0, 0.2, rows), generator.normal(0, 0.03, rows)])
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, table, header=" ".join(plots.STATISTICS_COLUMNS), comments="", fmt="%.6f")


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner in CORNERS:
        for sample in range(1, SAMPLES + 1):
            folder = spec / "trim" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS)
            (folder / "command.log").write_text(f"code = 30\noffset_mv = {0.02 * sample - 0.1:.4f}\n"
                                                f"offset_b_mv = {0.1 - 0.03 * sample:.4f}\n"
                                                f"offset_chopped_mv = {0.005 * sample - 0.025:.4f}\n"
                                                f"offset_untrimmed_mv = {sample - 6.5:.4f}\nrange_up_mv = 13.6\n")
        statistics(spec / "model" / corner / plots.STATISTICS)
    return tmp_path / "run"


def draw(run, tmp_path, *options):
    return plots.main([str(run), "--out", str(tmp_path / "doc"), *options])


# offsets over the model

def test_offsets_of_the_samples(run):
    offsets = plots.read_offsets(run, plots.row_named(plots.load_config()[1], "offset_trimmed"))
    assert list(offsets) == CORNERS
    assert offsets["tt"]["trimmed"] == pytest.approx([0.02 * sample - 0.1 for sample in range(1, 11)])
    assert offsets["slow"]["untrimmed"] == pytest.approx([sample - 6.5 for sample in range(1, 11)])
    assert offsets["fast"]["model"]["residual_mv"].size == 50


def test_offset_plot_is_drawn(run, tmp_path, capsys):
    assert draw(run, tmp_path, *OTHERS) == 0
    picture = tmp_path / "doc" / "offset.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5e3 < picture.stat().st_size < 100e3
    out = capsys.readouterr().out
    assert f"wrote {picture}" in out
    assert "left out the noise plot" in out


def test_missing_model_statistics_fail_by_name(run, tmp_path, capsys):
    (run / "spec" / "model" / "slow" / plots.STATISTICS).unlink()
    assert draw(run, tmp_path, *OTHERS) == 1
    error = capsys.readouterr().err
    assert str(run / "spec" / "model" / "slow" / plots.STATISTICS) in error
    assert "--leave-out offset" in error
    assert not (tmp_path / "doc").exists()


def test_leaving_the_offset_plot_out_is_said(run, tmp_path, capsys):
    for corner in CORNERS:
        (run / "spec" / "model" / corner / plots.STATISTICS).unlink()
    assert draw(run, tmp_path, *OTHERS, "--leave-out", "offset") == 0
    assert "left out the offset plot (--leave-out offset)" in capsys.readouterr().out
    assert not list((tmp_path / "doc").glob("*.png"))


@pytest.mark.parametrize("text, words", [
    ("offset_untrimmed_mv residual_mv stage_offset_mv\n1 2 3\n", "header"),
    (HEADER + "1 2 3 4\n" * 20 + "1 x 3 4\n", ":22: not a number"),
    (HEADER + "1 2 3 4\n" * 20 + "1 2 3\n", ":22: 3 values"),
    (HEADER + "1 2 3 4\n" * 20 + "1 nan 3 4\n", "NaN"),
    (HEADER + "1 2 3 4\n" * 5, "5 rows"),
    ("", "header"),
])
def test_garbled_model_statistics_fail(tmp_path, text, words):
    path = tmp_path / plots.STATISTICS
    path.write_text(text)
    with pytest.raises(RunError, match=words) as caught:
        plots.read_statistics(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("text, words", [
    ("offset_mv = 0.1\n", "no offset_untrimmed_mv"),
    ("offset_mv = 0.1x\noffset_untrimmed_mv = 1\n", "is not a number"),
    ("offset_mv = 0.1\noffset_mv = 0.2\noffset_untrimmed_mv = 1\n", "printed twice"),
])
def test_garbled_trim_log_fails(run, tmp_path, capsys, text, words):
    path = run / "spec" / "trim" / "fast_sample_7" / "command.log"
    path.write_text(text)
    assert draw(run, tmp_path, *OTHERS) == 1
    error = capsys.readouterr().err
    assert str(path) in error and words in error


def test_missing_trim_sample_fails(run, tmp_path, capsys):
    path = run / "spec" / "trim" / "tt_sample_10" / "command.log"
    path.unlink()
    assert draw(run, tmp_path, *OTHERS) == 1
    assert str(path) in capsys.readouterr().err


# waveforms

def test_missing_step_fails_by_name(run, tmp_path, capsys):
    assert draw(run, tmp_path, *STEP8_OUT, "--leave-out", "loops", "--leave-out", "noise", "--leave-out", "offset") == 1
    assert str(run / "spec" / "settle" / "tt" / "tuned" / "settle.txt") in capsys.readouterr().err


def test_missing_gain8_step_fails_by_name(run, tmp_path, capsys):
    options = ["--leave-out", "step", "--leave-out", "loops", "--leave-out", "noise", "--leave-out", "offset"]
    assert draw(run, tmp_path, *options) == 1
    assert str(run / "spec" / "settle" / "tt_gain_8" / "tuned" / "settle.txt") in capsys.readouterr().err


def test_garbled_step_fails(run, tmp_path, capsys):
    path = run / "spec" / "settle" / "tt" / "tuned" / "settle.txt"
    path.parent.mkdir(parents=True)
    path.write_text("time v(out) v(phi2) v(vin)\n0 0.3 0 0.3\n1e-9 0.3 0 0.3\n2e-9 0.3 oops 0.3\n")
    assert draw(run, tmp_path, *STEP8_OUT, "--leave-out", "loops", "--leave-out", "noise", "--leave-out", "offset") == 1
    assert f"{path}:4: not a number" in capsys.readouterr().err


def test_step_cut_inside_a_phase_fails(run, tmp_path, capsys):
    path = run / "spec" / "settle" / "tt" / "tuned" / "settle.txt"
    path.parent.mkdir(parents=True)
    time = np.linspace(0, 2e-6, 50)
    phi2 = np.where(time > 1e-6, 1.2, 0.0)
    np.savetxt(path, np.column_stack([time, np.full(50, 0.3), phi2, np.full(50, 0.3)]),
               header="time v(out) v(phi2) v(vin)", comments="")
    assert draw(run, tmp_path, *STEP8_OUT, "--leave-out", "loops", "--leave-out", "noise", "--leave-out", "offset") == 1
    assert "the data ends inside the high period" in capsys.readouterr().err


def test_noise_short_of_100_khz_fails(run, tmp_path, capsys):
    path = run / "spec" / "noise" / "tt" / "noise.txt"
    path.parent.mkdir(parents=True)
    frequency = np.logspace(3, 4.5, 31)
    np.savetxt(path, np.column_stack([frequency, np.full(31, 70e-9)]), header="frequency inoise_spectrum", comments="")
    assert draw(run, tmp_path, "--leave-out", "step", *STEP8_OUT, "--leave-out", "loops", "--leave-out", "offset") == 1
    assert f"{path}: does not reach 100000 Hz" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert draw(tmp_path / "nowhere", tmp_path) == 1
    assert "nowhere" in capsys.readouterr().err


def test_chopped_offsets_of_the_samples(run):
    corners, rows = plots.load_config()
    found = plots.read_chopped(run, plots.row_named(rows, "offset_chopped"))
    assert list(found) == CORNERS
    assert found["tt"]["a"][0] == pytest.approx(-0.08) and found["tt"]["b"][0] == pytest.approx(0.07)
    assert found["slow"]["mean"] == pytest.approx([5.0 * sample - 25 for sample in range(1, SAMPLES + 1)])
    assert found["tt"]["model"].size == 50


def test_chopped_plot_is_drawn(run, tmp_path, capsys):
    assert draw(run, tmp_path, *[f"--leave-out={plot}" for plot in plots.PLOTS if plot != "chopped"]) == 0
    assert (tmp_path / "doc" / "chopped.png").stat().st_size > 5000
    assert "wrote" in capsys.readouterr().out


def test_a_trim_log_without_state_b_fails(run, tmp_path, capsys):
    log = run / "spec" / "trim" / "fast_sample_4" / "command.log"
    log.write_text(log.read_text().replace("offset_b_mv", "offset_c_mv"))
    assert draw(run, tmp_path, "--leave-out=step", "--leave-out=step8", "--leave-out=loops", "--leave-out=noise",
                "--leave-out=offset") == 1
    error = capsys.readouterr().err
    assert "fast_sample_4" in error and "offset_b_mv" in error
