import pytest

from touvane.bench import report
from touvane.measure import MeasurementError


def test_report_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert report("probe", lambda folder, vdd: {"twice_vdd": 2 * vdd}) == 0
    assert capsys.readouterr().out == "twice_vdd = 2.16\n"


def test_report_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def absent(folder, vdd):
        raise MeasurementError(f"{folder / 'ramp.txt'}: cannot read")

    assert report("probe", absent) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "probe:" in captured.err and "cannot read" in captured.err


def test_report_needs_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(KeyError):
        report("probe", lambda folder, vdd: {})
