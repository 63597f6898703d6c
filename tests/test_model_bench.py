"""Tests of the model bench's netlist reading, decks and injection figure in both gains."""

import re

import numpy as np
import pytest

from baytrim import model_bench
from baytrim.measure import WaveformError
from baytrim.spice import ROOT, SimulationError

# an extracted network: the extractor's names, plates in either order, dummies and a plain parasitic
EXTRACTED = """* extracted network
.subckt network vdd vss vin vcm inp inn out sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb
X0 top bot cap_cmim w=11.5u l=11.5u
X1 bot top cap_cmim w=11.5u l=11.5u
X2 top bot cap_cmim w=11.5u l=11.5u
X3 out inn cap_cmim w=11.5u l=11.5u
X4 inn fb cap_cmim w=11.5u l=11.5u
X5 vcm vcm cap_cmim w=11.5u l=11.5u
X6 vss vcm cap_cmim w=11.5u l=11.5u
X7 inn out cap_cmim w=11.5u l=11.5u
X8 fb inn cap_cmim w=11.5u l=11.5u
C0 inn out 0.31f
.ends
.subckt opamp vdd vss inp inn out vbp trima trimb g8 g8b cha chb
X1 top bot cap_cmim w=1u l=1u
.ends
"""


def test_capacitors_of_the_schematic():
    found = model_bench.capacitors_of((ROOT / "circuits" / "network.spice").read_text())
    assert found == {"cs": [f"xcs{k}" for k in range(1, 17)], "cfa": ["xcfa1", "xcfa2"], "cfb": ["xcfb1", "xcfb2"]}


def test_capacitors_of_an_extracted_network():
    found = model_bench.capacitors_of(EXTRACTED)
    assert found == {"cs": ["x0", "x1", "x2"], "cfa": ["x3", "x7"], "cfb": ["x4", "x8"]}


def test_a_network_without_a_group_fails():
    with pytest.raises(SimulationError, match="cfb"):
        model_bench.capacitors_of(re.sub(r"(?m)^X[48] .*\n", "", EXTRACTED))
    with pytest.raises(SimulationError, match="no subcircuit network"):
        model_bench.capacitors_of(EXTRACTED.replace("network", "gainnet"))


@pytest.mark.parametrize("setting, chop, pins", [(4, 0, "0 vdd vdd 0"), (8, 0, "vdd 0 vdd 0"), (4, 1, "0 vdd 0 vdd")])
def test_points_deck_takes_the_setting_and_sums_each_group(tmp_path, setting, chop, pins):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    deck = model_bench.points_deck("header.spice", netlist, 1.2, "xcc", model_bench.capacitors_of(EXTRACTED), setting, chop)
    assert f"xamp vdd 0 inp out out vbp trima trimb {pins} opamp" in deck
    assert "let cap_cfa = @c.xnet.x3.c1[capacitance] + @c.xnet.x7.c1[capacitance]" in deck
    assert "let cap_cs = @c.xnet.x0.c1[capacitance] + @c.xnet.x1.c1[capacitance] + @c.xnet.x2.c1[capacitance]" in deck
    network = next(line for line in deck.splitlines() if line.startswith("xnet")).split()
    ports = re.search(r"(?ms)^\.subckt network (.*?)\n(?!\+)", (ROOT / "circuits" / "network.spice").read_text())[1]
    ports = ports.replace("\n+", " ").split()
    assert len(network) == len(ports) + 2
    assert network[1 + ports.index("out")] == "nout"


@pytest.mark.parametrize("setting, chop, pins", [(4, 0, "lo hi hi lo"), (8, 0, "hi lo hi lo"), (8, 1, "hi lo lo hi")])
def test_noise_deck_ties_the_gain_pins(tmp_path, setting, chop, pins):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    deck = model_bench.noise_deck("header.spice", netlist, setting, chop)
    assert re.findall(r"(?m)^xamp .*$", deck) == [f"xamp vdd 0 vcm inn out vbp trima trimb {pins} opamp"]


def test_noise_deck_without_the_pins_fails(tmp_path, monkeypatch):
    text = (ROOT / "benches" / "noise.sp").read_text().replace("trimb lo hi hi lo opamp", "trimb 0 vdd vdd 0 opamp")
    monkeypatch.setattr(model_bench, "bench_deck", lambda *arguments: (text, ""))
    with pytest.raises(SimulationError, match="not one"):
        model_bench.noise_deck("header.spice", tmp_path / "cells.spice", 8)


