"""Short transistor runs of the blocks that set the model's parameters at one condition."""

import math
import os
from pathlib import Path

import numpy as np

from touvane import spice
from touvane.measure import MeasurementError

LEVELS = 31
LSB = 0.025
PERIOD = 2e-9
SEARCH_SPAN = 0.024
SEARCH_STEPS = 5

# latch figures of the model's regeneration law, t = t_aperture + tau ln(v_logic / (gain |u|))
# Only t_aperture and tau are fitted. These two fix the scale of the logarithm's argument.
GAIN = 8.0
V_LOGIC = 0.6


def _tap_name(k):
    return f"T{k}", f"T{LEVELS + 1 - k}"


def offset_deck_fields():
    """Slices and bisection of the offset deck, one line a slice or source."""
    slices = []
    for k in range(1, LEVELS + 1):
        refp, refn = _tap_name(k)
        slices += [f"VIP{k} vip{k} 0 dc {{vcm}}", f"VIN{k} vin{k} 0 dc {{vcm}}",
                   f"RIP{k} vip{k} HP{k} 25", f"RIN{k} vin{k} HN{k} 25",
                   f"CHP{k} HP{k} 0 2.5p", f"CHN{k} HN{k} 0 2.5p",
                   f"XS{k} HP{k} HN{k} {refp} {refn} CLKC Q{k} QB{k} VBN vdd 0 slice",
                   f"CQ{k} Q{k} 0 5f", f"CQB{k} QB{k} 0 5f"]

    saved = [f"Q{k}" for k in range(1, LEVELS + 1)] + [f"T{k}" for k in range(1, LEVELS + 1)]
    search = ["save " + " ".join(saved), "op"]
    for k in range(1, LEVELS + 1):
        refp, refn = _tap_name(k)
        search += [f"let d{k} = v({refp}) - v({refn})", f'set tap{k} = "$&d{k}"']
    search += ["setplot const", "destroy all", f"let tap = vector({LEVELS})"]
    search += [f"let tap[{k - 1}] = $tap{k}" for k in range(1, LEVELS + 1)]

    # Each step reads Q after the first strobe. The operating point is the comparator in
    # reset, so that decision starts from a balanced latch.
    search += [f"let low = tap - {SEARCH_SPAN / 2}", f"let high = tap + {SEARCH_SPAN / 2}",
               f"repeat {SEARCH_STEPS}",
               "let middle = (low + high)/2",
               "let plus = common + middle/2",
               "let minus = common - middle/2"]
    for k in range(1, LEVELS + 1):
        search += [f"let value = plus[{k - 1}]", f"alter VIP{k} dc = value",
                   f"let value = minus[{k - 1}]", f"alter VIN{k} dc = value"]
    search += ["tran 20p 1.8n"]
    for k in range(1, LEVELS + 1):
        search += [f"let e{k} = v(Q{k})[length(v(Q{k})) - 1]", f'set q{k} = "$&e{k}"']
    search += ["setplot const", "destroy all", f"let decided = vector({LEVELS})"]
    search += [f"let decided[{k - 1}] = $q{k}" for k in range(1, LEVELS + 1)]
    search += ["let above = decided gt half",
               "let high = above*middle + (1 - above)*high",
               "let low = above*low + (1 - above)*middle",
               "end",
               "let trip = (low + high)/2"]
    for k in range(1, LEVELS + 1):
        search += [f"let value = trip[{k - 1}]", f"echo trip.{k} = $&value",
                   f"let value = tap[{k - 1}]", f"echo tap.{k} = $&value"]
    return {"SLICES": "\n".join(slices), "SEARCH": "\n".join(search)}


