"""Tests of the search cases' parsing, bisection and worst residual."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from crossings import RunError, read_log  # noqa: E402
import searchcases  # noqa: E402
from searchcases import (RESOLUTION, Bisection, Point, Runner, arrival, bit1_target, cases, parse_points,  # noqa: E402
                         parse_where, worst_residuals)

LOG = """command: signoff sim signoff/baytrim.toml trim --corner slow --at gain=4 --at offset_mv=-0.5,0.2
date: 2026-12-22 06:00
trim slow gain=4.0 offset_mv=-0.5: ngspice: Error: timestep too small; see command.log
trim slow gain=4.0 offset_mv=0.2: gain_setting=4, code=32, done_us=595.11, offset_mv=0.024037, offset_untrimmed_mv=0.024037, range_up_mv=18.9, range_down_mv=18.9
exit: 1
"""

LOG_GAIN8 = """command: signoff sim signoff/baytrim.toml trim --corner tt --at gain=8 --at offset_mv=0.1
date: 2026-12-22 06:00
trim tt gain=8.0 offset_mv=0.1: gain_setting=8, code=33, done_us=595.11, offset_mv=-0.2, offset_untrimmed_mv=-0.01, range_up_mv=12.2, range_down_mv=11.8
exit: 0
"""
LIMIT = {"min": -0.8, "max": 0.8}


def record(tmp_path, text=LOG):
    path = tmp_path / "run.log"
    path.write_text(text)
    return read_log(path, "trim")


def test_points(tmp_path):
    failed, good = parse_points(record(tmp_path), "slow_sweep")
    assert (failed.offset_mv, failed.gain, failed.code, failed.failure[:7]) == (-0.5, 4, None, "ngspice")
    assert (good.corner, good.gain, good.offset_mv, good.code, good.residual_mv) == ("slow", 4, 0.2, 32, 0.024037)
    assert good.lsb_mv == pytest.approx(0.6)


def test_points_in_gain_8(tmp_path):
    (point,) = parse_points(record(tmp_path, LOG_GAIN8), "tt_levels")
    assert (point.corner, point.gain, point.offset_mv, point.code, point.residual_mv) == ("tt", 8, 0.1, 33, -0.2)
    assert point.lsb_mv == pytest.approx(24.0 / 63)


@pytest.mark.parametrize("where, expected", [
    ("slow offset_mv=-0.25", ("slow", 4, -0.25)),
    ("slow gain=8 offset_mv=-0.25", ("slow", 8, -0.25)),
    ("fast gain=8.0 offset_mv=0.3", ("fast", 8, 0.3)),
    ("tt offset_mv=0.3 gain=4.0", ("tt", 4, 0.3)),
])
def test_where_in_any_order(where, expected):
    assert parse_where(where, "run") == expected


@pytest.mark.parametrize("where, message", [
    ("slow gain=8", "no forced offset"),
    ("slow gain=6 offset_mv=0.1", "gain 6"),
    ("slow gain=eight offset_mv=0.1", "no number"),
    ("slow gain offset_mv=0.1", "no NAME=VALUE"),
])
def test_garbled_where_fails(where, message):
    with pytest.raises(RunError, match=message):
        parse_where(where, "run")


def test_points_of_another_gain_than_asked_fail(tmp_path):
    with pytest.raises(RunError, match="ran gain 4"):
        parse_points(record(tmp_path, LOG_GAIN8.replace("gain_setting=8", "gain_setting=4")), "tt_levels")


def test_points_without_a_figure_fail(tmp_path):
    with pytest.raises(RunError, match="range_down_mv"):
        parse_points(record(tmp_path, LOG.replace(", range_down_mv=18.9", "")), "slow_sweep")
    with pytest.raises(RunError, match="gain_setting"):
        parse_points(record(tmp_path, LOG.replace("gain_setting=4, ", "")), "slow_sweep")


def test_points_without_an_offset_fail(tmp_path):
    with pytest.raises(RunError, match="no forced offset"):
        parse_points(record(tmp_path, LOG.replace("slow gain=4.0 offset_mv=0.2", "slow gain=4.0")), "slow_sweep")


class FakeSignoff:
    """Stands in for signoff sim: answers every call with a code that follows the forced offset."""

    def __init__(self):
        self.commands = []

    def __call__(self, command, cwd, capture_output, text):
        self.commands.append(command)
        gain = command[command.index("--at") + 1].removeprefix("gain=")
        offsets = command[command.index("--at", command.index("--at") + 1) + 1].removeprefix("offset_mv=").split(",")
        corners = command[command.index("--corner") + 1].split(",")
        lines = [f"trim {corner} gain={gain}.0 offset_mv={offset}: gain_setting={gain}, code={32 + round(float(offset) / 0.5)}, "
                 f"done_us=595.1, offset_mv={float(offset) / 10}, offset_untrimmed_mv={float(offset)}, "
                 f"range_up_mv=15.75, range_down_mv=15.75" for corner in corners for offset in offsets]

        class Done:
            stdout = "\n".join(lines) + "\n"
            stderr = ""
            returncode = 0
        return Done()


def test_runner_names_the_gain_in_every_call(tmp_path, monkeypatch):
    fake = FakeSignoff()
    monkeypatch.setattr(searchcases.subprocess, "run", fake)
    runner = Runner(tmp_path, 2, schematic=True)
    four = runner.simulate(4, ["tt"], [0.5], "gain4_zero", "no forced offset")
    eight = runner.simulate(8, ["tt"], [0.5], "gain8_zero", "no forced offset")
    assert [command[command.index("--at") + 1] for command in fake.commands] == ["gain=4", "gain=8"]
    assert all("--schematic" in command and command[command.index("-j") + 1] == "2" for command in fake.commands)
    assert (four[0].gain, four[0].code, eight[0].gain, eight[0].code) == (4, 33, 8, 33)

    # a point already run in one gain is not run again, and the other gain's is its own
    runner.simulate(8, ["tt"], [0.5], "again", "sweep")
    assert len(fake.commands) == 2
    assert runner.points[8, "tt", 0.5].roles == ["no forced offset", "sweep"]
    assert runner.points[4, "tt", 0.5].roles == ["no forced offset"]


def test_cases_keep_the_gains_apart():
    points = [Point("tt", 0.1, "levels", 4, code=32), Point("tt", 0.1, "levels", 8, code=32)]
    record = {"levels": [{"gain": 8, "corner": "tt", "name": "MSB", "target": 32, "bracket": [0.05, 0.1], "finding": ""}]}
    found = cases(record, points)
    assert found[8, "tt", 0.1] == "just above the MSB level"
    assert found[4, "tt", 0.1] == ""


def search(level, lsb):
    """The search's code for a forced offset, with every step at a multiple of the LSB from the level."""
    def code(offset):
        return 32 + math.floor((offset - level) / lsb)
    return code


