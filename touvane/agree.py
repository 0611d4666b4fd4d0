"""Sine run of the whole converter in transistors, 128 coherent samples."""

import os
import sys
from pathlib import Path

from touvane import calibrate, spice
from touvane.bench import report
from touvane.converter import sampled_codes
from touvane.measure import MeasurementError, coherent_amplitude, coherent_sndr_db, enob_bits, read_columns
from touvane.model import SIGNAL_AMPLITUDE_V as AMPLITUDE
from touvane.model import run_model

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2e-9
SAMPLES = 128
# Bin 61 is the odd bin nearest 241 MHz. The corner sines of the Makefile also take bin 3
# (11.7 MHz) as the low-frequency reference.
SIGNAL_BIN = int(os.environ.get("TOUVANE_SIGNAL_BIN", "61"))
START = 4


def write_deck(folder):
    text = (ROOT / "benches" / "agree.sp").read_text()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = text.replace(f"${name}", os.environ[name])
    text = text.replace("$ROOT", str(ROOT))
    tone = ".param tone={61 / (128 * period)}"
    if tone not in text:
        raise MeasurementError("the agree deck has no tone line to set")
    text = text.replace(tone, f".param tone={{{SIGNAL_BIN} / (128 * period)}}")
    deck = folder / "agree.sp"
    deck.write_text(text)
    return deck


def model_codes(folder):
    """The same tone through the noiseless model, calibrated by block runs at this corner.

    The transistor run ties the trim to 0000, so the model runs at that code.
    """
    offset_run = calibrate.offsets(folder)
    front = calibrate.front_end(folder)
    noise_run = calibrate.noise(folder)
    runs = [calibrate.timing(folder, 0)]
    table = [runs[0]["duty"]] * calibrate.CODES
    params = calibrate.parameters(offset_run, front, noise_run, runs, table)
    return run_model(params, 0, SAMPLES, folder, tone_bin=SIGNAL_BIN, amplitude_v=AMPLITUDE, noise=False)


def transistor_codes(folder, vdd):
    time, columns = read_columns(folder / "sine.txt", 6)
    _, codes = sampled_codes(time, columns[:, 0], columns[:, 1:6], vdd / 2, PERIOD, START, SAMPLES)
    return codes


def figures(folder, vdd):
    # The block runs of the model go on while the converter runs, on a core of their own
    # for about a third of its time.
    deck = write_deck(folder)
    process, output = spice.start(deck)
    try:
        model = model_codes(folder)
    except BaseException:
        process.kill()
        output.close()
        raise
    spice.finish(deck, process, output)
    codes = transistor_codes(folder, vdd)
    model_sndr = coherent_sndr_db(model, SIGNAL_BIN)
    (folder / "model_codes.txt").write_text(
        f"model codes of {SAMPLES} samples, tone in bin {SIGNAL_BIN}, SNDR {model_sndr:.2f} dB\n"
        + " ".join(str(code) for code in model) + "\n")
    sndr = coherent_sndr_db(codes, SIGNAL_BIN)
    amplitude = coherent_amplitude(codes, SIGNAL_BIN)
    (folder / "codes.txt").write_text(
        f"codes of {SAMPLES} samples, tone in bin {SIGNAL_BIN}, SNDR {sndr:.2f} dB, "
        f"fitted amplitude {amplitude:.2f} LSB\n"
        + " ".join(str(code) for code in codes) + "\n")
    return {"sndr_transistor_db": sndr, "enob_transistor_bits": enob_bits(sndr),
            "amplitude_transistor_lsb": amplitude, "signal_bin": SIGNAL_BIN,
            "sndr_model_db": model_sndr, "sndr_delta_db": abs(model_sndr - sndr),
            "amplitude_model_lsb": coherent_amplitude(model, SIGNAL_BIN)}


if __name__ == "__main__":
    sys.exit(report("agree", figures))
