import pytest

from baytrim.bench import GainError, environment, gain, report
from baytrim.spice import SimulationError, with_gain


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