@pytest.mark.parametrize("level", [-0.137, 0.05, 1.9, -2.3])
def test_bisection_brackets_the_level(level):
    lsb = 0.57
    code = search(level, lsb)
    bisection = Bisection("MSB", 32, Point("slow", 0.0, "zero", code=code(0.0), lsb_mv=lsb))
    for step in range(1, 8):
        offsets = bisection.next_offsets(step == 1)
        if not offsets:
            break
        bisection.add([Point("slow", value, "step", code=code(value)) for value in offsets])
    low, high = bisection.bracket()
    assert low < level <= high
    assert high - low <= RESOLUTION * lsb


def test_bisection_finds_a_code_that_is_not_monotonic():
    bisection = Bisection("MSB", 32, Point("slow", 0.0, "zero", code=32, lsb_mv=0.5))
    bisection.add([Point("slow", -0.4, "step", code=31), Point("slow", -0.2, "step", code=33), Point("slow", -0.1, "step", code=30)])
    assert bisection.next_offsets(False) == []
    assert "not monotonic" in bisection.finding


def test_bisection_skips_failed_runs():
    bisection = Bisection("MSB", 32, Point("slow", 0.0, "zero", code=32, lsb_mv=0.5))
    bisection.add([Point("slow", -0.5, "step", failure="timestep too small")])
    assert bisection.bracket() is None
    assert bisection.next_offsets(False) == [-0.25, -0.5, -0.75]


@pytest.mark.parametrize("code, target", [(32, 34), (31, 30), (33, 34), (29, 30), (0, 2), (63, 62)])
def test_bit1_target(code, target):
    assert bit1_target(code) == target


