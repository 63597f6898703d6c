"""Tests of the trim bench's decks, its figures and the offset spread record."""

import math
import os
import re

import numpy as np
import pytest

from baytrim import trim
from baytrim.spice import SimulationError

ANALOG = ("xbias", "xamp", "voffset", "xdac", "xphases", "xnet", "xread")


def instances(deck):
    """Instance and source lines of a deck, continuation lines joined, in order."""
    lines = re.sub(r"\n\+", " ", deck).splitlines()
    return [line for line in lines if line and line[0] in "xvri"]


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt opamp vdd vss inp inn out vbp trima trimb g8 g8b cha chb\n.ends\n")
    return path


# decks

@pytest.mark.parametrize("offset_mv", [0.0, 0.35])
@pytest.mark.parametrize("setting", [4, 8])
def test_both_decks_list_the_analog_blocks_first_and_alike(netlist, offset_mv, setting):
    search = instances(trim.search_deck("header.spice", netlist, 1.2, offset_mv, 600, setting))
    points = instances(trim.dc_deck("header.spice", netlist, 33, offset_mv, setting))
    blocks = [line for line in search if line.startswith(ANALOG)]
    assert search[:len(blocks)] == points[:len(blocks)] == blocks
    assert [line.split()[0] for line in blocks] == [name for name in ANALOG if offset_mv or name != "voffset"]


def test_blocks_take_their_new_ports(netlist):
    lines = instances(trim.dc_deck("header.spice", netlist, 32, 0.0, 4))
    amplifier = next(line for line in lines if line.startswith("xamp"))
    phases = next(line for line in lines if line.startswith("xphases"))
    network = next(line for line in lines if line.startswith("xnet"))
    assert amplifier.split()[-5:] == ["g8", "g8b", "cha", "chb", "opamp"]
    assert phases.split()[3:9] == ["phi1", "phi2", "dcal", "dzero", "g8", "dchs"]
    assert phases.split()[-4:] == ["g8b", "cha", "chb", "phases"]
    assert network.split()[3:8] == ["vin", "vcm", "inp", "inn", "out"]


@pytest.mark.parametrize("setting, level", [(4, "0"), (8, "{vdd}")])
def test_g8_follows_the_setting(netlist, setting, level):
    for deck in (trim.search_deck("header.spice", netlist, 1.2, 0.0, 600, setting),
                 trim.dc_deck("header.spice", netlist, 32, 0.0, setting)):
        assert re.findall(r"(?m)^vg8 g8 0 (\S+)$", deck) == [level]


def test_test_offset_sits_in_series_with_the_input(netlist):
    lines = instances(trim.dc_deck("header.spice", netlist, 32, -0.25, 4))
    assert "voffset inpa inp -0.00025" in lines
    assert next(line for line in lines if line.startswith("xamp")).split()[3] == "inpa"