def test_gain_8_probes_its_own_units():
    four = {label for label, *_ in model_bench.probed(4)}
    eight = {label for label, *_ in model_bench.probed(8)}
    assert eight - four >= {"m5g8", "m3g", "m3gb", "m4g", "m4gb"}
    assert not four & {"m5g8", "m3g", "m4gb"}
    for setting, (diode, output) in model_bench.STACKS.items():
        labels = {label for stack in diode + output for label in stack}
        assert labels <= {label for label, *_ in model_bench.probed(setting)}


# injection, on a record of the settle deck's phases

PERIOD = 10e-6


def settle_record(setting, noise_gain, offset, injected, steps=(1, 3)):
    """vin at vcm but in the listed periods, the reset at vcm + offset, the amplifying phases at
    vcm + gain (vin - vcm) + noise_gain offset + gain injected."""
    time = np.linspace(0, 6 * PERIOD, 60001)
    phase = time % PERIOD
    period = (time // PERIOD).astype(int)
    phi2 = np.where((phase > 0.1e-6) & (phase < 4.9e-6), 1.2, 0.0)
    vin = 0.3 + np.where(np.isin(period, steps), 0.4 / setting, 0.0)
    amplifying = (phase > 0.1e-6) & (phase < 4.95e-6)
    out = np.where(amplifying, 0.3 + setting * (vin - 0.3) + noise_gain * offset + setting * injected, 0.3 + offset)
    return time, out, phi2, vin


@pytest.mark.parametrize("setting, noise_gain", [(4, 5.0), (8, 10.0)])
def test_injection_of_a_known_record(setting, noise_gain):
    wave = settle_record(setting, noise_gain, 0.4e-3, 0.05e-3)
    assert model_bench.injection(*wave, setting, noise_gain) == pytest.approx(0.05, rel=1e-6)
    wave = settle_record(setting, noise_gain, -0.3e-3, -0.02e-3)
    assert model_bench.injection(*wave, setting, noise_gain) == pytest.approx(-0.02, rel=1e-6)


def test_injection_in_gain_8_is_not_that_of_gain_4():
    wave = settle_record(8, 10.0, 0.4e-3, 0.05e-3)
    assert model_bench.injection(*wave, 4, 5.0) != pytest.approx(0.05, rel=0.1)


def test_injection_needs_a_phase_without_a_step():
    wave = settle_record(8, 10.0, 0.4e-3, 0.05e-3, steps=range(6))
    with pytest.raises(WaveformError, match="reset level"):
        model_bench.injection(*wave, 8, 10.0)


def test_network_instance_follows_the_netlist_ports_by_name():
    text = ".subckt network out vss inn vdd\n+ fb fbout\n.ends\n"
    assert model_bench.network_instance(text) == "xnet nout 0 lo vdd lo lo network"
    with pytest.raises(SimulationError, match="lack vdd, vss or out"):
        model_bench.network_instance(".subckt network vss vdd inn\n.ends\n")
    with pytest.raises(SimulationError, match="no subcircuit network"):
        model_bench.network_instance(".subckt opamp vdd vss\n.ends\n")


# first-stage gain from the ac deck's probes

def test_first_stage_gain_of_known_conductances():
    # gds of M2 0.1 uS; the b-side stack's bottom 2 uS and top 0.05 uS with gm + gmb 24 uS gives
    # 0.05 * 2 / (24 + 2 + 0.05) = 0.003839 uS, so node b sees 0.103839 uS and gm1 of 24 uS
    # gives a gain of 231.13.
    values = {"gm_m2_0": 24e-6, "gds_m2_0": 0.1e-6, "gds_m4b_0": 2e-6, "gm_m4b_0": 30e-6,
              "gds_m4_0": 0.05e-6, "gm_m4_0": 20e-6, "gmb_m4_0": 4e-6}
    counts = {"m2": 1, "m4b": 1, "m4": 1}
    assert model_bench.first_stage_gain(values, counts, 4) == pytest.approx(231.13, rel=1e-4)


def test_first_stage_gain_adds_the_gain_8_stack():
    values = {"gm_m2_0": 24e-6, "gds_m2_0": 0.1e-6, "gds_m4b_0": 2e-6, "gm_m4b_0": 30e-6,
              "gds_m4_0": 0.05e-6, "gm_m4_0": 20e-6, "gmb_m4_0": 4e-6,
              "gds_m4gb_0": 2e-6, "gm_m4gb_0": 30e-6, "gds_m4g_0": 0.05e-6, "gm_m4g_0": 20e-6, "gmb_m4g_0": 4e-6}
    counts = {"m2": 1, "m4b": 1, "m4": 1, "m4gb": 1, "m4g": 1}
    # a second stack adds 0.003839 uS: 24 / 0.107678 = 222.89
    assert model_bench.first_stage_gain(values, counts, 8) == pytest.approx(222.89, rel=1e-4)