def test_offset_that_does_not_arrive_fails():
    zero = Point("slow", 0.0, "zero", code=32, residual_mv=-0.17, untrimmed_mv=-0.17)
    moved = Point("slow", 0.2, "sweep", code=32, residual_mv=0.03, untrimmed_mv=0.03)
    assert arrival([zero, moved]) == pytest.approx(0.0)
    with pytest.raises(RunError, match="does not reach"):
        arrival([zero, Point("slow", 0.2, "sweep", code=32, residual_mv=-0.17, untrimmed_mv=-0.17)])


def test_offset_arrives_against_the_run_of_its_own_gain():
    points = [Point("slow", 0.0, "zero", 4, code=32, untrimmed_mv=-0.17),
              Point("slow", 0.0, "zero", 8, code=32, untrimmed_mv=0.4),
              Point("slow", 0.2, "sweep", 8, code=32, untrimmed_mv=0.6)]
    assert arrival(points) == pytest.approx(0.0)
    points[1].untrimmed_mv = -0.17
    with pytest.raises(RunError, match="does not reach"):
        arrival(points)


@pytest.mark.parametrize("residuals", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_residual_in_either_order(residuals):
    points = [Point("fast", index * 0.1, "sweep", code=32, residual_mv=value) for index, value in enumerate(residuals)]
    assert worst_residuals(points, LIMIT) == [["4", "fast", "-0.500", "0.1000" if residuals[1] == -0.5 else "0.0000", "2", "0", "met"]]


def test_worst_residual_by_gain():
    points = [Point("fast", 0.0, "sweep", 4, code=32, residual_mv=0.3), Point("fast", 0.1, "sweep", 8, code=32, residual_mv=-0.9)]
    lines = worst_residuals(points, LIMIT)
    assert [line[0] for line in lines] == ["4", "8"]
    assert (lines[0][-1], lines[1][2], lines[1][-1]) == ("met", "-0.900", "missed")


def test_worst_residual_outside_the_limit_and_failed_runs_miss():
    outside = [Point("slow", 0.0, "sweep", code=32, residual_mv=0.81)]
    assert worst_residuals(outside, LIMIT)[0][-1] == "missed"
    failed = [Point("slow", 0.0, "sweep", code=32, residual_mv=0.1), Point("slow", 0.1, "sweep", failure="crash")]
    assert worst_residuals(failed, LIMIT)[0][-2:] == ["1", "missed"]


def test_cases_in_both_gains_make_a_document(tmp_path, monkeypatch):
    fake = FakeSignoff()
    monkeypatch.setattr(searchcases.subprocess, "run", fake)
    record = searchcases.measure(tmp_path, 2, gains=[4, 8], level_corners=["tt"], sweep_corners=[])
    assert {command[command.index("--at") + 1] for command in fake.commands} == {"gain=4", "gain=8"}
    assert {(level["gain"], level["name"]) for level in record["levels"]} == {(4, "MSB"), (4, "bit 1"), (8, "MSB"), (8, "bit 1")}
    for level in record["levels"]:
        low, high = level["bracket"]
        assert high - low <= RESOLUTION * 0.5
    text = searchcases.document(record, LIMIT, tmp_path)
    worst = tables(text)["Worst residual (mV)"]
    assert [(row[0], row[1], row[-1]) for row in worst] == [("4", "tt", "met"), ("8", "tt", "met")]
    assert {row[0] for row in tables(text)["Trial"]} == {"4", "8"}
    assert "each gain (4 and 8 here)" in text
    assert text.count("just above the MSB level") == 2


def test_a_document_of_gain_4_alone_has_no_gain_8_rows(tmp_path, monkeypatch):
    fake = FakeSignoff()
    monkeypatch.setattr(searchcases.subprocess, "run", fake)
    record = searchcases.measure(tmp_path, 2, gains=[4], level_corners=["tt"], sweep_corners=[])
    text = searchcases.document(record, LIMIT, tmp_path)
    assert [row[0] for row in tables(text)["Worst residual (mV)"]] == ["4"]
    assert {row[0] for row in tables(text)["Trial"]} == {"4"}
    assert "each gain (4 here)" in text


def tables(text):
    """The rows of each list-table of a document, by the third cell of its header row."""
    found = {}
    for block in text.split(".. list-table::")[1:]:
        rows = [[cell.strip() for cell in re.split(r"\n\s+- ", row)] for row in re.split(r"\n   \* - ", "\n" + block)[1:]]
        rows[-1][-1] = rows[-1][-1].split("\n")[0]
        found[rows[0][2]] = rows[1:]
    return found