def test_phases_come_from_the_schematic_unless_the_netlist_has_them(tmp_path, netlist):
    text = trim.blocks_netlist(tmp_path, netlist, False)
    assert len(re.findall(r"(?im)^\.subckt phases\b", text)) == 1
    assert len(re.findall(r"(?im)^\.subckt sg13g2_inv_1\b", text)) == 1

    netlist.write_text(netlist.read_text() + ".subckt phases vdd vss\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = trim.blocks_netlist(tmp_path, netlist, False)
    assert not re.search(r"(?im)^\.subckt (phases|sg13g2_inv_1)\b", text)


@pytest.mark.parametrize("chopper, level", [(0, "0"), (1, "{vdd}")])
def test_the_search_logic_takes_the_chop_pin(netlist, chopper, level):
    deck = trim.search_deck("header.spice", netlist, 1.2, 0.0, 600, 4, chopper)
    assert re.findall(r"(?m)^vchop chop 0 (\S+)$", deck) == [level]
    assert next(line for line in instances(deck) if line.startswith("xsar")).split()[3:7] == ["clock", "en", "comp", "chop"]
    # the offset and the state are read together, 0.3 us before the end
    assert "meas tran held_out find v(out) at=0.0005997" in deck
    assert "meas tran held_chs find v(dchs) at=0.0005997" in deck


def test_dc_points_read_the_selected_code_in_both_states(netlist):
    deck = trim.dc_deck("header.spice", netlist, 45, 0.0, 4)
    assert re.findall(r"(?m)^vchs dchs 0 (\S+)$", deck) == ["{chs*vdd}"]
    assert re.search(r"(?m)^\.param .* chs=0$", deck)
    blocks = re.split(r"(?m)^reset\nop\n", deck.split(".control", 1)[1])
    settings = [dict(re.findall(r"(?m)^alterparam (\w+)=(\d)$", block)) for block in blocks[:-1]]
    codes = [sum(int(setting[f"c{bit}"]) << bit for bit in range(6)) for setting in settings]
    assert codes == [45, 32, 0, 63, 45]
    assert [setting["chs"] for setting in settings] == ["0", "0", "0", "0", "1"]
    labels = [re.search(r'echo "dc_(\w+) = ', block)[1] for block in blocks[1:]]
    assert labels == ["selected", "mid", "low", "high", "selected_b"]
    # the balance is read at the selected code in state A, right after its offset
    assert re.search(r'echo "dc_selected = \$&offset_selected"\nlet balance = 1000\*\(v\(xamp\.g6\) - v\(xamp\.gl\)\)\n'
                     r'echo "dc_balance = \$&balance"\nalterparam c0=0', deck)
    assert "save v(out) v(inp) v(xamp.g6) v(xamp.gl)" in deck


# figures

SEARCH = {"search_code": 33, "search_finished": 1, "search_done_s": 595.1e-6, "search_held_mv": 0.12, "search_state_b": 0}
POINTS = {"dc_selected": 0.13, "dc_mid": 0.61, "dc_low": 16.2, "dc_high": -15.0, "dc_selected_b": -0.07, "dc_balance": -3.2}


@pytest.mark.parametrize("setting", [4, 8])
@pytest.mark.parametrize("chopper", [0, 1])
def test_figures(setting, chopper):
    figures = trim.figures(SEARCH, POINTS, setting, chopper)
    assert list(figures)[:2] == ["gain_setting", "chop_setting"]
    assert (figures["gain_setting"], figures["chop_setting"]) == (setting, chopper)
    assert figures["code"] == 33
    assert figures["done_us"] == pytest.approx(595.1)
    assert figures["offset_mv"] == 0.13 and figures["offset_untrimmed_mv"] == 0.61
    assert figures["offset_b_mv"] == -0.07
    assert figures["offset_chopped_mv"] == pytest.approx(0.03)
    assert figures["balance_mv"] == -3.2
    assert figures["range_up_mv"] == pytest.approx(15.59)
    assert figures["range_down_mv"] == pytest.approx(15.61)


@pytest.mark.parametrize("state_a, state_b, mean", [(0.13, -0.07, 0.03), (-0.07, 0.13, 0.03), (0.2, 0.2, 0.2), (-0.4, 0.1, -0.15)])
def test_two_state_mean(state_a, state_b, mean):
    figures = trim.figures(SEARCH | {"search_held_mv": state_a}, POINTS | {"dc_selected": state_a, "dc_selected_b": state_b}, 4)
    assert figures["offset_mv"] == state_a and figures["offset_b_mv"] == state_b
    assert figures["offset_chopped_mv"] == pytest.approx(mean, abs=1e-12)


def test_a_search_held_in_state_b_fails():
    with pytest.raises(SimulationError, match="state B"):
        trim.figures(SEARCH | {"search_state_b": 1}, POINTS, 4, 1)


def test_the_same_sample_is_checked_against_state_a():
    # the held offset matches state B's point, not state A's: another sample
    with pytest.raises(SimulationError, match="same sample"):
        trim.figures(SEARCH | {"search_held_mv": -0.07}, POINTS, 4)


def test_two_runs_of_different_samples_fail():
    with pytest.raises(SimulationError, match="same sample"):
        trim.figures(SEARCH | {"search_held_mv": 0.2}, POINTS, 4)


def test_a_search_that_never_ends_fails():
    with pytest.raises(SimulationError, match="done"):
        trim.figures(SEARCH | {"search_finished": 0}, POINTS, 4)


def signoff_variables(monkeypatch, folder, **settings):
    """Every SIGNOFF_ variable cleared, then the run's own and the given settings set."""
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


@pytest.mark.parametrize("text", ["6", "eight"])
def test_the_bench_refuses_a_gain_it_does_not_have(text, tmp_path, monkeypatch, capsys):
    signoff_variables(monkeypatch, tmp_path, gain=text)
    assert trim.main([]) == 1
    assert "SIGNOFF_GAIN" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["2", "B"])
def test_the_bench_refuses_a_chopper_setting_it_does_not_have(text, tmp_path, monkeypatch, capsys):
    signoff_variables(monkeypatch, tmp_path, chop=text)
    assert trim.main([]) == 1
    assert "SIGNOFF_CHOP" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["search_held_mv = nan", "search_held_mv = inf", "search_held_mv = -inf"])
def test_a_held_offset_that_is_no_number_fails(line):
    # abs(nan - x) > tolerance is false, so a nan would pass the same-sample check unless it fails here
    log = "search_code = 33\nsearch_finished = 1\nsearch_done_s = 5.951e-04\nsearch_state_b = 0\n" + line + "\n"
    with pytest.raises(SimulationError, match="no finite number"):
        trim.parse(log, ["search_code", "search_finished", "search_done_s", "search_held_mv", "search_state_b"])


# offset spread

