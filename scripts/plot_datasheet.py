"""Plots of the datasheet and its table of specification rows, from one signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from touvane.converter import sampled_codes  # noqa: E402
from touvane.measure import CODES, MeasurementError, coherent_sndr_db, ideal_code, ramp_dnl, read_columns  # noqa: E402
from touvane.ramp import PERIOD, START  # noqa: E402

LIMITS = ROOT / "signoff" / "touvane.limits.toml"
SAMPLES = 128
SIGNAL_BIN = 61
TRIM_CODES = 16
FULL_SCALE_CODES = CODES / 2
FIGURE_INCHES = (6.4, 4.0)
DPI = 100
MATPLOTLIB_MISSING = ("matplotlib is not installed for python3 "
                      "(PyPI package matplotlib, Debian package python3-matplotlib)")


class InputError(ValueError):
    """An input of the datasheet is missing or unreadable."""


def read_text(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}: unreadable line {line!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: not a finite number in {line!r}")
    return value


def whole_number(text, path, line):
    value = number(text, path, line)
    if value != round(value):
        raise InputError(f"{path}: not a whole number in {line!r}")
    return int(value)


# Limits and values

def read_limits(path):
    """Corners as name to supply voltage, and the [[spec]] rows in file order."""
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: garbled ({error})") from None
    corners = {}
    for corner in limits.get("corner", []):
        if "name" not in corner or "vdd" not in corner:
            raise InputError(f"{path}: a corner without name or vdd")
        corners[corner["name"]] = float(corner["vdd"])
    specs = limits.get("spec", [])
    if not specs:
        raise InputError(f"{path}: no [[spec]] rows")
    for spec in specs:
        if "name" not in spec or "unit" not in spec:
            raise InputError(f"{path}: a row without name or unit")
        if "min" not in spec and "max" not in spec:
            raise InputError(f"{path}: row {spec['name']} has neither min nor max")
    return corners, specs


def read_values(path):
    """Rows of values.csv as row name to a list of (where, value, unit, netlist)."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    columns = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames != columns:
        raise InputError(f"{path}: columns {reader.fieldnames}, expected {columns}")
    values = {}
    for entry in reader:
        if None in entry or any(entry[column] is None for column in columns):
            raise InputError(f"{path}: garbled line {entry}")
        value = number(entry["value"], path, entry["value"])
        values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    return values


def margin(spec, value):
    """Distance inside the limit, negative outside it. The least margin is the worst value."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def limit_text(spec):
    unit = spec["unit"]
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}"
    return f"at most {spec['max']:g} {unit}"


# where each bench's figures come from
SOURCES = {"model": "model", "dnl": "model", "logic": "RTL", "flow": "stock flow"}
TRANSISTORS = "transistors, extracted slice"


def source_of(figure):
    bench, _, name = figure.partition(".")
    if figure == "agree.sndr_delta_db":
        return "model against transistors"
    return SOURCES.get(bench, TRANSISTORS)


def table_rows(specs, values):
    """One line of the table for each row of the specification, with its worst value."""
    lines = []
    for spec in specs:
        stretch = " (stretch)" if spec.get("stretch") else ""
        entries = values.get(spec["name"], [])
        line = {"name": spec["name"], "limit": limit_text(spec), "worst": "", "where": "",
                "source": source_of(spec["figure"])}
        if not entries:
            line["status"] = "not measured" + stretch
            lines.append(line)
            continue

        # first of equal margins, in file order
        where, value, unit, netlist = min(entries, key=lambda entry: margin(spec, entry[1]))
        if unit != spec["unit"]:
            raise InputError(f"row {spec['name']}: values in {unit}, limit in {spec['unit']}")
        verdict = "met" if margin(spec, value) >= 0 else "not met"
        line["worst"] = f"{value:.5g} {unit}"
        line["where"] = where
        # signoff labels every converter figure "schematic" because the blocks around the
        # drawn slice are schematics, so the source column says what was simulated
        line["status"] = f"{verdict}{stretch}"
        line["value"] = value
        lines.append(line)
    return lines


def rst_text(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def write_rows(path, run_folder, lines, not_drawn):
    out = [f".. Generated by scripts/plot_datasheet.py from {run_folder}, do not edit.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit", "Worst", "Corner", "Source", "Status"]
    cells = [header] + [[f"``{line['name']}``", line["limit"], line["worst"], line["where"], line["source"],
                         line["status"]] for line in lines]
    for row in cells:
        out.append(f"   * - {row[0]}")
        for cell in row[1:]:
            out.append(f"     - {rst_text(cell)}" if cell else "     -")
    if not_drawn:
        out += ["", "Plots not drawn:", ""]
        out += [f"- ``{name}``: {rst_text(reason)}" for name, reason in not_drawn]
    path.write_text("\n".join(out) + "\n")


# Readers of the plots' records

def ramp_record(spec_folder, corners):
    """Inputs and codes of the slow ramp at tt, read as the ramp bench reads them."""
    if "tt" not in corners:
        raise InputError("the limits name no tt corner for the ramp's supply")
    record = spec_folder / "ramp" / "tt" / "ramp.txt"
    if not record.is_file():
        raise InputError(f"{record} is missing")
    vdd = corners["tt"]
    time, columns = read_columns(record, 9)
    clock, vdiff, bits = columns[:, 0], columns[:, 1], columns[:, 2:7]
    try:
        held, codes = sampled_codes(time, clock, bits, vdd / 2, PERIOD, START)
        dnl = ramp_dnl(codes)
    except MeasurementError as error:
        raise InputError(f"{record}: {error}") from None
    inputs = np.interp(held, time, vdiff)
    return {"inputs_v": inputs, "codes": codes, "dnl": dnl}


def read_codes(path):
    """Tone bin and codes of a codes.txt: a line of text, then one line of 128 codes."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 2:
        raise InputError(f"{path}: {len(lines)} lines, a text line and a line of codes expected")
    match = re.search(r"tone in bin (\d+)", lines[0])
    signal_bin = int(match.group(1)) if match else SIGNAL_BIN
    codes = np.array([whole_number(field, path, lines[1]) for field in lines[1].split()])
    if codes.size != SAMPLES:
        raise InputError(f"{path}: {codes.size} codes, {SAMPLES} expected")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise InputError(f"{path}: codes outside 0 to {CODES - 1}")
    return signal_bin, codes


