import pytest

from baytrim.reduce import NetlistError, main, number, reduce_file, reduce_lines


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[0]] = (words[1:5], {key: number(value) for key, value in
                                            (word.split("=", 1) for word in words[6:])})
    return found


def on_net(found, net, drain_parameter, source_parameter):
    """Sum of a diffusion parameter over every terminal on net, times m."""
    summed = 0.0
    for (drain, _gate, source, _bulk), values in found.values():
        m = values.get("m", 1)
        summed += m * (values[drain_parameter] * (drain == net) + values[source_parameter] * (source == net))
    return summed


def test_parallel_units_merge_and_keep_their_diffusion():
    lines = [".subckt a d g s b",
             "X1 d g s b sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=1u",
             "X2 s g d b sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=1u",
             "X3 b b b b sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=1u",
             ".ends"]
    out, merged, dropped = reduce_lines(lines)
    assert (merged, dropped) == (1, 1)
    found = devices(out)
    assert list(found) == ["X1"] and found["X1"][1]["m"] == 2
    assert on_net(found, "d", "ad", "as") == pytest.approx(0.6e-12)
    assert on_net(found, "s", "ad", "as") == pytest.approx(0.4e-12)
    assert on_net(found, "d", "pd", "ps") == pytest.approx(6e-6)


def test_shorted_dummy_takes_its_drawn_diffusion():
    # a charge dummy with source and drain on one net, the net's Metal1 lumped on one side
    lines = [".subckt a inn g b",
             "X1 inn g inn b sg13_lv_nmos ad=0.1p pd=1.3u as=2.3p ps=29.7u w=0.15u l=0.13u",
             "X2 inn g out b sg13_lv_nmos ad=0.1p pd=1.3u as=0.2p ps=2.3u w=0.15u l=0.13u",
             ".ends"]
    found = devices(reduce_lines(lines)[0])
    assert found["X1"][1] == {"ad": 0, "pd": 0, "as": 0, "ps": 0, "w": 0.15e-6, "l": 0.13e-6}
    assert (found["X2"][1]["ad"], found["X2"][1]["as"]) == pytest.approx((0.1e-12, 0.2e-12))


def test_device_with_m_already_fails():
    with pytest.raises(NetlistError, match="m="):
        reduce_lines([".subckt a d g s b", "X1 d g s b sg13_lv_nmos w=1u l=1u m=2", ".ends"])


# error paths

@pytest.mark.parametrize("text, value", [("0.2p", 0.2e-12), ("1.5u", 1.5e-6), ("3meg", 3e6), ("2e-3", 2e-3), ("-4k", -4e3)])
def test_numbers_with_their_scale(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2x", "u2", "nan"])
def test_a_garbled_number_fails(text):
    with pytest.raises(NetlistError, match="not a number"):
        number(text)


@pytest.mark.parametrize("text", ["1.2.3", ".", "1..2"])
def test_a_number_with_stray_points_fails_as_a_netlist_error(text):
    # the pattern lets these through to float(), so they must still fail with the netlist's own error
    with pytest.raises(NetlistError, match="not a number"):
        number(text)


def test_a_word_that_is_no_parameter_fails():
    with pytest.raises(NetlistError, match="no parameter"):
        reduce_lines([".subckt a d g s b", "X1 d g s b sg13_lv_nmos w=1u l=1u extra", ".ends"])


def test_a_garbled_diffusion_fails():
    with pytest.raises(NetlistError, match="not a number"):
        reduce_lines([".subckt a d g s b", "X1 d g s b sg13_lv_nmos ad=0.2q w=1u l=1u", ".ends"])


def test_transistors_after_the_last_ends_fail():
    with pytest.raises(NetlistError, match="after the last .ends"):
        reduce_lines([".subckt a d g s b", ".ends", "X1 d g s b sg13_lv_nmos w=1u l=1u"])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    (tmp_path / "extracted.spice").write_text("X1 d g s b sg13_lv_nmos w=1u l=1u\n")
    (tmp_path / "schematic.spice").write_text(".subckt a d g s b\n.ends\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        reduce_file(tmp_path / "extracted.spice", tmp_path / "reduced.spice", tmp_path / "schematic.spice")
    assert not (tmp_path / "reduced.spice").exists()


def test_the_command_reports_its_errors(tmp_path, capsys):
    assert main([str(tmp_path / "extracted.spice")]) == 2
    assert "usage" in capsys.readouterr().err
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "reduced.spice"), str(tmp_path / "schematic.spice")]) == 1
    assert "reduce:" in capsys.readouterr().err
    (tmp_path / "extracted.spice").write_text(".subckt a d g s b\nX1 d g s b sg13_lv_nmos w=1u l=1u m=4\n.ends\n")
    (tmp_path / "schematic.spice").write_text(".subckt a d g s b\n.ends\n")
    assert main([str(tmp_path / "extracted.spice"), str(tmp_path / "reduced.spice"), str(tmp_path / "schematic.spice")]) == 1
    assert "X1 already has m=4" in capsys.readouterr().err
    assert not (tmp_path / "reduced.spice").exists()


def test_the_command_writes_the_reduced_netlist(tmp_path, capsys):
    (tmp_path / "extracted.spice").write_text(".subckt a d g s b\nX1 d g s b sg13_lv_nmos w=1u l=1u\n"
                                              "X2 s g d b sg13_lv_nmos w=1u l=1u\nX3 b b b b sg13_lv_nmos w=1u l=1u\n.ends\n")
    (tmp_path / "schematic.spice").write_text(".subckt a d g s b\nxm1 d g s b sg13_lv_nmos w=2u l=1u\n.ends\n")
    assert main([str(tmp_path / "extracted.spice"), str(tmp_path / "reduced.spice"), str(tmp_path / "schematic.spice")]) == 0
    assert "1 parallel units merged, 1 dummies dropped" in capsys.readouterr().out
    lines = (tmp_path / "reduced.spice").read_text().splitlines()
    assert lines[1:] == [".subckt a d g s b", "X1 d g s b sg13_lv_nmos w=1u l=1u m=2", ".ends"]
