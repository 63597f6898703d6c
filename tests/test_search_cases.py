"""Tests of the search cases' parsing, bisection and worst residual."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from crossings import RunError, read_log  # noqa: E402
from searchcases import RESOLUTION, Bisection, Point, arrival, bit1_target, parse_points, worst_residuals  # noqa: E402

LOG = """command: signoff sim signoff/baytrim.toml trim --corner slow --at offset_mv=-0.5,0.2
date: 2026-12-22 06:00
trim slow offset_mv=-0.5: ngspice: Error: timestep too small; see command.log
trim slow offset_mv=0.2: code=32, done_us=595.11, offset_mv=0.024037, offset_untrimmed_mv=0.024037, range_up_mv=18.9, range_down_mv=18.9
exit: 1
"""
LIMIT = {"min": -0.8, "max": 0.8}


def record(tmp_path, text=LOG):
    path = tmp_path / "run.log"
    path.write_text(text)
    return read_log(path, "trim")


def test_points(tmp_path):
    failed, good = parse_points(record(tmp_path), "slow_sweep")
    assert (failed.offset_mv, failed.code, failed.failure[:7]) == (-0.5, None, "ngspice")
    assert (good.corner, good.offset_mv, good.code, good.residual_mv) == ("slow", 0.2, 32, 0.024037)
    assert good.lsb_mv == pytest.approx(0.6)


def test_points_without_a_figure_fail(tmp_path):
    with pytest.raises(RunError, match="range_down_mv"):
        parse_points(record(tmp_path, LOG.replace(", range_down_mv=18.9", "")), "slow_sweep")


def test_points_without_an_offset_fail(tmp_path):
    with pytest.raises(RunError, match="no forced offset"):
        parse_points(record(tmp_path, LOG.replace("slow offset_mv=0.2", "slow")), "slow_sweep")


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


@pytest.mark.parametrize("residuals", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_residual_in_either_order(residuals):
    points = [Point("fast", index * 0.1, "sweep", code=32, residual_mv=value) for index, value in enumerate(residuals)]
    assert worst_residuals(points, LIMIT) == [["fast", "-0.500", "0.1000" if residuals[1] == -0.5 else "0.0000", "2", "0", "met"]]


def test_worst_residual_outside_the_limit_and_failed_runs_miss():
    outside = [Point("slow", 0.0, "sweep", code=32, residual_mv=0.81)]
    assert worst_residuals(outside, LIMIT)[0][-1] == "missed"
    failed = [Point("slow", 0.0, "sweep", code=32, residual_mv=0.1), Point("slow", 0.1, "sweep", failure="crash")]
    assert worst_residuals(failed, LIMIT)[0][-2:] == ["1", "missed"]
