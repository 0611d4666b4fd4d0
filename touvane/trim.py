"""Trim procedure: the duty-cycle code with the best SNDR on the model."""

import argparse
import math
import numbers
import sys
from pathlib import Path

from touvane.measure import MeasurementError, enob_bits
from touvane.model import TRIM_CODES, read_params, sndr_by_code

# Two SNDRs this close are a tie, and the lower code wins.
TIE_DB = 0.01
# float rounding of a difference of exactly TIE_DB
ROUNDING_DB = 1e-9


def choose_code(table):
    """Code with the best SNDR from a dict code -> SNDR in dB over codes 0 to 15."""
    try:
        codes = set(table)
    except TypeError:
        raise MeasurementError("the SNDR table is not a dict of codes") from None
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise MeasurementError(f"trim code {code!r} is not a whole number")
    missing = sorted(set(range(TRIM_CODES)) - codes)
    extra = sorted(codes - set(range(TRIM_CODES)))
    if missing or extra:
        raise MeasurementError(f"SNDR table: missing codes {missing}, extra codes {extra}")

    sndr = {}
    for code in range(TRIM_CODES):
        value = table[code]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasurementError(f"SNDR of code {code} is {value!r}, not a finite number")
        sndr[code] = float(value)

    best = max(sndr.values())
    return min(code for code in range(TRIM_CODES) if best - sndr[code] <= TIE_DB + ROUNDING_DB)


def trim(params, folder, **tone):
    """Chosen code and the SNDR table behind it, from a sweep of the 16 codes on the model."""
    table = sndr_by_code(params, folder, **tone)
    return choose_code(table), table


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--folder", default="build/model/trim", help="run folder")
    options = parser.parse_args(arguments)

    try:
        code, table = trim(read_params(options.params), Path(options.folder))
    except MeasurementError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    for each in range(TRIM_CODES):
        print(f"code {each:2d}  SNDR {table[each]:6.2f} dB  ENOB {enob_bits(table[each]):.2f} bits")
    print(f"chosen code {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