def offsets(folder, vdd=None, temp=None):
    """Trip points of the 31 slices and their offsets, against the ideal thresholds and the taps.

    The offset against the ideal threshold carries the ladder's own error as well, which the
    model needs for its end thresholds.
    """
    # The operating point of 31 slices in reset took a minute of gmin and source stepping at
    # ss_cold, and each step of the search repeats it. One run finds it once and writes its node
    # voltages, which the search then takes as a start and solves again from there.
    fields = offset_deck_fields()
    written = Path(folder) / "offsets_start.ic"
    cards = Path(folder) / "offsets_start.spice"
    start = spice.fill("calibrate_offsets.sp", folder, "offsets_start", vdd, temp,
                       SLICES=fields["SLICES"], START="", SEARCH=f"op\nwrnodev {written.name}")
    spice.run(start)
    spice.nodeset(written, cards)
    deck = spice.fill("calibrate_offsets.sp", folder, "offsets", vdd, temp,
                      START=f".include {cards.name}", **fields)
    names = [f"trip.{k}" for k in range(1, LEVELS + 1)] + [f"tap.{k}" for k in range(1, LEVELS + 1)]
    printed = spice.figures(spice.run(deck), names)
    trip = np.array([printed[f"trip.{k}"] for k in range(1, LEVELS + 1)])
    tap = np.array([printed[f"tap.{k}"] for k in range(1, LEVELS + 1)])
    ideal = (np.arange(1, LEVELS + 1) - 16) * LSB
    # a slice that decided alike at every step ends in the last interval of the span
    edge = SEARCH_SPAN / 2 - SEARCH_SPAN / 2 ** (SEARCH_STEPS + 1) - 1e-6
    for k in range(LEVELS):
        if abs(trip[k] - tap[k]) >= edge:
            raise MeasurementError(f"slice {k + 1} trips at the end of the search span")
    return {"trip_v": trip, "tap_v": tap, "offset_v": trip - ideal, "slice_offset_v": trip - tap}


SMALL = 0.0125
LARGE = 0.025
TINY = 0.004
# strobe, input magnitude and whether the sample before had the same sign
TIMED = ((1, SMALL, False), (3, SMALL, False), (5, SMALL, True), (7, LARGE, False), (9, TINY, True))
TIMING_NAMES = (["trip", "t_q_1", "t_q_3", "high_share"]
                + [f"t_latch_{m}" for m, _, _ in TIMED] + [f"side_{m}" for m, _, _ in TIMED])


def fit_regeneration(points, wrong=()):
    """Fits t = a - tau ln(u + memory (+1 same sign, -1 opposite)) to (u, same, t) points.

    The memory is the input that the last decision leaves in the slice through a short reset.
    It is found on a fine grid, with a and tau by least squares at each grid value. Every kept
    point bounds it so that its effective input stays positive, and every wrong decision
    (u, same) bounds it from the other side.
    """
    if len(points) < 3:
        raise MeasurementError("too few timed decisions for the regeneration fit")
    lower = max([-u for u, same, _ in points if same] + [u for u, same in wrong if not same])
    upper = min([u for u, same, _ in points if not same] + [-u for u, same in wrong if same] + [0.05])
    if not lower < upper:
        raise MeasurementError("the timed decisions bound the memory from both sides")
    margin = 1e-3 * (upper - lower)
    times = np.array([t for _, _, t in points])
    best = None
    for memory in np.linspace(lower + margin, upper - margin, 4001):
        effective = np.array([u + (memory if same else -memory) for u, same, _ in points])
        matrix = np.column_stack([np.ones(len(points)), -np.log(effective)])
        solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
        residual = float(np.sum((matrix @ solution - times) ** 2))
        if best is None or residual < best[0]:
            best = (residual, memory, solution[0], solution[1])
    _, memory, intercept, tau = best
    if not tau > 0:
        raise MeasurementError(f"regeneration fit gave tau = {tau:.3g} s")
    return {"tau_regen_s": float(tau), "intercept_s": float(intercept), "memory_v": float(memory)}


def timing(folder, code, vdd=None, temp=None):
    """Latch timing, SR delay, memory and CLKC duty of the middle slice at one code."""
    place = "corner" if vdd is None and temp is None else "tester"
    deck = spice.fill("calibrate_timing.sp", folder, f"timing_{place}_{code}", vdd, temp, CODE=str(code))
    printed = spice.figures(spice.run(deck), TIMING_NAMES)

    # strobe 1 moves Q high, which sets the sign of a high decision on the latch
    high_side = math.copysign(1.0, printed["side_1"])
    expected_high = {1: True, 3: False, 5: False, 7: False, 9: False}
    points = []
    wrong = []
    for m, size, same in TIMED:
        decided_high = math.copysign(1.0, printed[f"side_{m}"]) == high_side
        if decided_high != expected_high[m]:
            wrong.append((size, same))
            continue
        points.append((size, same, printed[f"t_latch_{m}"]))
    fit = fit_regeneration(points, wrong)

    sr_delay = 0.5 * (printed["t_q_1"] - printed["t_latch_1"] + printed["t_q_3"] - printed["t_latch_3"])
    return {"code": code, "duty": printed["high_share"], "slice_trip_v": printed["trip"],
            "t_resolve_s": max(printed["t_q_1"], printed["t_q_3"]), "sr_delay_s": sr_delay,
            "wrong_decisions": len(wrong), "points": points, **fit}


