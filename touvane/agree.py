"""Sine run of the whole converter in transistors, 128 coherent samples."""

import os
import re
import subprocess
import sys
from pathlib import Path

from touvane.bench import report
from touvane.converter import sampled_codes
from touvane.measure import MeasurementError, coherent_amplitude, coherent_sndr_db, enob_bits, read_columns

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2e-9
SAMPLES = 128
# Bin 61 is the odd bin nearest 241 MHz. The corner sines of the Makefile also take bin 3
# (11.7 MHz) as the low-frequency reference.
SIGNAL_BIN = int(os.environ.get("TOUVANE_SIGNAL_BIN", "61"))
START = 4
FAILURE = re.compile(r"\berror\b|timestep too small|Message: Warning", re.IGNORECASE)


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


def run_spice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                  stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if finished.returncode != 0 or FAILURE.search(text):
        raise MeasurementError(f"ngspice failed, see {log}")


def transistor_codes(folder, vdd):
    time, columns = read_columns(folder / "sine.txt", 6)
    _, codes = sampled_codes(time, columns[:, 0], columns[:, 1:6], vdd / 2, PERIOD, START, SAMPLES)
    return codes


def figures(folder, vdd):
    run_spice(write_deck(folder))
    codes = transistor_codes(folder, vdd)
    sndr = coherent_sndr_db(codes, SIGNAL_BIN)
    amplitude = coherent_amplitude(codes, SIGNAL_BIN)
    (folder / "codes.txt").write_text(
        f"codes of {SAMPLES} samples, tone in bin {SIGNAL_BIN}, SNDR {sndr:.2f} dB, "
        f"fitted amplitude {amplitude:.2f} LSB\n"
        + " ".join(str(code) for code in codes) + "\n")
    return {"sndr_transistor_db": sndr, "enob_transistor_bits": enob_bits(sndr),
            "amplitude_transistor_lsb": amplitude, "signal_bin": SIGNAL_BIN}


if __name__ == "__main__":
    sys.exit(report("agree", figures))
