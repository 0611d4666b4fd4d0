import numpy as np
import pytest

from touvane import track_hold
from touvane.measure import MeasurementError


def test_crossing_of_a_rising_and_a_falling_exponential():
    time = np.arange(0, 2e-9, 1e-13)
    tau = 100e-12
    rising = 1 - np.exp(-time / tau)
    level = 1 - np.exp(-1)
    assert track_hold.crossing_time(time, rising, 0, 2e-9, level) == pytest.approx(tau, rel=1e-3)
    falling = np.exp(-time / tau)
    assert track_hold.crossing_time(time, falling, 0, 2e-9, np.exp(-2)) == pytest.approx(2 * tau, rel=1e-3)


def test_crossing_refuses_a_flat_wave():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError, match="no crossing"):
        track_hold.crossing_time(time, np.zeros(time.size), 0, 1e-9, 0.5)


def write_tracking_record(path, taus_p, taus_n):
    """Each level steps by STEP_V at its step time and settles with its own time constant."""
    time = np.arange(0, len(track_hold.LEVELS_V) * track_hold.LEVEL_SPAN, 1e-12)
    holds = []
    for taus in (taus_p, taus_n):
        wave = np.zeros(time.size)
        for j, tau in enumerate(taus):
            step = j * track_hold.LEVEL_SPAN + track_hold.STEP_DELAY
            after = time >= step
            wave[after] = j + track_hold.STEP_V * (1 - np.exp(-(time[after] - step) / tau))
            before = (time < step) & (time >= j * track_hold.LEVEL_SPAN)
            wave[before] = j
        holds.append(wave)
    source = np.zeros(time.size)
    columns = [time, holds[0], time, holds[1], time, source, time, source]
    np.savetxt(path, np.stack(columns, axis=1))


@pytest.mark.parametrize("wide_side", ["p", "n"])
def test_tau_variation_takes_the_worse_side(tmp_path, wide_side):
    narrow = [100e-12, 101e-12, 102e-12, 101e-12, 100e-12]
    wide = [100e-12, 104e-12, 110e-12, 106e-12, 103e-12]
    taus_p, taus_n = (wide, narrow) if wide_side == "p" else (narrow, wide)
    write_tracking_record(tmp_path / "track_hold_tracking", taus_p, taus_n)
    figures = track_hold.tracking_figures(tmp_path)
    assert figures["tau_var_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["tau_ps"] == pytest.approx(1e12 * taus_p[2], abs=0.2)


def test_tracking_record_must_exist(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        track_hold.tracking_figures(tmp_path)
