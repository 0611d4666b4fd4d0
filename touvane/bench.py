"""Shared entry of the benches' readers: signoff's run folder in, figures out."""

import os
import re
import sys
from pathlib import Path

from touvane.measure import MeasurementError


def report(name, compute):
    """Print compute(folder, vdd) as figures, or fail with the reason on stderr."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = compute(folder, vdd)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
COUNT = re.compile(r"[0-9]+")


def read_printed(text, names, source, pattern=NUMBER, kind="a number"):
    """Values printed as 'name = X', each name exactly once and matching pattern."""
    values = {}
    for name in names:
        found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text, re.MULTILINE)
        if not found:
            raise MeasurementError(f"{source}: no line '{name} = X'")
        if len(found) > 1:
            raise MeasurementError(f"{source}: {len(found)} lines '{name} = X', one expected")
        printed = found[0].strip()
        if not pattern.fullmatch(printed):
            raise MeasurementError(f"{source}: '{name} = {printed}' is not {kind}")
        values[name] = printed
    return values
