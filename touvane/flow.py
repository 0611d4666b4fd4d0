"""The encoder through the kit's stock OpenROAD flow, judged at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from touvane.bench import read_printed
from touvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "flow" / name for name in
           ("config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl", "report.tcl")]
SOURCES.append(ROOT / "rtl" / "encoder.sv")

PLATFORM = "ihp-sg13g2"
DESIGN = "encoder"
VARIANT = "touvane"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("design", "logs", "objects", "reports", "results")
ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"


# A slack this large means that no path was timed at that corner.
LARGEST_SLACK_NS = 1000.0


def read_values(text, names, source):
    """Numbers printed as 'name = X', each name exactly once."""
    return {name: float(value) for name, value in read_printed(text, names, source).items()}


def _count(values, name, source):
    value = values[name]
    if value < 0 or value != int(value):
        raise MeasurementError(f"{source}: {name} = {value} is not a count")
    return int(value)


def read_figures(text, source="figures"):
    """Constraint checks, antennas and the worst slack of each corner, from the report script."""
    names = ["check_setup_clean", "unconstrained_ports", "antenna_nets"]
    for corner in CORNERS:
        names += [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]
    values = read_values(text, names, source)

    figures = {name: _count(values, name, source)
               for name in ("check_setup_clean", "unconstrained_ports", "antenna_nets")}
    if figures["check_setup_clean"] not in (0, 1):
        raise MeasurementError(f"{source}: check_setup_clean = {figures['check_setup_clean']}")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            if abs(values[name]) >= LARGEST_SLACK_NS:
                raise MeasurementError(f"{source}: {name} = {values[name]:g}, no path was timed")
            figures[name] = values[name]
    return figures


def worst_slacks(figures):
    """Worst setup and hold slack over the corners."""
    setup = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    return setup, hold


def read_drc_report(text, source="route DRC report"):
    """Violations in the detailed router's report, each with its box."""
    count = 0
    pending = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            if pending:
                raise MeasurementError(f"{source}: violation before line {number} has no box")
            count += 1
            pending = True
        elif line.strip().startswith("bbox"):
            if not pending:
                raise MeasurementError(f"{source}: box on line {number} belongs to no violation")
            if not re.search(r"\(\s*-?[0-9.]+\s*,\s*-?[0-9.]+\s*\)\s*-\s*"
                             r"\(\s*-?[0-9.]+\s*,\s*-?[0-9.]+\s*\)\s+on Layer \S+", line):
                raise MeasurementError(f"{source}: box on line {number} is garbled")
            pending = False
    if pending:
        raise MeasurementError(f"{source}: the last violation has no box")
    return count


def read_route_metrics(text, source="route metrics"):
    """The detailed router's own count of violations after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_DRC_METRIC not in metrics:
        raise MeasurementError(f"{source}: no {ROUTE_DRC_METRIC}")
    count = metrics[ROUTE_DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasurementError(f"{source}: {ROUTE_DRC_METRIC} = {count!r} is not a count")
    return count


def route_violations(drc_text, metrics_text, figures):
    """Routing DRC plus nets that break the antenna rule.

    The router's report and its metric must agree, so that neither an empty
    report nor a stale metric passes alone.
    """
    listed = read_drc_report(drc_text)
    counted = read_route_metrics(metrics_text)
    if listed != counted:
        raise MeasurementError(f"route DRC report lists {listed} violations, the router counted {counted}")
    return counted + figures["antenna_nets"]


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def prepare(folder):
    """A fresh copy of the design files, and no results of an earlier run."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    design = folder / "design"
    design.mkdir()
    for source in SOURCES:
        if not source.is_file():
            raise MeasurementError(f"{source} is missing")
        shutil.copy2(source, design)
    return design


def make(folder, design, targets, log_name):
    """One call of the stock flow's Makefile, run from the run folder.

    Working there keeps the files that tools drop in their working folder out of
    FLOW_HOME and out of the project.
    """
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise MeasurementError("FLOW_HOME is not set")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise MeasurementError(f"{makefile} is missing")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={design / 'config.mk'}",
               f"FLOW_VARIANT={VARIANT}", f"WORK_HOME={folder}", "NUM_CORES=1", *targets]
    environment = dict(os.environ, PWD=str(folder))
    log = folder / log_name
    with open(log, "w") as output:
        finished = subprocess.run(command, cwd=folder, env=environment, stdout=output,
                                  stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise MeasurementError(f"make {' '.join(targets)} exited with {finished.returncode}, see {log}")


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path} ({error.strerror})") from None


def measure(folder):
    design = prepare(folder)
    make(folder, design, ["finish"], "flow.log")
    return judge(folder, design)


def judge(folder, design):
    """The report script on the finished run, and its figures."""
    make(folder, design, ["run", f"RUN_SCRIPT={design / 'report.tcl'}"], "report.log")

    stem = Path(PLATFORM) / DESIGN / VARIANT
    reports = folder / "reports" / stem
    logs = folder / "logs" / stem
    for result in ("6_final.odb", "6_final.gds", "6_final.spef", "1_2_yosys.v"):
        if not (folder / "results" / stem / result).is_file():
            raise MeasurementError(f"the flow left no {result}")

    measured = read_figures(read_text(reports / "encoder_figures.txt"), "report script")
    if measured["check_setup_clean"] != 1:
        problems = read_text(reports / "encoder_check_setup.rpt").strip()
        raise MeasurementError(f"check_setup found unconstrained timing: {problems}")
    if measured["unconstrained_ports"] != 0:
        ports = read_text(reports / "encoder_unconstrained_ports.rpt").split("\n")
        raise MeasurementError(f"ports without a timed path: {' '.join(ports).strip()}")

    violations = route_violations(read_text(reports / "5_route_drc.rpt"),
                                  read_text(logs / "5_2_route.json"), measured)
    setup, hold = worst_slacks(measured)
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main():
    try:
        result = measure(run_folder())
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
