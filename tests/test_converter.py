import numpy as np
import pytest

from touvane.converter import LATENCY_PERIODS, codes_at, falling_edges, sampled_codes
from touvane.measure import MeasurementError

PERIOD = 2e-9


def clock(time):
    # rises at 0.5 ns, falls at 1.5 ns of every period
    phase = (time % PERIOD) / PERIOD
    return np.where((phase >= 0.25) & (phase < 0.75), 1.2, 0.0)


def test_falling_edges_ignore_rising_ones():
    time = np.arange(0, 10e-9, 1e-12)
    edges = falling_edges(time, clock(time), 0.6)
    assert edges == pytest.approx([1.5e-9, 3.5e-9, 5.5e-9, 7.5e-9, 9.5e-9], abs=2e-12)


def test_falling_edges_of_a_flat_clock_fail():
    with pytest.raises(MeasurementError, match="never falls"):
        falling_edges([0, 1, 2], [0, 0, 0], 0.6)


def test_codes_read_least_significant_bit_first():
    time = np.array([0.0, 1.0])
    bits = np.array([[1.2, 0, 0, 0, 0], [0, 0, 0, 0, 1.2]])
    assert codes_at(time, bits, [0.0, 1.0], 0.6).tolist() == [1, 16]


def test_sampled_codes_follow_the_latency():
    time = np.arange(0, 30e-9, 1e-12)
    # output code k appears k periods after start, so hold n reads n + latency + 0.75
    code = np.floor(time / PERIOD).astype(int) % 32
    bits = np.stack([((code >> b) & 1) * 1.2 for b in range(5)], axis=1)
    held, codes = sampled_codes(time, clock(time), bits, 0.6, PERIOD, 2, 5)
    assert held == pytest.approx([5.5e-9, 7.5e-9, 9.5e-9, 11.5e-9, 13.5e-9], abs=2e-12)
    assert codes.tolist() == [2 + LATENCY_PERIODS, 3 + LATENCY_PERIODS, 4 + LATENCY_PERIODS,
                              5 + LATENCY_PERIODS, 6 + LATENCY_PERIODS]


def test_sampled_codes_need_enough_edges():
    time = np.arange(0, 6e-9, 1e-12)
    bits = np.zeros((time.size, 5))
    with pytest.raises(MeasurementError, match="held samples"):
        sampled_codes(time, clock(time), bits, 0.6, PERIOD, 2, 5)


def test_sampled_codes_keep_every_hold_read_inside_the_record():
    time = np.arange(0, 20e-9, 1e-12)
    bits = np.zeros((time.size, 5))
    held, _ = sampled_codes(time, clock(time), bits, 0.6, PERIOD, 1)
    holds = [3.5e-9 + n * PERIOD for n in range(8)]
    inside = [hold for hold in holds if hold + LATENCY_PERIODS * PERIOD <= time[-1]]
    assert len(inside) == 9 - LATENCY_PERIODS
    assert held == pytest.approx(inside, abs=2e-12)
