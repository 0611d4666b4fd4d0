import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from touvane import model
from touvane.measure import (
    MeasurementError,
    coherent_amplitude,
    ideal_code,
    max_code_error,
    missing_codes,
    ramp_dnl,
    transition_input,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typical.txt"
PERIOD = 2e-9
LSB = 0.025

# A ramp of about 64 samples a code with 1.5 LSB beyond each end, off the threshold grid
RAMP = (-0.4371, 0.4369)
RAMP_SAMPLES = 2240


@pytest.fixture(scope="module", autouse=True)
def built_model():
    finished = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    if finished.returncode != 0:
        pytest.fail(f"make model failed:\n{finished.stdout[-2000:]}\n{finished.stderr[-2000:]}")


def ideal():
    return {"period_s": PERIOD, "lsb_v": LSB, "th_gain": 1.0, "th_pedestal_v": 0.0, "th_delay_s": 0.0,
            "th_delay_slope_s_per_v": 0.0, "share": 0.0, "gain": 8.0, "tau_regen_s": 25e-12,
            "t_aperture_s": 80e-12, "v_logic_v": 0.6, "eval_overhead_s": 150e-12, "memory_v": 0.0,
            "memory_tau_s": 60e-12, "noise_sigma_v": 0.0, "offset_v": [0.0] * 31, "duty": [0.5] * 16}


def ramp_inputs(ramp, samples):
    start, stop = ramp
    return start + (stop - start) * np.arange(samples) / (samples - 1)


def run_ramp(params, folder, ramp=RAMP, samples=RAMP_SAMPLES, code=0):
    codes = model.run_model(params, code, samples, folder, ramp=ramp)
    return ramp_inputs(ramp, samples), codes


def falling_transition(vin, codes, code):
    """Input of a falling ramp where the output first drops below code."""
    below = np.nonzero(codes < code)[0]
    assert below.size and below[0] > 0
    first = below[0]
    return (vin[first - 1] + vin[first]) / 2


def test_ideal_ramp_gives_every_code_once_in_order(tmp_path):
    vin, codes = run_ramp(ideal(), tmp_path)
    assert missing_codes(codes) == []
    assert codes[0] == 0 and codes[-1] == 31
    assert np.all(np.diff(codes) >= 0)
    assert max_code_error(vin, codes)[0] <= 1
    assert np.count_nonzero(codes != ideal_code(vin)) == 0
    assert np.abs(ramp_dnl(codes)).max() < 0.05


def test_offset_of_comparator_16_moves_its_transition(tmp_path):
    params = ideal()
    _, base = run_ramp(params, tmp_path)
    vin = ramp_inputs(RAMP, RAMP_SAMPLES)
    assert transition_input(vin, base, 16) == pytest.approx(0.0, abs=0.5e-3)
    assert transition_input(vin, base, 17) == pytest.approx(0.025, abs=0.5e-3)

    # within one LSB the transition follows the offset, both ways
    for offset in (0.015, -0.015):
        params["offset_v"][15] = offset
        _, codes = run_ramp(params, tmp_path)
        assert transition_input(vin, codes, 16) == pytest.approx(offset, abs=0.5e-3)

    # Beyond 25 mV comparator 17 trips first. Voting mends that bubble, so code 16
    # starts at comparator 17's threshold and code 17 at comparator 16's trip point.
    params["offset_v"][15] = 0.030
    _, codes = run_ramp(params, tmp_path)
    assert transition_input(vin, codes, 16) == pytest.approx(0.025, abs=0.5e-3)
    assert transition_input(vin, codes, 17) == pytest.approx(0.030, abs=0.5e-3)


def test_pedestal_and_gain_of_the_track_and_hold(tmp_path):
    params = ideal()
    vin = ramp_inputs(RAMP, RAMP_SAMPLES)
    params["th_pedestal_v"] = 0.010
    _, codes = run_ramp(params, tmp_path)
    assert transition_input(vin, codes, 16) == pytest.approx(-0.010, abs=0.5e-3)

    params["th_pedestal_v"] = 0.0
    params["th_gain"] = 0.5
    _, codes = run_ramp(params, tmp_path)
    assert transition_input(vin, codes, 17) == pytest.approx(0.050, abs=1e-3)
    assert transition_input(vin, codes, 15) == pytest.approx(-0.050, abs=1e-3)


def test_share_lowers_the_amplitude_near_nyquist(tmp_path):
    samples, signal_bin, amplitude = 4096, 1973, 0.39
    fitted = {}
    for share in (0.0, 0.5):
        params = ideal()
        params["share"] = share
        codes = model.run_model(params, 0, samples, tmp_path, tone_bin=signal_bin, amplitude_v=amplitude)
        fitted[share] = coherent_amplitude(codes, signal_bin)

    # one-pole response of h = (1 - s) x + s h_previous at the tone
    omega = 2 * np.pi * signal_bin / samples
    response = 0.5 / abs(1 - 0.5 * np.exp(-1j * omega))
    assert fitted[0.0] == pytest.approx(amplitude / LSB, rel=0.01)
    assert fitted[0.5] / fitted[0.0] == pytest.approx(response, rel=0.03)


def test_sampling_delay_lags_the_tone(tmp_path):
    samples, signal_bin, amplitude = 4096, 1973, 0.39
    phase = {}
    for delay in (0.0, 100e-12):
        params = ideal()
        params["th_delay_s"] = delay
        codes = model.run_model(params, 0, samples, tmp_path, tone_bin=signal_bin, amplitude_v=amplitude)
        angle = 2 * np.pi * signal_bin * np.arange(samples) / samples
        basis = np.column_stack((np.ones(samples), np.sin(angle), np.cos(angle)))
        (_, sine, cosine), *_ = np.linalg.lstsq(basis, codes, rcond=None)
        phase[delay] = math.atan2(cosine, sine)
    lag = 2 * np.pi * signal_bin / (samples * PERIOD) * 100e-12
    assert phase[100e-12] - phase[0.0] == pytest.approx(-lag, abs=0.01)


def test_evaluation_shorter_than_the_aperture_keeps_every_decision(tmp_path):
    params = ideal()
    # t_eval = duty T - overhead, here half of t_aperture_s
    params["duty"][3] = (params["t_aperture_s"] / 2 + params["eval_overhead_s"]) / PERIOD
    ramp = (-0.2875, 0.2875)
    _, frozen = run_ramp(params, tmp_path, ramp=ramp, samples=500, code=3)
    _, moving = run_ramp(params, tmp_path, ramp=ramp, samples=500, code=2)
    # the latches hold what they held before the record, the decisions on -0.2875 V
    assert np.all(frozen == 4)
    assert moving[0] == 4 and moving[-1] == 27


def test_slow_regeneration_leaves_small_inputs_undecided(tmp_path):
    params = ideal()
    # |u| below v_logic / gain x exp(-(t_eval - t_aperture) / tau) keeps the last decision
    smallest = 0.005
    t_eval = params["t_aperture_s"] + params["tau_regen_s"] * math.log(params["v_logic_v"] / (params["gain"] * smallest))
    params["duty"][5] = (t_eval + params["eval_overhead_s"]) / PERIOD
    vin, rising = run_ramp(params, tmp_path, code=5)
    assert transition_input(vin, rising, 16) == pytest.approx(smallest, abs=0.5e-3)
    _, falling = run_ramp(params, tmp_path, ramp=RAMP[::-1], code=5)
    assert falling_transition(vin[::-1], falling, 16) == pytest.approx(-smallest, abs=0.5e-3)


def test_memory_of_an_incomplete_reset_is_hysteresis(tmp_path):
    params = ideal()
    params["memory_v"] = 0.010
    params["memory_tau_s"] = 1e-9
    # t_reset = (1 - 0.5) x 2 ns = 1 ns, one time constant
    memory = 0.010 * math.exp(-1)
    vin, rising = run_ramp(params, tmp_path)
    assert transition_input(vin, rising, 16) == pytest.approx(memory, abs=0.5e-3)
    _, falling = run_ramp(params, tmp_path, ramp=RAMP[::-1])
    assert falling_transition(vin[::-1], falling, 16) == pytest.approx(-memory, abs=0.5e-3)


def test_noise_sigma_sets_the_share_of_trips(tmp_path):
    params = ideal()
    params["noise_sigma_v"] = 0.005
    # half a sigma above comparator 17's threshold, P(trip) = Phi(0.5)
    level = (0.025 + 0.0025, 0.025 + 0.0025)
    codes = model.run_model(params, 0, 4000, tmp_path, ramp=level, noise=True, seed=3)
    assert set(codes.tolist()) <= {16, 17}
    assert np.mean(codes == 17) == pytest.approx(0.5 * (1 + math.erf(0.5 / math.sqrt(2))), abs=0.03)

    again = model.run_model(params, 0, 4000, tmp_path, ramp=level, noise=True, seed=3)
    other = model.run_model(params, 0, 4000, tmp_path, ramp=level, noise=True, seed=4)
    quiet = model.run_model(params, 0, 4000, tmp_path, ramp=level, noise=False, seed=3)
    assert np.array_equal(codes, again)
    assert not np.array_equal(codes, other)
    assert np.all(quiet == 17)


def encode(decisions):
    """The encoder's voting, one-hot lines, quasi-gray ROM and gray to binary."""
    padded = [1] + [int(bit) for bit in decisions] + [0]
    voted = [int(padded[i] + padded[i + 1] + padded[i + 2] >= 2) for i in range(31)] + [0]
    gray = 0
    for i in range(31):
        if voted[i] and not voted[i + 1]:
            gray |= (i + 1) ^ ((i + 1) >> 1)
    binary = 0
    for bit in range(4, -1, -1):
        above = (binary >> (bit + 1)) & 1
        binary |= (above ^ ((gray >> bit) & 1)) << bit
    return binary


def reference_codes(params, code, samples, tone_bin, amplitude):
    """The model's equations again, noiseless, in the order that the model evaluates them."""
    period = params["period_s"]
    frequency = tone_bin / (samples * period)
    duty = params["duty"][code]

    def x(t):
        return amplitude * math.sin(2.0 * math.pi * frequency * t + 0.0)

    def sample(t_n, held):
        t_s = t_n - (params["th_delay_s"] + params["th_delay_slope_s_per_v"] * x(t_n))
        return ((1 - params["share"]) * (params["th_gain"] * x(t_s) + params["th_pedestal_v"])
                + params["share"] * held)

    held = 0.0
    for n in range(-samples, 0):
        held = sample(n * period, held)
    theta = [(k - 16) * params["lsb_v"] for k in range(1, 32)]
    decisions = [held > theta[i] + params["offset_v"][i] for i in range(31)]
    t_reset = (1 - duty) * period
    t_eval = duty * period - params["eval_overhead_s"]

    codes = []
    for n in range(samples):
        held = sample(n * period, held)
        for i in range(31):
            memory = params["memory_v"] * math.exp(-t_reset / params["memory_tau_s"]) * (1.0 if decisions[i] else -1.0)
            u = held - theta[i] - params["offset_v"][i] + memory + 0.0
            if u == 0:
                continue
            t_dec = max(params["t_aperture_s"], params["t_aperture_s"] + params["tau_regen_s"]
                        * math.log(params["v_logic_v"] / (params["gain"] * abs(u))))
            if t_dec <= t_eval:
                decisions[i] = u > 0
        codes.append(encode(decisions))
    return np.array(codes)


def test_model_follows_its_equations(tmp_path):
    # every term large enough to move codes
    params = model.read_params(TYPICAL)
    params.update(th_delay_slope_s_per_v=300e-12, share=0.2, memory_v=0.03, memory_tau_s=400e-12)
    # an evaluation of about 160 ps leaves |u| below about 3 mV undecided
    params["duty"][7] = 0.155
    samples, signal_bin, amplitude = 1024, 493, 0.39
    for code in (0, 7):
        codes = model.run_model(params, code, samples, tmp_path, tone_bin=signal_bin, amplitude_v=amplitude)
        expected = reference_codes(params, code, samples, signal_bin, amplitude)
        assert np.count_nonzero(codes != expected) == 0

    plain = ideal()
    plain_codes = model.run_model(plain, 0, samples, tmp_path, tone_bin=signal_bin, amplitude_v=amplitude)
    assert np.count_nonzero(codes != plain_codes) > samples // 4


def test_sndr_by_code_covers_all_codes(tmp_path):
    table = model.sndr_by_code(model.read_params(TYPICAL), tmp_path, samples=1024, tone_bin=493,
                               amplitude_v=0.4 * 10 ** (-1 / 20))
    assert sorted(table) == list(range(16))
    assert all(28.0 < value < 32.0 for value in table.values())


@pytest.mark.parametrize("case, reason", [
    ("model_missing_line.txt", "missing parameter th_gain"),
    ("model_garbled_line.txt", "th_gain value 0.98x is not a number"),
    ("model_repeated_name.txt", "share given twice"),
    ("model_unknown_name.txt", "unknown parameter th_bandwidth_hz"),
])
def test_bad_parameter_file_fails(tmp_path, case, reason):
    with pytest.raises(MeasurementError, match=reason):
        model.run_file(CASES / case, 0, 64, tmp_path, tone_bin=3, amplitude_v=0.3)
    with pytest.raises(MeasurementError, match=reason):
        model.read_params(CASES / case)


def test_typical_parameter_file_runs(tmp_path):
    codes = model.run_file(TYPICAL, 0, 64, tmp_path, tone_bin=3, amplitude_v=0.3)
    assert codes.size == 64 and codes.min() < 8 and codes.max() > 23


def test_missing_or_garbled_run_option_fails(tmp_path):
    base = [str(model.MODEL_BINARY), f"+params={TYPICAL}", "+code=0", "+samples=64", "+noise=0",
            "+tone_bin=3", "+amplitude_v=0.3", f"+out={tmp_path / 'codes.txt'}"]
    finished = subprocess.run(base, capture_output=True, text=True)
    assert finished.returncode == 0
    for dropped, reason in (("+out=", "missing +out"), ("+code=", "missing +code"),
                            ("+amplitude_v=", "missing +amplitude_v"), ("+noise=", "missing +noise")):
        command = [word for word in base if not word.startswith(dropped)]
        finished = subprocess.run(command, capture_output=True, text=True)
        assert finished.returncode != 0 and reason in finished.stderr
    for garbled, reason in (("+code=16", "not a trim code"), ("+amplitude_v=0.3V", "not a number"),
                            ("+tone_bin=32", "outside"), ("+noise=2", "0 or 1")):
        name = garbled.split("=")[0] + "="
        command = [word for word in base if not word.startswith(name)] + [garbled]
        finished = subprocess.run(command, capture_output=True, text=True)
        assert finished.returncode != 0 and reason in finished.stderr


def test_parameters_round_trip_and_refuse_bad_lists(tmp_path):
    params = model.read_params(TYPICAL)
    model.write_params(tmp_path / "params.txt", params)
    assert model.read_params(tmp_path / "params.txt") == params

    short = dict(params, offset_v=params["offset_v"][:30])
    with pytest.raises(MeasurementError, match="30 values, 31 expected"):
        model.write_params(tmp_path / "short.txt", short)
    with pytest.raises(MeasurementError, match="not finite"):
        model.write_params(tmp_path / "nan.txt", dict(params, share=math.nan))
    with pytest.raises(MeasurementError, match="missing"):
        model.write_params(tmp_path / "less.txt", {k: v for k, v in params.items() if k != "gain"})


def test_model_output_of_the_wrong_length_fails(tmp_path):
    (tmp_path / "short.txt").write_text("3\n4\n")
    with pytest.raises(MeasurementError, match="2 codes, 3 expected"):
        model.read_codes(tmp_path / "short.txt", 3)
    (tmp_path / "garbled.txt").write_text("3\n32\n4\n")
    with pytest.raises(MeasurementError, match="not a code"):
        model.read_codes(tmp_path / "garbled.txt", 3)
