"""Figures of the track_hold bench from the two records that its deck writes."""

import os
import sys

import numpy as np

from touvane.bench import report
from touvane.measure import MeasurementError, average_power_mw, coherent_sndr_db, read_columns

# tracking record: levels 0.6 to 1.0 V, 4 ns period, 2.6 ns of tracking
LEVELS_V = (0.6, 0.7, 0.8, 0.9, 1.0)
LEVEL_SPAN = 8e-9
STEP_DELAY = 6.7025e-9
STEP_V = 0.01
SETTLED_AFTER = 1.0e-9

# clocked record: 2 ns period, hold edge k near 2 ns + k T from clock_gen
# Tracking resumes about 1.2 ns after the hold edge at tt, so the held value is read at 1 ns.
PERIOD = 2e-9
FIRST_HOLD = 2e-9
READ_DELAY = 1.0e-9
PEDESTAL_SAMPLES = {0.6: 2, 0.8: 5, 1.0: 8}
STEP_SAMPLE = 9
SETTLED_SAMPLE = 11
TONE_FIRST = 14
TONE_SAMPLES = 128
TONE_BIN = 61


def crossing_time(time, wave, start, stop, level):
    """First time after start at which wave passes level, interpolated."""
    inside = (time > start) & (time < stop)
    t, v = time[inside], wave[inside]
    beyond = (v - level) * np.sign(v[-1] - v[0]) > 0
    if not beyond.any() or beyond[0]:
        raise MeasurementError(f"no crossing of {level:.4f} V after {start * 1e9:.3f} ns")
    i = int(np.argmax(beyond))
    return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])


def tracking_figures(folder):
    time, columns = read_columns(os.path.join(folder, "track_hold_tracking"), 4)
    holds, sources = columns[:, :2], columns[:, 2:]
    taus = {0: [], 1: []}
    charges = []
    for j, _ in enumerate(LEVELS_V):
        step = j * LEVEL_SPAN + STEP_DELAY
        before, after = step - 10e-12, step + SETTLED_AFTER
        for side in (0, 1):
            start = np.interp(before, time, holds[:, side])
            final = np.interp(after, time, holds[:, side])
            level = start + (1 - np.exp(-1)) * (final - start)
            taus[side].append(crossing_time(time, holds[:, side], step, after, level) - step)

            # input charge of the step, over a straight baseline for the slow bias drift
            inside = (time > before) & (time < after)
            first = np.interp(before, time, sources[:, side])
            last = np.interp(after, time, sources[:, side])
            baseline = first + (last - first) * (time[inside] - before) / (after - before)
            charges.append(abs(np.trapezoid(sources[inside, side] - baseline, time[inside])))

    # side N runs the levels in reverse
    tau_p = np.array(taus[0])
    tau_n = np.array(taus[1])[::-1]
    variation = max(np.ptp(tau_p), np.ptp(tau_n))
    return {
        "tau_ps": 1e12 * tau_p[LEVELS_V.index(0.8)],
        "tau_var_ps": 1e12 * variation,
        "input_cap_ff": 1e15 * max(charges) / STEP_V,
    }


def clocked_figures(folder, vdd):
    time, columns = read_columns(os.path.join(folder, "track_hold_clocked"), 5)
    hp, hn, supply, trk, trkb = columns.T

    def held(sample):
        instant = FIRST_HOLD + sample * PERIOD + READ_DELAY
        return np.interp(instant, time, hp), np.interp(instant, time, hn)

    figures = {}
    for level, sample in PEDESTAL_SAMPLES.items():
        figures[f"pedestal_{level:.1f}".replace(".", "p") + "_mv"] = 1e3 * (held(sample)[0] - level)

    step_p, step_n = held(STEP_SAMPLE)
    final_p, final_n = held(SETTLED_SAMPLE)
    figures["step_error_mv"] = 1e3 * ((step_p - step_n) - (final_p - final_n))

    samples = [np.subtract(*held(TONE_FIRST + k)) for k in range(TONE_SAMPLES)]
    figures["sndr_db"] = coherent_sndr_db(samples, TONE_BIN)

    start = FIRST_HOLD + TONE_FIRST * PERIOD
    stop = start + TONE_SAMPLES * PERIOD
    figures["power_mw"] = average_power_mw(time, -supply, vdd, start, stop)

    # clock pin load, as the charge of one track-start edge over VDD
    # Tracking starts 0.65 to 0.85 ns before the hold edge over the corners.
    hold = FIRST_HOLD + (TONE_FIRST + 1) * PERIOD
    window = (time > hold - 1.0e-9) & (time < hold - 0.2e-9)
    for name, current in (("trk_cap_ff", trk), ("trkb_cap_ff", trkb)):
        charge = np.trapezoid(current[window], time[window])
        figures[name] = 1e15 * abs(charge) / vdd
    return figures


def figures(folder, vdd):
    result = tracking_figures(folder)
    result.update(clocked_figures(folder, vdd))
    return result


if __name__ == "__main__":
    sys.exit(report("track_hold", figures))
