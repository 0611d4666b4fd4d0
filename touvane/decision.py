"""Decision time of the slice at the code that the tester's search freezes."""

import sys

from touvane import calibrate
from touvane.bench import report
from touvane.model_bench import SEED
from touvane.trim import trim


def figures(folder, vdd):
    # the tester's die: offsets, front end and noise at 1.08 V and 27 C
    tester_condition = {"vdd": calibrate.TESTER_VDD, "temp": calibrate.TESTER_TEMP}
    offset_run = calibrate.offsets(folder, **tester_condition)
    front = calibrate.front_end(folder, **tester_condition)
    noise_run = calibrate.noise(folder, **tester_condition)
    tester, _ = calibrate.tester_model(folder, offset_run, front, noise_run)
    code, table = trim(tester, folder, seed=SEED)

    # the slice clocked by clock_gen at the frozen code, at the corner's own condition
    run = calibrate.timing(folder, code)
    (folder / "decision_points.txt").write_text(
        "input_v same_sign latch_s\n"
        + "".join(f"{u:.6g} {int(same)} {t:.6g}\n" for u, same, t in run["points"])
        + f"# fit tau {run['tau_regen_s']:.6g} s intercept {run['intercept_s']:.6g} s "
          f"memory {run['memory_v']:.6g} V sr_delay {run['sr_delay_s']:.6g} s\n")
    return {"t_resolve_ps": 1e12 * run["t_resolve_s"], "trim_code": code,
            "tester_sndr_db": table[code], "duty_pct": 100 * run["duty"],
            "memory_mv": 1e3 * run["memory_v"]}


if __name__ == "__main__":
    sys.exit(report("decision", figures))