def regeneration_parameters(fit):
    """The model's t_aperture from the fitted intercept, for its fixed gain and logic level."""
    return fit["intercept_s"] - fit["tau_regen_s"] * math.log(V_LOGIC / GAIN)


def memory_law(*runs):
    """memory_v and memory_tau_s of m = memory_v exp(-t_reset / tau) from one or two codes' timing.

    With one code, or where the two memories do not fall with a longer reset, we keep the
    larger one for every reset time, which errs towards more memory and is exact for a run
    that converts at that one code.
    """
    points = sorted(((1 - run["duty"]) * PERIOD, run["memory_v"]) for run in runs)
    if len(points) == 2:
        (short_reset, short_memory), (long_reset, long_memory) = points
        if short_memory > 0 and long_memory > 0 and short_memory > 1.5 * long_memory and long_reset > short_reset:
            tau = (long_reset - short_reset) / math.log(short_memory / long_memory)
            return {"memory_v": short_memory * math.exp(short_reset / tau), "memory_tau_s": tau}
    return {"memory_v": max([memory for _, memory in points] + [0.0]), "memory_tau_s": 1.0}


FIRST_HELD = 2
LAST_HELD = 13
# input of each held sample in units of the step: settled levels for the gain, then
# alternation for the share of the sample before
STEP_PATTERN = (1, 1, 1, 1, -1, 1, -1, 1, -1, -1, -1, -1, 0.5, -0.5)
STEP_V = 0.35
EDGE = 20e-12


def step_pattern_fields(step):
    """PWL points of the two inputs, each level from 2n ns to the next."""
    points_p, points_n = [], []
    for n, level in enumerate(STEP_PATTERN):
        start = 0.0 if n == 0 else n * PERIOD + EDGE
        stop = (n + 1) * PERIOD
        for instant in (start, stop):
            points_p.append(f"{instant:.4g} {{vcm{level * step / 2:+.6g}}}")
            points_n.append(f"{instant:.4g} {{vcm{-level * step / 2:+.6g}}}")
    return {"PATTERN_P": " ".join(points_p), "PATTERN_N": " ".join(points_n)}


def fit_front_end(held, step):
    """Fits h_n = (1 - share) (gain x_n + pedestal) + share h_(n-1) to held values, by least squares.

    A constant sampling delay is only a phase for a tone, so the steps do not measure it and
    the model takes none.
    """
    held = np.asarray(held, dtype=float)
    if held.size != LAST_HELD - FIRST_HELD + 1 or not np.all(np.isfinite(held)):
        raise MeasurementError("too few or unreadable held values for the front-end fit")
    inputs = step * np.array(STEP_PATTERN[FIRST_HELD + 1:LAST_HELD + 1])
    matrix = np.column_stack([inputs, np.ones(inputs.size), held[:-1]])
    (scaled_gain, scaled_pedestal, share), *_ = np.linalg.lstsq(matrix, held[1:], rcond=None)
    # The Miller dummies can overshoot the neutralisation, which gives a small negative share.
    if not -0.5 < share < 0.5:
        raise MeasurementError(f"front-end fit gave a held share of {share:.3g}")
    return {"th_gain": float(scaled_gain / (1 - share)), "th_pedestal_v": float(scaled_pedestal / (1 - share)),
            "th_delay_s": 0.0, "share": float(share)}


def front_end(folder, vdd=None, temp=None):
    """T/H and preamplifier transfer on full-scale steps, with the bank's load."""
    deck = spice.fill("calibrate_front_end.sp", folder, "front_end", vdd, temp, **step_pattern_fields(STEP_V))
    names = [f"held_{n}" for n in range(FIRST_HELD, LAST_HELD + 1)]
    printed = spice.figures(spice.run(deck), names)
    return fit_front_end([printed[name] for name in names], STEP_V)


