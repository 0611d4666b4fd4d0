"""Runs of the converter model, the Verilator binary that `make model` builds."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from touvane.measure import CODES, FULL_SCALE_V, MeasurementError, coherent_sndr_db

ROOT = Path(__file__).resolve().parent.parent
MODEL_BINARY = ROOT / "build" / "model" / "touvane_model"
COMPARATORS = 31
TRIM_CODES = 16
SCALARS = ("period_s", "lsb_v", "th_gain", "th_pedestal_v", "th_delay_s", "th_delay_slope_s_per_v",
           "share", "gain", "tau_regen_s", "t_aperture_s", "v_logic_v", "eval_overhead_s",
           "memory_v", "memory_tau_s", "noise_sigma_v")
LISTS = {"offset_v": (COMPARATORS, 1), "duty": (TRIM_CODES, 0)}
RUN_SECONDS = 60
# the number syntax that the model accepts
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# -1 dBFS near 241 MHz, the tone of the model's ENOB row
SIGNAL_BIN = 1973
SIGNAL_SAMPLES = 4096
SIGNAL_AMPLITUDE_V = FULL_SCALE_V / 2 * 10 ** (-1 / 20)


def _number(value, name):
    if isinstance(value, bool):
        raise MeasurementError(f"parameter {name}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"parameter {name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"parameter {name}: {value!r} is not finite")
    return number


def write_params(path, params):
    """Parameter file from a dict, with offset_v (31 volts) and duty (16 fractions) as lists."""
    expected = set(SCALARS) | set(LISTS)
    missing = sorted(expected - set(params))
    unknown = sorted(set(params) - expected)
    if missing or unknown:
        raise MeasurementError(f"parameters: missing {missing}, unknown {unknown}")

    lines = [f"{name} {_number(params[name], name)!r}" for name in SCALARS]
    for name, (length, first) in LISTS.items():
        values = params[name]
        try:
            count = len(values)
        except TypeError:
            raise MeasurementError(f"parameter {name}: not a list") from None
        if count != length:
            raise MeasurementError(f"parameter {name}: {count} values, {length} expected")
        for index, value in enumerate(values, first):
            lines.append(f"{name}.{index} {_number(value, f'{name}.{index}')!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The dict of write_params from a parameter file, held to the rules of the model."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: not a `name value` line")
        name, value = words
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        if not NUMBER.fullmatch(value):
            raise MeasurementError(f"{path}:{number}: {name} value {value} is not a number")
        values[name] = float(value)

    params = {}
    for name in SCALARS:
        if name not in values:
            raise MeasurementError(f"{path}: missing parameter {name}")
        params[name] = values.pop(name)
    for name, (length, first) in LISTS.items():
        keys = [f"{name}.{index}" for index in range(first, first + length)]
        absent = [key for key in keys if key not in values]
        if absent:
            raise MeasurementError(f"{path}: missing parameter {absent[0]}")
        params[name] = [values.pop(key) for key in keys]
    if values:
        raise MeasurementError(f"{path}: unknown parameter {sorted(values)[0]}")
    return params


def run_file(params_path, code, samples, folder, tone_bin=None, amplitude_v=None, ramp=None,
             noise=False, seed=1, phase=0.0):
    """Codes of one model run on a parameter file, line n the code of sample n."""
    if not MODEL_BINARY.is_file():
        raise MeasurementError(f"{MODEL_BINARY} is missing, run `make model`")
    if (tone_bin is None) == (ramp is None):
        raise MeasurementError("give either a tone (tone_bin, amplitude_v) or a ramp (from, to)")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"codes.{code}.txt"
    output.unlink(missing_ok=True)
    command = [str(MODEL_BINARY), f"+params={params_path}", f"+code={int(code)}",
               f"+samples={int(samples)}", f"+noise={1 if noise else 0}", f"+seed={int(seed)}",
               f"+out={output}"]
    if tone_bin is not None:
        if amplitude_v is None:
            raise MeasurementError("a tone needs amplitude_v")
        command += [f"+tone_bin={int(tone_bin)}", f"+amplitude_v={float(amplitude_v)!r}",
                    f"+phase={float(phase)!r}"]
    else:
        start, stop = ramp
        command += [f"+ramp_from_v={float(start)!r}", f"+ramp_to_v={float(stop)!r}"]

    try:
        finished = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the model ran longer than {RUN_SECONDS} s") from None
    if finished.returncode != 0:
        reason = finished.stderr.strip() or finished.stdout.strip()
        raise MeasurementError(f"the model failed ({finished.returncode}): {reason}")
    return read_codes(output, samples)


def read_codes(path, samples):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if len(lines) != samples:
        raise MeasurementError(f"{path}: {len(lines)} codes, {samples} expected")
    if not all(line.isdigit() and int(line) < CODES for line in lines):
        raise MeasurementError(f"{path}: a line is not a code from 0 to {CODES - 1}")
    return np.array([int(line) for line in lines])


def run_model(params, code, samples, folder, tone_bin=None, amplitude_v=None, ramp=None,
              noise=False, seed=1, phase=0.0):
    """Codes of one model run, from a dict of parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"params.{code}.txt"
    write_params(params_path, params)
    return run_file(params_path, code, samples, folder, tone_bin=tone_bin, amplitude_v=amplitude_v,
                    ramp=ramp, noise=noise, seed=seed, phase=phase)


def sndr_by_code(params, folder, samples=SIGNAL_SAMPLES, tone_bin=SIGNAL_BIN,
                 amplitude_v=SIGNAL_AMPLITUDE_V, noise=True, seed=1):
    """SNDR in dB of a coherent tone at each of the 16 trim codes.

    Every code sees the same noise draws, so two codes differ only where timing moves a decision.
    """
    table = {}
    for code in range(TRIM_CODES):
        codes = run_model(params, code, samples, folder, tone_bin=tone_bin, amplitude_v=amplitude_v,
                          noise=noise, seed=seed)
        table[code] = coherent_sndr_db(codes, tone_bin)
    return table