@pytest.mark.parametrize("probability, freedom, expected", [
    (0.025, 9, 2.700), (0.975, 9, 19.023), (0.025, 99, 73.361), (0.975, 99, 128.422), (0.5, 2, 2 * math.log(2)),
])
def test_chi_square_quantiles_of_the_tables(probability, freedom, expected):
    assert trim.chi_square_quantile(probability, freedom) == pytest.approx(expected, abs=1e-3)


def test_deviation_interval_of_a_hundred_samples():
    low, high = trim.deviation_interval(2.13, 100)
    assert low == pytest.approx(1.870, abs=1e-3)
    assert high == pytest.approx(2.474, abs=1e-3)


def test_deviation_interval_narrows_with_the_samples():
    ten, hundred = trim.deviation_interval(1.0, 10), trim.deviation_interval(1.0, 100)
    assert ten[0] < hundred[0] < 1 < hundred[1] < ten[1]


@pytest.mark.parametrize("order", [1, -1])
def test_spread_figures_in_either_order(order):
    before = np.array([-2.0, 1.0, 0.5, 4.0, -1.0])[::order]
    after = np.array([0.1, -0.2, 0.25, 0.0, 0.05])[::order]
    figures = trim.spread_figures(before, after)
    assert figures["mean_before_mv"] == pytest.approx(0.5)
    assert figures["sd_before_mv"] == pytest.approx(math.sqrt(21 / 4))
    assert (figures["least_before_mv"], figures["greatest_before_mv"]) == (-2.0, 4.0)
    assert (figures["least_after_mv"], figures["greatest_after_mv"]) == (-0.2, 0.25)
    # mean 0.04, deviations 0.06, -0.24, 0.21, -0.04, 0.01, whose squares sum to 0.107
    assert figures["sd_after_mv"] == pytest.approx(math.sqrt(0.107 / 4), rel=1e-12)
    # 95% chi-square quantiles of 4 degrees of freedom from the tables, 0.4844 and 11.143
    assert figures["sd_before_low_mv"] == pytest.approx(math.sqrt(21 / 4 * 4 / 11.143), rel=1e-4)
    assert figures["sd_before_high_mv"] == pytest.approx(math.sqrt(21 / 4 * 4 / 0.4844), rel=1e-4)


@pytest.mark.parametrize("before, after", [([1.0, 2.0], [0.1, 0.2]), ([1.0, 2.0, 3.0], [0.1, 0.2]),
                                           ([1.0, math.nan, 3.0], [0.1, 0.2, 0.3])])
def test_spread_figures_refuse_too_few_or_garbled_samples(before, after):
    with pytest.raises(trim.RecordError):
        trim.spread_figures(before, after)


def write_sample(folder, seed, text):
    run = folder / "spec" / "trim" / f"tt_gain_4.0_sample_{seed}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def sample_text(before, after, setting=4):
    return (f"gain_setting = {setting}\ncode = 33\ndone_us = 595.1\noffset_mv = {after}\n"
            f"offset_untrimmed_mv = {before}\nrange_up_mv = 15.8\nrange_down_mv = 15.3\n")


def test_samples_are_read_in_seed_order_and_failures_kept(tmp_path):
    write_sample(tmp_path, 10, sample_text(-1.5, 0.2))
    write_sample(tmp_path, 2, sample_text(3.0, -0.1))
    write_sample(tmp_path, 3, "trim: ngspice failed in points.sp: ['timestep too small']\n")
    before, after, failed, seeds = trim.read_samples(tmp_path, 3, 4)
    assert (before, after, seeds) == ([3.0, -1.5], [-0.1, 0.2], [2, 3, 10])
    assert failed == ["tt_gain_4.0_sample_3 (trim: ngspice failed in points.sp: ['timestep too small'])"]


def test_missing_samples_fail(tmp_path):
    write_sample(tmp_path, 1, sample_text(-1.5, 0.2))
    with pytest.raises(trim.RecordError, match="1 sample runs"):
        trim.read_samples(tmp_path, 3, 4)


def test_garbled_samples_fail(tmp_path):
    write_sample(tmp_path, 1, sample_text("1.2.3", 0.2))
    with pytest.raises(trim.RecordError, match="no number"):
        trim.read_samples(tmp_path, 1, 4)


def test_samples_of_the_other_gain_fail(tmp_path):
    write_sample(tmp_path, 1, sample_text(1.0, 0.2, setting=8))
    with pytest.raises(trim.RecordError, match="gain 8, not 4"):
        trim.read_samples(tmp_path, 1, 4)


def test_netlists_of_a_run(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("bias.schematic.spice", "opamp.spice", "network.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert trim.netlists_of(tmp_path) == "schematic of bias, network; extracted layout of opamp"
    with pytest.raises(trim.RecordError, match="did not start"):
        trim.netlists_of(tmp_path / "nothing")
