import pytest

from baytrim.reduce import NetlistError, number, reduce_lines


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


def test_shorted_dummy_keeps_the_extracted_total():
    # a charge dummy with source and drain on one net, its extracted area lumped on one side
    lines = [".subckt a inn g b",
             "X1 inn g inn b sg13_lv_nmos ad=0.1p pd=1.3u as=2.3p ps=29.7u w=0.15u l=0.13u",
             ".ends"]
    found = devices(reduce_lines(lines)[0])
    assert on_net(found, "inn", "ad", "as") == pytest.approx(2.4e-12)
    assert on_net(found, "inn", "pd", "ps") == pytest.approx(31e-6)


def test_device_with_m_already_fails():
    with pytest.raises(NetlistError, match="m="):
        reduce_lines([".subckt a d g s b", "X1 d g s b sg13_lv_nmos w=1u l=1u m=2", ".ends"])
