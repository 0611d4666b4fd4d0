"""Shared entry of the benches' readers: signoff's run folder in, figures out."""

import os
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
