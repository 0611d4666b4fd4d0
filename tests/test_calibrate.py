import math

import numpy as np
import pytest

from touvane import calibrate, dnl, spice
from touvane.measure import MeasurementError

INPUTS = ((0.0125, False), (0.0125, False), (0.0125, True), (0.025, False), (0.004, True))


def regeneration_points(intercept, tau, memory):
    return [(u, same, intercept - tau * math.log(u + (memory if same else -memory))) for u, same in INPUTS]


@pytest.mark.parametrize("memory", [0.003, -0.002, 0.0])
def test_regeneration_fit_finds_tau_and_memory_of_either_sign(memory):
    fit = calibrate.fit_regeneration(regeneration_points(-1.4e-10, 65e-12, memory))
    assert fit["tau_regen_s"] == pytest.approx(65e-12, rel=1e-3)
    assert fit["memory_v"] == pytest.approx(memory, abs=2e-5)


def test_regeneration_fit_takes_a_wrong_decision_as_a_bound():
    points = [point for point in regeneration_points(-1.4e-10, 65e-12, 0.006) if point[0] != 0.004]
    fit = calibrate.fit_regeneration(points, wrong=[(0.005, False)])
    assert fit["memory_v"] > 0.005


def test_regeneration_fit_needs_three_points():
    with pytest.raises(MeasurementError, match="too few"):
        calibrate.fit_regeneration(regeneration_points(-1.4e-10, 65e-12, 0.0)[:2])


def test_front_end_fit_finds_gain_pedestal_and_a_negative_share():
    for share in (0.03, -0.011):
        held = [0.35 * calibrate.STEP_PATTERN[0] * 0.97 + 0.002]
        for level in calibrate.STEP_PATTERN[1:]:
            held.append((1 - share) * (0.97 * 0.35 * level + 0.002) + share * held[-1])
        fit = calibrate.fit_front_end(held[calibrate.FIRST_HELD:calibrate.LAST_HELD + 1], 0.35)
        assert fit["th_gain"] == pytest.approx(0.97, rel=1e-6)
        assert fit["th_pedestal_v"] == pytest.approx(0.002, rel=1e-4)
        assert fit["share"] == pytest.approx(share, abs=1e-6)


def test_front_end_fit_refuses_short_or_garbled_records():
    with pytest.raises(MeasurementError):
        calibrate.fit_front_end([0.35, -0.35, 0.35], 0.35)
    held = [0.35] * (calibrate.LAST_HELD - calibrate.FIRST_HELD + 1)
    held[4] = float("nan")
    with pytest.raises(MeasurementError):
        calibrate.fit_front_end(held, 0.35)


def run(code, duty, memory):
    return {"code": code, "duty": duty, "memory_v": memory}


def test_memory_law_through_two_codes_in_both_orders():
    short, long = run(15, 0.66, 0.004), run(0, 0.51, 0.001)
    for pair in ((short, long), (long, short)):
        law = calibrate.memory_law(*pair)
        for item in pair:
            reset = (1 - item["duty"]) * calibrate.PERIOD
            assert law["memory_v"] * math.exp(-reset / law["memory_tau_s"]) == pytest.approx(item["memory_v"])


def test_memory_law_keeps_the_larger_memory_when_it_does_not_fall():
    law = calibrate.memory_law(run(15, 0.66, 0.0015), run(0, 0.51, 0.0057))
    assert law["memory_v"] == pytest.approx(0.0057)
    assert law["memory_tau_s"] >= 1.0


def test_dnl_trend_and_sigma_of_known_offsets():
    position = np.arange(1, 32)
    scatter = np.tile([0.002, -0.002], 16)[:31]
    trend = 1e-4 * (position - 16) ** 2 - 1e-4 * position
    found, sigma = dnl.trend_and_sigma(trend + scatter)
    assert sigma == pytest.approx(0.002, rel=0.1)
    assert np.max(np.abs(found - trend)) < 5e-4


def test_dnl_trend_refuses_a_short_or_garbled_run():
    with pytest.raises(MeasurementError):
        dnl.trend_and_sigma(np.zeros(30))
    values = np.zeros(31)
    values[3] = np.inf
    with pytest.raises(MeasurementError):
        dnl.trend_and_sigma(values)


def test_printed_figures_lose_their_plot_names():
    text = "const.trip = -4.6e-05\ntran1.t_latch_1 = 1.9e-10\nhigh_share = 0.51\n"
    assert spice.figures(text, ["trip", "t_latch_1", "high_share"]) == {
        "trip": -4.6e-05, "t_latch_1": 1.9e-10, "high_share": 0.51}


def test_missing_or_garbled_figures_fail():
    with pytest.raises(MeasurementError, match="printed no"):
        spice.figures("trip = 1\n", ["trip", "t_q_1"])
    with pytest.raises(MeasurementError, match="unreadable"):
        spice.figures("trip = 1.2.3\n", ["trip"])


def test_a_started_run_finishes_with_its_log_and_a_failed_one_raises(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    text = spice.finish(good, *spice.start(good))
    assert "v(b) = 5.000000e-01" in text

    bad = tmp_path / "bad.sp"
    bad.write_text("* broken\nV1 a 0 1\nR1 a 0 1k\nD1 a 0 nosuchmodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        spice.run(bad)


def test_memory_law_of_one_code_keeps_its_memory_and_never_goes_negative():
    assert calibrate.memory_law(run(3, 0.55, 0.004)) == {"memory_v": 0.004, "memory_tau_s": 1.0}
    assert calibrate.memory_law(run(3, 0.55, -0.001))["memory_v"] == 0.0


def test_written_node_voltages_become_nodesets(tmp_path):
    written = tmp_path / "start.ic"
    written.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                       ".ic v(vdd) = 1.08\n.ic v(xs1.xp) = 0.767875\n")
    spice.nodeset(written, tmp_path / "start.spice")
    assert (tmp_path / "start.spice").read_text() == ".nodeset v(vdd) = 1.08\n.nodeset v(xs1.xp) = 0.767875\n"


@pytest.mark.parametrize("text", ["* header only\n", ".ic v(vdd) = 1.08\nv(q1) 0.5\n"])
def test_missing_or_garbled_node_voltages_fail(tmp_path, text):
    written = tmp_path / "start.ic"
    written.write_text(text)
    with pytest.raises(MeasurementError):
        spice.nodeset(written, tmp_path / "start.spice")


def test_node_voltages_never_written_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spice.nodeset(tmp_path / "start.ic", tmp_path / "start.spice")
