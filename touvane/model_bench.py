"""ENOB on the model after the tester's trim, at one corner and one mismatch draw."""

import sys

import numpy as np

from touvane import calibrate
from touvane.bench import report
from touvane.measure import coherent_sndr_db, enob_bits
from touvane.model import SIGNAL_AMPLITUDE_V as AMPLITUDE
from touvane.model import SIGNAL_BIN
from touvane.model import SIGNAL_SAMPLES as SAMPLES
from touvane.model import run_model
from touvane.trim import trim

# one noise seed for every code of the tester's sweep
SEED = 7

# the transistor sine's record, for the comparison with the corner sines
SHORT_SAMPLES = 128
SHORT_BIN = 61


def figures(folder, vdd):
    offset_run = calibrate.offsets(folder)
    front = calibrate.front_end(folder)
    noise_run = calibrate.noise(folder)

    # trim at the tester's condition, then freeze the code
    tester, _ = calibrate.tester_model(folder, offset_run, front, noise_run)
    code, table = trim(tester, folder, seed=SEED)
    (folder / "trim_search.txt").write_text(
        "".join(f"{key:2d} {value:.3f}\n" for key, value in sorted(table.items())))

    # the corner's own supply and temperature at the frozen code
    corner, runs = calibrate.corner_model(folder, offset_run, front, noise_run, code, tester)
    codes = run_model(corner, code, SAMPLES, folder, tone_bin=SIGNAL_BIN, amplitude_v=AMPLITUDE,
                      noise=True, seed=SEED + 1)
    sndr = coherent_sndr_db(codes, SIGNAL_BIN)
    (folder / "codes.txt").write_text(
        f"model codes of {SAMPLES} samples at code {code}, tone in bin {SIGNAL_BIN}, "
        f"SNDR {sndr:.2f} dB, ENOB {enob_bits(sndr):.2f} bits\n"
        + " ".join(str(value) for value in codes) + "\n")
    short = run_model(corner, code, SHORT_SAMPLES, folder, tone_bin=SHORT_BIN, amplitude_v=AMPLITUDE,
                      noise=False)
    short_sndr = coherent_sndr_db(short, SHORT_BIN)

    return {"enob_bits": enob_bits(sndr), "sndr_db": sndr, "trim_code": code,
            "tester_sndr_db": table[code], "sndr_128_db": short_sndr,
            "offset_sigma_mv": 1e3 * float(np.std(offset_run["slice_offset_v"], ddof=1)),
            "share_pct": 100 * corner["share"], "tau_regen_ps": 1e12 * corner["tau_regen_s"],
            "memory_mv": 1e3 * runs[0]["memory_v"], "noise_sigma_mv": 1e3 * corner["noise_sigma_v"],
            "duty_pct": 100 * runs[0]["duty"]}


if __name__ == "__main__":
    sys.exit(report("model", figures))
