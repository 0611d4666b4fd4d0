"""DNL yield of 200 model instances drawn from the run's own bisected offsets."""

import sys

import numpy as np

from touvane import calibrate
from touvane.bench import report
from touvane.measure import MeasurementError, ramp_dnl
from touvane.model import run_model

INSTANCES = 200
LIMIT_LSB = 0.6
FIRST_SEED = 1000
# 64 samples an LSB over the full scale and 1.5 LSB beyond each end
SAMPLES_PER_LSB = 64
OVER_RANGE_LSB = 1.5
TREND_ORDER = 2


def trend_and_sigma(offsets):
    """Mean trend of the offsets over the position, as a quadratic, and the sigma about it."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != calibrate.LEVELS or not np.all(np.isfinite(offsets)):
        raise MeasurementError("the offset run gave no 31 finite offsets")
    position = np.arange(1, calibrate.LEVELS + 1)
    coefficients = np.polyfit(position, offsets, TREND_ORDER)
    trend = np.polyval(coefficients, position)
    sigma = float(np.std(offsets - trend, ddof=TREND_ORDER + 1))
    return trend, sigma


def static_parameters(offsets):
    """The model with ideal timing and no noise.

    The ramp moves a sixty-fourth of an LSB a sample, so the held share, memory and latch
    timing have nothing to act on, and the DNL comes from the thresholds alone.
    """
    return {"period_s": calibrate.PERIOD, "lsb_v": calibrate.LSB, "th_gain": 1.0, "th_pedestal_v": 0.0,
            "th_delay_s": 0.0, "th_delay_slope_s_per_v": 0.0, "share": 0.0, "gain": calibrate.GAIN,
            "tau_regen_s": 1e-12, "t_aperture_s": 1e-12, "v_logic_v": calibrate.V_LOGIC,
            "eval_overhead_s": 0.0, "memory_v": 0.0, "memory_tau_s": 1.0, "noise_sigma_v": 0.0,
            "offset_v": [float(value) for value in offsets], "duty": [0.5] * calibrate.CODES}


def figures(folder, vdd):
    offset_run = calibrate.offsets(folder)
    trend, sigma = trend_and_sigma(offset_run["offset_v"])

    span = (calibrate.LEVELS + 1) / 2 + OVER_RANGE_LSB
    samples = int(2 * span * SAMPLES_PER_LSB)
    ramp = (-span * calibrate.LSB, span * calibrate.LSB)
    worst = []
    for instance in range(INSTANCES):
        draw = np.random.default_rng(FIRST_SEED + instance)
        offsets = trend + sigma * draw.standard_normal(calibrate.LEVELS)
        codes = run_model(static_parameters(offsets), 0, samples, folder, ramp=ramp)
        worst.append(float(np.max(np.abs(ramp_dnl(codes)))))
    worst = np.array(worst)

    return {"yield_pct": 100 * float(np.mean(worst < LIMIT_LSB)), "offset_sigma_mv": 1e3 * sigma,
            "worst_dnl_lsb": float(np.max(worst)), "median_dnl_lsb": float(np.median(worst)),
            "trend_span_mv": 1e3 * float(np.ptp(trend))}


if __name__ == "__main__":
    sys.exit(report("dnl", figures))
