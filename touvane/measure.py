"""Converter figures from sampled codes, ramps and supply currents."""

import math

import numpy as np

BITS = 5
CODES = 2 ** BITS
LSB_V = 0.025
FULL_SCALE_V = 0.8


class MeasurementError(ValueError):
    """Raised when an input cannot give a figure."""


def _finite_vector(values, name, minimum_length):
    try:
        vector = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if vector.size < minimum_length:
        raise MeasurementError(f"{name}: {vector.size} values, at least {minimum_length} needed")
    if not np.all(np.isfinite(vector)):
        raise MeasurementError(f"{name}: holds NaN or infinite values")
    return vector


def _check_signal_bin(signal_bin, count):
    if int(signal_bin) != signal_bin or not 0 < signal_bin < count // 2:
        raise MeasurementError(f"signal bin {signal_bin} is not inside 1..{count // 2 - 1}")


def coherent_sndr_db(values, signal_bin):
    """SNDR of a coherently sampled tone, with no window.

    Every bin but DC and the tone's counts as noise and distortion.
    """
    samples = _finite_vector(values, "samples", 8)
    count = samples.size
    _check_signal_bin(signal_bin, count)
    if math.gcd(int(signal_bin), count) != 1:
        raise MeasurementError(f"signal bin {signal_bin} shares a factor with {count} samples")

    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = spectrum[int(signal_bin)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasurementError("no power in the signal bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def coherent_amplitude(values, signal_bin):
    """Amplitude of the tone in a coherent record, by a least-squares fit of its known frequency.

    With the frequency known exactly, the fit of offset, cosine and sine is linear, and its
    amplitude is the one a four-parameter fit converges to.
    """
    samples = _finite_vector(values, "samples", 8)
    count = samples.size
    _check_signal_bin(signal_bin, count)
    phase = 2 * np.pi * signal_bin * np.arange(count) / count
    basis = np.column_stack((np.ones(count), np.cos(phase), np.sin(phase)))
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(cosine, sine))


def enob_bits(sndr_db):
    return (sndr_db - 1.76) / 6.02


def ideal_code(vin_diff):
    """Code of the ideal transfer: thresholds at (k - 16) x 1 LSB, k = 1..31."""
    vin = np.asarray(vin_diff, dtype=float)
    return np.clip(np.floor(vin / LSB_V + CODES // 2), 0, CODES - 1).astype(int)


def _codes(codes, minimum_length=1):
    vector = _finite_vector(codes, "codes", minimum_length)
    if np.any(vector != np.round(vector)) or vector.min() < 0 or vector.max() > CODES - 1:
        raise MeasurementError(f"codes must be whole numbers from 0 to {CODES - 1}")
    return vector.astype(int)


def missing_codes(codes):
    """Codes from 0 to 31 that never appear."""
    seen = set(_codes(codes).tolist())
    return [code for code in range(CODES) if code not in seen]


def max_code_error(vin_diff, codes):
    """Largest |code - ideal code| with the worst input, in LSB."""
    vin = _finite_vector(vin_diff, "inputs", 1)
    measured = _codes(codes)
    if vin.size != measured.size:
        raise MeasurementError(f"{vin.size} inputs against {measured.size} codes")
    errors = np.abs(measured - ideal_code(vin))
    worst = int(np.argmax(errors))
    return int(errors[worst]), float(vin[worst])


def transition_input(vin_diff, codes, code):
    """Input at which the output first steps from below code to code or above, in volts.

    The input is taken halfway between the last sample below and the first at or above.
    """
    vin = _finite_vector(vin_diff, "inputs", 2)
    measured = _codes(codes)
    if vin.size != measured.size:
        raise MeasurementError(f"{vin.size} inputs against {measured.size} codes")
    if np.any(np.diff(vin) <= 0):
        raise MeasurementError("the inputs do not rise")
    above = np.nonzero(measured >= code)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"the ramp does not cross into code {code}")
    first = above[0]
    return float((vin[first - 1] + vin[first]) / 2)


def wraps(vin_diff, codes):
    """True where an input beyond full scale gives a code from the other end."""
    vin = _finite_vector(vin_diff, "inputs", 1)
    measured = _codes(codes)
    below = (vin < -FULL_SCALE_V / 2) & (measured > CODES // 2)
    above = (vin > FULL_SCALE_V / 2) & (measured < CODES // 2)
    return bool(np.any(below | above))


def ramp_dnl(codes):
    """DNL of the inner codes 1..30 from a code density test of a linear ramp, in LSB."""
    measured = _codes(codes, CODES)
    counts = np.bincount(measured, minlength=CODES).astype(float)
    inner = counts[1:CODES - 1]
    if inner.sum() == 0:
        raise MeasurementError("the ramp never reaches the inner codes")
    return inner / inner.mean() - 1


def average_power_mw(time, current, volts, start, stop):
    """Mean of volts x current over [start, stop], current in A drawn from the supply."""
    t = _finite_vector(time, "time", 2)
    i = _finite_vector(current, "current", 2)
    if t.size != i.size:
        raise MeasurementError(f"{t.size} time points against {i.size} currents")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time does not increase")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, i)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return volts * charge / (stop - start) * 1e3


def read_columns(path, columns):
    """Read an ngspice wrdata file: time and value pairs, one vector a pair."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})") from None
    if table.shape[0] == 0 or table.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, {2 * columns} expected")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds NaN or infinite values")
    return table[:, 0], table[:, 1::2]
