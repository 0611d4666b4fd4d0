import stat
from pathlib import Path

import pytest

from touvane import logic
from touvane.logic import read_counts, read_model_result, read_reset_result, run_model_bench
from touvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_model_result_keeps_failures_and_checks_apart():
    assert read_model_result(case("logic_bench_good.txt")) == (2, 517)


def test_model_result_needs_both_lines():
    with pytest.raises(MeasurementError, match="no line 'failures = X'"):
        read_model_result(case("logic_bench_missing.txt"))


def test_model_result_refuses_a_garbled_count():
    with pytest.raises(MeasurementError, match="'checks = 5l7' is not a count"):
        read_model_result(case("logic_bench_garbled.txt"))


def test_model_result_refuses_empty_and_impossible_runs():
    with pytest.raises(MeasurementError, match="no checks ran"):
        read_model_result("failures = 0\nchecks = 0\n")
    with pytest.raises(MeasurementError, match="3 failures in 2 checks"):
        read_model_result("failures = 3\nchecks = 2\n")


def test_reset_result_keeps_unknowns_and_checks_apart():
    assert read_reset_result(case("reset_bench_good.txt")) == (10, 160)


def test_reset_result_needs_both_lines():
    with pytest.raises(MeasurementError, match="no line 'reset_unknowns = X'"):
        read_reset_result(case("reset_bench_missing.txt"))


def test_reset_result_refuses_a_garbled_count():
    with pytest.raises(MeasurementError, match="'reset_unknowns = 1O' is not a count"):
        read_reset_result(case("reset_bench_garbled.txt"))


def test_reset_result_refuses_a_run_that_sampled_nothing():
    with pytest.raises(MeasurementError, match="no output bit"):
        read_reset_result("reset_unknowns = 0\nreset_checks = 0\n")


def test_counts_read_whole_names_once():
    # A longer name that ends in the wanted one is another figure.
    text = "reset_failures = 7\nfailures = 1\n"
    assert read_counts(text, ("failures",), "probe") == {"failures": 1}
    with pytest.raises(MeasurementError, match="2 lines"):
        read_counts("failures = 1\nfailures = 0\n", ("failures",), "probe")
    with pytest.raises(MeasurementError, match="not a count"):
        read_counts("failures = -1\n", ("failures",), "probe")
    with pytest.raises(MeasurementError, match="not a count"):
        read_counts("failures = 1.0\n", ("failures",), "probe")
    with pytest.raises(MeasurementError, match="not a count"):
        read_counts("failures =\n", ("failures",), "probe")


def script(path, text):
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_model_bench_runs_the_binary(tmp_path):
    binary = script(tmp_path / "logic_bench", "echo 'failures = 4'\necho 'checks = 300'\n")
    assert run_model_bench(binary, tmp_path) == (4, 300)
    assert "checks = 300" in (tmp_path / "model_bench.log").read_text()


def test_model_bench_fails_without_its_binary(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        run_model_bench(tmp_path / "logic_bench", tmp_path)


def test_model_bench_fails_on_its_exit_status(tmp_path):
    binary = script(tmp_path / "logic_bench", "echo 'failures = 0'\necho 'checks = 300'\nexit 3\n")
    with pytest.raises(MeasurementError, match="exited with 3"):
        run_model_bench(binary, tmp_path)


def test_model_bench_fails_on_unreadable_output(tmp_path):
    binary = script(tmp_path / "logic_bench", "echo 'all good'\n")
    with pytest.raises(MeasurementError, match="no line 'failures = X'"):
        run_model_bench(binary, tmp_path)


def test_entry_fails_with_a_reason_when_the_model_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "MODEL_BENCH", tmp_path / "absent")
    monkeypatch.setattr(logic, "run_reset_bench", lambda folder: (0, 160))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "reset_unknowns = 0\nreset_checks = 160\n"
    assert "absent is missing" in captured.err


def test_entry_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    binary = script(tmp_path / "logic_bench", "echo 'failures = 1'\necho 'checks = 64'\n")
    monkeypatch.setattr(logic, "MODEL_BENCH", binary)
    monkeypatch.setattr(logic, "run_reset_bench", lambda folder: (5, 160))
    assert logic.main() == 0
    assert capsys.readouterr().out == (
        "reset_unknowns = 5\nreset_checks = 160\nfailures = 1\nlogic_checks = 64\n")


def test_reset_bench_on_the_encoder(tmp_path):
    # Icarus on the real encoder, whose register clears at once on reset
    assert logic.run_reset_bench(tmp_path) == (0, 160)
