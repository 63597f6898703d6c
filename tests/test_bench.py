import pytest

from baytrim.bench import environment, report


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
