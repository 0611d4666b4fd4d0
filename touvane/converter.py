"""Reads the converter's output codes out of a transistor run."""

import numpy as np

from touvane.measure import MeasurementError

# Sample n is held at the falling CLK edge t(n), decided at the next strobe, and
# passes the encoder's gray and output registers at the two strobes after that,
# about 5.1 ns later. Reading at t(n) + 3 T lands in the middle of the output period.
LATENCY_PERIODS = 3


def falling_edges(time, clock, level):
    """Times at which the clock falls through level, interpolated."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(clock, dtype=float)
    above = v > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise MeasurementError("the clock never falls")
    fraction = (v[index] - level) / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def codes_at(time, bits, instants, level):
    """Offset binary codes from the output bit waveforms, least significant first."""
    t = np.asarray(time, dtype=float)
    waves = np.asarray(bits, dtype=float)
    if waves.ndim != 2 or waves.shape[0] != t.size:
        raise MeasurementError("bit waveforms do not match the time axis")
    if np.min(instants) < t[0] or np.max(instants) > t[-1]:
        raise MeasurementError("a read instant lies outside the record")

    codes = np.zeros(len(instants), dtype=int)
    for bit in range(waves.shape[1]):
        values = np.interp(instants, t, waves[:, bit])
        codes += (values > level).astype(int) << bit
    return codes


def sampled_codes(time, clock, bits, level, period, skip, count=None):
    """Code of each held sample, with the time at which it was held.

    The first skip hold edges are start-up. Every later hold whose code is read
    inside the record counts, or exactly count of them.
    """
    holds = falling_edges(time, clock, level)[skip:]
    held = holds[holds + LATENCY_PERIODS * period <= time[-1]]
    if count is not None:
        if held.size < count:
            raise MeasurementError(f"{held.size} held samples, {count} needed")
        held = held[:count]
    if held.size == 0:
        raise MeasurementError("no held sample is read inside the record")
    return held, codes_at(time, bits, held + LATENCY_PERIODS * period, level)
