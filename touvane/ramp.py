"""Figures of the slow ramp, read from the ramp deck's record."""

import sys

import numpy as np

from touvane.bench import report
from touvane.converter import sampled_codes
from touvane.measure import (CODES, average_power_mw, max_code_error, missing_codes, read_columns,
                             transition_input, wraps)

PERIOD = 2e-9
START = 4
IBIAS = 50e-6


def figures(record, vdd):
    time, columns = read_columns(record, 9)
    clock, vdiff = columns[:, 0], columns[:, 1]
    bits = columns[:, 2:7]
    supply, reference = columns[:, 7], columns[:, 8]

    held, codes = sampled_codes(time, clock, bits, vdd / 2, PERIOD, START)
    inputs = np.interp(held, time, vdiff)
    error, worst_input = max_code_error(inputs, codes)

    # whole periods after start-up; the ladder and IBIAS count at the supply voltage
    start = held[0]
    stop = start + PERIOD * np.floor((time[-1] - start) / PERIOD)
    power = average_power_mw(time, -(supply + reference), vdd, start, stop) + vdd * IBIAS * 1e3

    # end and middle transitions, ideally at -375, 0 and +375 mV
    first = transition_input(inputs, codes, 1)
    middle = transition_input(inputs, codes, CODES // 2)
    last = transition_input(inputs, codes, CODES - 1)

    return {
        "missing_codes": len(missing_codes(codes)),
        "max_code_error": error,
        "worst_input_mv": worst_input * 1e3,
        "wraps": int(wraps(inputs, codes)),
        "power_mw": power,
        "samples": len(codes),
        "first_code": int(codes[0]),
        "last_code": int(codes[-1]),
        "first_transition_mv": first * 1e3,
        "middle_transition_mv": middle * 1e3,
        "last_transition_mv": last * 1e3,
    }


if __name__ == "__main__":
    sys.exit(report("ramp", lambda folder, vdd: figures(folder / "ramp.txt", vdd)))