def spectrum_dbfs(codes):
    """Bins 1 to N/2 and their power against a full-scale sine of 16 codes amplitude."""
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / count
    if count % 2 == 0:
        amplitude[-1] /= 2
    bins = np.arange(1, amplitude.size)
    # exact zeros of ideal codes land on the floor
    power = 20 * np.log10(np.maximum(amplitude[1:] / FULL_SCALE_CODES, 1e-9))
    return bins, power


def sine_spectra(spec_folder, corners):
    folder = spec_folder / "agree" / "tt"
    transistor_bin, transistor = read_codes(folder / "codes.txt")
    model_bin, model = read_codes(folder / "model_codes.txt")
    if model_bin != transistor_bin:
        raise InputError(f"{folder}: model tone in bin {model_bin}, transistor tone in bin {transistor_bin}")
    try:
        sndr = coherent_sndr_db(transistor, transistor_bin), coherent_sndr_db(model, model_bin)
    except MeasurementError as error:
        raise InputError(f"{folder}: {error}") from None
    return {"bin": transistor_bin, "transistor": (spectrum_dbfs(transistor), sndr[0]),
            "model": (spectrum_dbfs(model), sndr[1])}


def corner_order(names, corners):
    known = [name for name in corners if name in names]
    return known + sorted(name for name in names if name not in corners)


def read_duty(path):
    """duty_00 .. duty_15 of a duty run.log, in percent, by trim code."""
    duty = {}
    for line in read_text(path).splitlines():
        if not re.match(r"duty_\d\d\b", line):
            continue
        match = re.fullmatch(r"duty_(\d\d) = (\S+)\s*", line)
        if not match:
            raise InputError(f"{path}: unreadable line {line!r}")
        duty[int(match.group(1))] = number(match.group(2), path, line)
    missing = [code for code in range(TRIM_CODES) if code not in duty]
    if missing:
        raise InputError(f"{path}: no duty_{missing[0]:02d}")
    if len(duty) != TRIM_CODES:
        raise InputError(f"{path}: trim codes beyond {TRIM_CODES - 1}")
    return [duty[code] for code in range(TRIM_CODES)]


