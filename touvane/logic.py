"""Logic bench of the encoder, with its reset in Icarus and the model's self-checking bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from touvane.bench import COUNT, read_printed
from touvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "tests" / "logic" / "reset_bench.sv"
ENCODER = ROOT / "rtl" / "encoder.sv"
MODEL_BENCH = ROOT / "build" / "model" / "logic_bench"

# The reset bench runs in well under a second, so a longer run is a hang.
RESET_SECONDS = 120


def read_counts(text, names, source):
    """Counts printed as 'name = N', each name exactly once."""
    printed = read_printed(text, names, source, COUNT, "a count")
    return {name: int(value) for name, value in printed.items()}


def read_model_result(text):
    """Failures and checks of the model's bench."""
    counts = read_counts(text, ("failures", "checks"), "model bench")
    if counts["checks"] == 0:
        raise MeasurementError("model bench: no checks ran")
    if counts["failures"] > counts["checks"]:
        raise MeasurementError(
            f"model bench: {counts['failures']} failures in {counts['checks']} checks")
    return counts["failures"], counts["checks"]


def read_reset_result(text):
    """Unknown output bits and bit samples of the reset bench."""
    counts = read_counts(text, ("reset_unknowns", "reset_checks"), "reset bench")
    if counts["reset_checks"] == 0:
        raise MeasurementError("reset bench: no output bit was sampled")
    if counts["reset_unknowns"] > counts["reset_checks"]:
        raise MeasurementError(
            f"reset bench: {counts['reset_unknowns']} unknowns in {counts['reset_checks']} samples")
    return counts["reset_unknowns"], counts["reset_checks"]


def _run(command, folder, log_name, timeout=None):
    log = folder / log_name
    try:
        finished = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, errors="replace",
                                  timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{command[0]} ran over {timeout} s") from None
    log.write_text(finished.stdout)
    if finished.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {finished.returncode}, see {log}")
    return finished.stdout


def run_reset_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"reset bench: {tool} is not on PATH")
    image = folder / "reset_bench.vvp"
    _run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "reset_bench",
          str(RESET_BENCH), str(ENCODER)], folder, "reset_build.log")
    text = _run(["vvp", "-n", str(image)], folder, "reset_bench.log", RESET_SECONDS)
    return read_reset_result(text)


def run_model_bench(binary, folder):
    """The model's bench from the project's root, with no arguments.

    It gets no time-out of its own, since signoff's limit on the whole command
    holds it.
    """
    if not binary.is_file():
        raise MeasurementError(f"model bench: {binary} is missing, 'make model' builds it")
    if not os.access(binary, os.X_OK):
        raise MeasurementError(f"model bench: {binary} is not executable")
    finished = subprocess.run([str(binary)], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    log = folder / "model_bench.log"
    log.write_text(finished.stdout)
    if finished.returncode != 0:
        raise MeasurementError(f"model bench: exited with {finished.returncode}, see {log}")
    return read_model_result(finished.stdout)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Each part prints what it measured even when the other fails, and any failure
    # makes the whole bench fail.
    errors = []
    try:
        unknowns, samples = run_reset_bench(folder)
        print(f"reset_unknowns = {unknowns}")
        print(f"reset_checks = {samples}")
    except MeasurementError as error:
        errors.append(str(error))

    try:
        failures, checks = run_model_bench(MODEL_BENCH, folder)
        print(f"failures = {failures}")
        print(f"logic_checks = {checks}")
    except MeasurementError as error:
        errors.append(str(error))

    for error in errors:
        print(f"logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