BOLTZMANN = 1.380649e-23
# each hold node carries about 2.5 pF, 31 preamp gates and its cap_cmim
HOLD_CAPACITANCE = 2.5e-12


def noise(folder, vdd=None, temp=None):
    """Input-referred noise sigma, an estimate from .noise of the preamp and kT/C of the hold.

    ngspice has no periodic noise analysis, so the latch's own noise during regeneration is
    left out. It is divided by the preamp's gain of about 2.2 before it counts.
    """
    deck = spice.fill("calibrate_noise.sp", folder, "noise", vdd, temp)
    printed = spice.figures(spice.run(deck), ["preamp_gain", "onoise_total"])
    if printed["preamp_gain"] <= 0:
        raise MeasurementError("the preamp shows no gain in the noise deck")
    kelvin = (float(os.environ["SIGNOFF_TEMP"]) if temp is None else temp) + 273.15
    preamp = printed["onoise_total"] / printed["preamp_gain"]
    sampled = math.sqrt(2 * BOLTZMANN * kelvin / HOLD_CAPACITANCE)
    return {"noise_sigma_v": math.hypot(preamp, sampled), "preamp_noise_v": preamp,
            "sampled_noise_v": sampled, "preamp_gain": printed["preamp_gain"]}


# the tester's condition, where the trim code is chosen and frozen
TESTER_VDD = 1.08
TESTER_TEMP = 27.0
CODES = 16


def duties(folder, vdd=None, temp=None):
    """CLKC duty cycle of the 16 codes from the duty bench's deck, as fractions."""
    deck = spice.from_bench("duty.sp", folder, "duty", vdd, temp)
    names = [f"duty_{code:02d}" for code in range(CODES)]
    printed = spice.figures(spice.run(deck), names)
    return [printed[name] / 100 for name in names]


def parameters(offset_run, front, noise_run, timing_runs, duty_table):
    """The model's parameter set from block runs.

    Timing comes from runs at one or two codes, and their mean tau and aperture stand for
    every code, because the trim moves the clock's duty and not the latch.
    """
    fit = {"intercept_s": float(np.mean([run["intercept_s"] for run in timing_runs])),
           "tau_regen_s": float(np.mean([run["tau_regen_s"] for run in timing_runs]))}
    return {"period_s": PERIOD, "lsb_v": LSB,
            "th_gain": front["th_gain"], "th_pedestal_v": front["th_pedestal_v"],
            "th_delay_s": front["th_delay_s"], "th_delay_slope_s_per_v": 0.0,
            "share": front["share"],
            "gain": GAIN, "tau_regen_s": fit["tau_regen_s"],
            "t_aperture_s": regeneration_parameters(fit), "v_logic_v": V_LOGIC,
            "eval_overhead_s": float(np.mean([run["sr_delay_s"] for run in timing_runs])),
            **memory_law(*timing_runs),
            "noise_sigma_v": noise_run["noise_sigma_v"],
            "offset_v": [float(value) for value in offset_run["offset_v"]],
            "duty": [float(value) for value in duty_table]}


def tester_model(folder, offset_run, front, noise_run):
    """The model at the tester's condition, with the run's own offsets, T/H and noise.

    The trim moves only timing, so the offsets, front end and noise of the run's own condition
    serve the tester's model. Duty and latch timing are measured at 1.08 V and 27 C.
    """
    table = duties(folder, TESTER_VDD, TESTER_TEMP)
    runs = [timing(folder, code, TESTER_VDD, TESTER_TEMP) for code in (0, CODES - 1)]
    return parameters(offset_run, front, noise_run, runs, table), runs


def corner_model(folder, offset_run, front, noise_run, code, tester):
    """The model at the run's own condition for the frozen code.

    Only the frozen code's duty and timing are measured here, and the other entries of the
    duty table keep the tester's values, which no run at this condition reads.
    """
    runs = [timing(folder, code)]
    table = list(tester["duty"])
    table[code] = runs[0]["duty"]
    return parameters(offset_run, front, noise_run, runs, table), runs