def duty_curves(spec_folder, corners):
    folder = spec_folder / "duty"
    names = [path.name for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if not names:
        raise InputError(f"{folder} holds no corner")
    return {name: read_duty(folder / name / "run.log") for name in corner_order(names, corners)}


def read_trim_search(path):
    """SNDR of each trim code from trim_search.txt lines of code and SNDR in dB."""
    table = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{path}: unreadable line {line!r}")
        code = whole_number(fields[0], path, line)
        if code in table or not 0 <= code < TRIM_CODES:
            raise InputError(f"{path}: repeated or unknown trim code in {line!r}")
        table[code] = number(fields[1], path, line)
    if len(table) != TRIM_CODES:
        raise InputError(f"{path}: {len(table)} trim codes, {TRIM_CODES} expected")
    return [table[code] for code in range(TRIM_CODES)]


def chosen_code(path):
    """trim_code of a command.log, or None where the log has no such line."""
    if not path.is_file():
        return None
    code = None
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"trim_code = (\S+)\s*", line)
        if match:
            code = whole_number(match.group(1), path, line)
    if code is not None and not 0 <= code < TRIM_CODES:
        raise InputError(f"{path}: trim code {code} outside 0 to {TRIM_CODES - 1}")
    return code


def model_sweeps(spec_folder, corners):
    folder = spec_folder / "model"
    suffix = "_sample_1"
    found = {}
    if folder.is_dir():
        found = {path.name[:-len(suffix)]: path for path in folder.iterdir()
                 if path.is_dir() and path.name.endswith(suffix)}
    if not found:
        raise InputError(f"{folder} holds no corner folder ending in {suffix}")
    return {name: (read_trim_search(found[name] / "trim_search.txt"), chosen_code(found[name] / "command.log"))
            for name in corner_order(list(found), corners)}


FIT = re.compile(r"# fit tau (\S+) s intercept (\S+) s memory (\S+) V sr_delay (\S+) s\s*")


