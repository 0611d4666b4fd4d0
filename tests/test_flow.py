from pathlib import Path

import pytest

from touvane import flow
from touvane.flow import (
    prepare,
    read_drc_report,
    read_figures,
    read_route_metrics,
    route_violations,
    worst_slacks,
)
from touvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_figures_of_both_corners():
    figures = read_figures(case("flow_figures_good.txt"))
    assert figures["setup_slack_slow_ns"] == 0.125
    assert figures["hold_slack_fast_ns"] == 0.042
    assert figures["antenna_nets"] == 2
    assert figures["check_setup_clean"] == 1
    assert figures["unconstrained_ports"] == 0


def test_worst_slack_in_both_orders():
    good = case("flow_figures_good.txt")
    assert worst_slacks(read_figures(good)) == (0.125, 0.042)

    # the same numbers with the corners swapped
    swapped = good.replace("_slow_", "_probe_").replace("_fast_", "_slow_").replace("_probe_", "_fast_")
    assert worst_slacks(read_figures(swapped)) == (0.125, 0.042)


def test_worst_slack_keeps_its_sign():
    text = case("flow_figures_good.txt").replace("= 0.1250", "= -0.4281")
    assert worst_slacks(read_figures(text))[0] == -0.4281
    text = case("flow_figures_good.txt").replace("= 0.0420", "= -0.0100")
    assert worst_slacks(read_figures(text))[1] == -0.01


def test_figures_need_every_corner():
    with pytest.raises(MeasurementError, match="setup_slack_fast_ns"):
        read_figures(case("flow_figures_missing.txt"))


def test_figures_refuse_a_garbled_number():
    with pytest.raises(MeasurementError, match="'setup_slack_slow_ns = 0.12.50' is not a number"):
        read_figures(case("flow_figures_garbled.txt"))


def test_figures_refuse_an_untimed_corner():
    text = case("flow_figures_good.txt").replace("= 0.9000", "= 1e+30")
    with pytest.raises(MeasurementError, match="no path was timed"):
        read_figures(text)


def test_figures_refuse_impossible_counts():
    text = case("flow_figures_good.txt")
    with pytest.raises(MeasurementError, match="check_setup_clean = 2"):
        read_figures(text.replace("check_setup_clean = 1", "check_setup_clean = 2"))
    with pytest.raises(MeasurementError, match="not a count"):
        read_figures(text.replace("antenna_nets = 2", "antenna_nets = 1.5"))
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures(text.replace("antenna_nets = 2", "antenna_nets = nan"))


def test_drc_report_counts_each_violation():
    assert read_drc_report(case("route_drc_good.rpt")) == 3
    assert read_drc_report("") == 0


def test_drc_report_needs_a_box_for_each_violation():
    with pytest.raises(MeasurementError, match="before line 3 has no box"):
        read_drc_report(case("route_drc_missing.rpt"))


def test_drc_report_refuses_a_garbled_box():
    with pytest.raises(MeasurementError, match="line 6 is garbled"):
        read_drc_report(case("route_drc_garbled.rpt"))


def test_route_metrics():
    assert read_route_metrics(case("route_metrics_good.json")) == 3
    with pytest.raises(MeasurementError, match="no detailedroute__route__drc_errors"):
        read_route_metrics(case("route_metrics_missing.json"))
    with pytest.raises(MeasurementError, match="not a count"):
        read_route_metrics(case("route_metrics_garbled.json"))
    with pytest.raises(MeasurementError, match="not JSON"):
        read_route_metrics("{")


def test_route_violations_add_antennas_to_drc():
    figures = read_figures(case("flow_figures_good.txt"))
    assert route_violations(case("route_drc_good.rpt"), case("route_metrics_good.json"), figures) == 5


def test_route_violations_need_report_and_metric_to_agree():
    figures = read_figures(case("flow_figures_good.txt"))
    with pytest.raises(MeasurementError, match="lists 0 violations, the router counted 3"):
        route_violations("", case("route_metrics_good.json"), figures)


def test_prepare_clears_an_earlier_run(tmp_path):
    stale = tmp_path / "reports" / "ihp-sg13g2" / "encoder" / "touvane" / "encoder_figures.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("setup_slack_slow_ns = 9.9\n")
    design = prepare(tmp_path)
    assert not stale.exists()
    assert sorted(path.name for path in design.iterdir()) == sorted(
        source.name for source in flow.SOURCES)


def test_entry_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME is not set" in captured.err