def read_decision_points(path):
    """Timed decisions as (input V, same sign, latch s) and the regeneration fit."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != ["input_v", "same_sign", "latch_s"]:
        raise InputError(f"{path}: no header line input_v same_sign latch_s")
    points = []
    fit = None
    for line in lines[1:]:
        if line.startswith("#"):
            match = FIT.fullmatch(line)
            if not match or fit is not None:
                raise InputError(f"{path}: unreadable or repeated fit line {line!r}")
            tau, intercept, memory, sr_delay = (number(text, path, line) for text in match.groups())
            fit = {"tau_s": tau, "intercept_s": intercept, "memory_v": memory, "sr_delay_s": sr_delay}
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("0", "1"):
            raise InputError(f"{path}: unreadable line {line!r}")
        size = number(fields[0], path, line)
        if not size > 0:
            raise InputError(f"{path}: input magnitude not positive in {line!r}")
        points.append((size, fields[1] == "1", number(fields[2], path, line)))
    if fit is None:
        raise InputError(f"{path}: no fit line")
    if not points:
        raise InputError(f"{path}: no timed decision")
    if not fit["tau_s"] > 0:
        raise InputError(f"{path}: fitted tau {fit['tau_s']:g} s is not positive")
    return points, fit


def fitted_time(fit, inputs_v, same):
    """t = A - T ln(u + M) for the same sign, u - M for the opposite; NaN where undefined."""
    effective = np.asarray(inputs_v, dtype=float) + (fit["memory_v"] if same else -fit["memory_v"])
    with np.errstate(invalid="ignore", divide="ignore"):
        times = fit["intercept_s"] - fit["tau_s"] * np.log(effective)
    return np.where(effective > 0, times, np.nan)


def decision_record(spec_folder, corners):
    points, fit = read_decision_points(spec_folder / "decision" / "ss_hot" / "decision_points.txt")
    return {"points": points, "fit": fit}


# Drawing

def new_figure(plt):
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def draw_ramp_transfer(plt, data, path):
    figure, axes = new_figure(plt)
    inputs_mv = 1e3 * data["inputs_v"]
    grid = np.linspace(data["inputs_v"].min(), data["inputs_v"].max(), 4001)
    axes.step(1e3 * grid, ideal_code(grid), where="post", color="0.6", linestyle="--", label="ideal")
    axes.step(inputs_mv, data["codes"], where="post", color="C0", label="tt")
    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Output code")
    axes.set_yticks(range(0, CODES, 4))
    axes.legend(loc="upper left")
    save(figure, path)
    return figure


def draw_ramp_dnl(plt, data, path):
    figure, axes = new_figure(plt)
    codes = np.arange(1, CODES - 1)
    axes.bar(codes, data["dnl"], width=0.6, color="C0")
    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_xlabel("Output code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_xlim(0, CODES - 1)
    save(figure, path)
    return figure


def draw_spectra(plt, data, path):
    figure, axes = new_figure(plt)
    megahertz = 1e-6 / (SAMPLES * PERIOD)
    for name, label, style in (("transistor", "transistors", "-"), ("model", "model", "--")):
        (bins, power), sndr = data[name]
        axes.plot(bins * megahertz, power, style, marker=".", linewidth=1,
                  label=f"{label}, SNDR {sndr:.2f} dB")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(0, 0.5e-6 / PERIOD)
    axes.legend(loc="upper left")
    save(figure, path)
    return figure


def draw_duty(plt, data, path):
    figure, axes = new_figure(plt)
    for corner, duty in data.items():
        axes.plot(range(TRIM_CODES), duty, marker="o", markersize=3, label=corner)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("CLKC duty cycle (%)")
    axes.set_xticks(range(TRIM_CODES))
    axes.legend(loc="upper left")
    save(figure, path)
    return figure


def draw_model_sndr(plt, data, path):
    figure, axes = new_figure(plt)
    for corner, (sndr, code) in data.items():
        line, = axes.plot(range(TRIM_CODES), sndr, marker="o", markersize=3, label=corner)
        if code is not None:
            axes.plot([code], [sndr[code]], marker="*", markersize=12, color=line.get_color(),
                      linestyle="none", label=f"{corner}, chosen code {code}")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Model SNDR (dB)")
    axes.set_xticks(range(TRIM_CODES))
    axes.legend(loc="lower right", fontsize="small")
    save(figure, path)
    return figure


def draw_decision(plt, data, path):
    figure, axes = new_figure(plt)
    fit = data["fit"]
    inputs = np.array([u for u, _, _ in data["points"]])
    grid = np.linspace(0.5 * inputs.min(), 1.1 * inputs.max(), 400)
    for same, label, marker in ((True, "same sign", "o"), (False, "opposite sign", "s")):
        kept = [(u, t) for u, side, t in data["points"] if side == same]
        line, = axes.plot(1e3 * grid, 1e12 * fitted_time(fit, grid, same), linewidth=1,
                          label=f"fit, {label}")
        if kept:
            u, t = np.array(kept).T
            axes.plot(1e3 * u, 1e12 * t, marker=marker, linestyle="none", color=line.get_color(),
                      label=label)
    axes.set_xlabel("Differential input (mV)")
    axes.set_ylabel("Latch decision time (ps)")
    axes.legend(loc="upper right", fontsize="small")
    save(figure, path)
    return figure


PLOTS = (
    ("ramp_transfer.png", ramp_record, draw_ramp_transfer),
    ("ramp_dnl.png", ramp_record, draw_ramp_dnl),
    ("spectra.png", sine_spectra, draw_spectra),
    ("duty.png", duty_curves, draw_duty),
    ("model_sndr.png", model_sweeps, draw_model_sndr),
    ("decision.png", decision_record, draw_decision),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--allow-missing", action="store_true",
                        help="skip a plot whose input is missing or unreadable, and say so")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--run-name", help="how the table names the run, by default its folder")
    args = parser.parse_args(argv)
    spec_folder = args.run_folder / "spec"

    try:
        corners, specs = read_limits(args.limits)
        lines = table_rows(specs, read_values(spec_folder / "values.csv"))
    except InputError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # every input before any output, so that a failing run writes nothing
    records = {}
    not_drawn = []
    cache = {}
    for name, load, _ in PLOTS:
        if load not in cache:
            try:
                cache[load] = load(spec_folder, corners)
            except (InputError, MeasurementError) as error:
                cache[load] = error
        if not isinstance(cache[load], Exception):
            records[name] = cache[load]
            continue
        if not args.allow_missing:
            print(f"plot_datasheet: {name} cannot be drawn, {cache[load]} (--allow-missing skips it)",
                  file=sys.stderr)
            return 1
        not_drawn.append((name, str(cache[load])))
        print(f"skipped {name}: {cache[load]}")

    args.out_folder.mkdir(parents=True, exist_ok=True)
    plt = None
    if records:
        try:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        except ImportError:
            # The table needs no matplotlib, so it is written with every plot listed as not drawn.
            not_drawn += [(name, MATPLOTLIB_MISSING) for name in records]
            write_rows(args.out_folder / "rows.rst", args.run_name or args.run_folder, lines, not_drawn)
            print(f"wrote {args.out_folder / 'rows.rst'}")
            print(f"plot_datasheet: no plot drawn, {MATPLOTLIB_MISSING}", file=sys.stderr)
            return 1

    for name, _, draw in PLOTS:
        if name not in records:
            continue
        path = args.out_folder / name
        figure = draw(plt, records[name], path)
        plt.close(figure)
        print(f"wrote {path}")

    write_rows(args.out_folder / "rows.rst", args.run_name or args.run_folder, lines, not_drawn)
    print(f"wrote {args.out_folder / 'rows.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
