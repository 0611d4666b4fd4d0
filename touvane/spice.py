"""Decks of the command benches: filled in, run by ngspice, their printed figures read back."""

import os
import re
import subprocess
from pathlib import Path

from touvane.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"\berror\b|timestep too small|Message: Warning", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(?:(?:const|tran\d+|op\d+|ac\d+|noise\d+)\.)?([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def condition_lines(vdd=None, temp=None):
    """Cards that move a deck off its corner's supply or temperature after the header."""
    lines = []
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines)


def fill(template, folder, name, vdd=None, temp=None, **fields):
    """Writes the deck NAME.sp into folder from a template under benches/."""
    text = (ROOT / "benches" / template).read_text()
    values = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
              "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": str(ROOT),
              "CONDITION": condition_lines(vdd, temp)}
    values.update(fields)

    # longest names first, so a field never replaces the start of a longer one
    for key in sorted(values, key=len, reverse=True):
        text = text.replace(f"${key}", values[key])
    if re.search(r"\$[A-Z][A-Z_]+\b", text):
        raise MeasurementError(f"{template}: a field was left unfilled")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


def start(deck):
    """Starts ngspice on a deck in its folder, for a run that goes on beside other work."""
    deck = Path(deck)
    output = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                               stderr=subprocess.STDOUT)
    return process, output


def finish(deck, process, output):
    """Waits for a started run and returns its log; any ngspice error raises."""
    process.wait()
    output.close()
    log = Path(deck).with_suffix(".log")
    text = log.read_text(errors="replace")
    if process.returncode != 0 or FAILURE.search(text):
        raise MeasurementError(f"ngspice failed, see {log}")
    return text


def run(deck):
    """Runs a deck in its folder and returns the log; any ngspice error raises."""
    return finish(deck, *start(deck))


def nodeset(written, deck_file):
    """Turns the node voltages that wrnodev wrote into .nodeset cards of a deck of its own."""
    if not Path(written).is_file():
        raise MeasurementError(f"{written}: ngspice wrote no node voltages")
    cards = []
    for line in Path(written).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if not line.startswith(".ic "):
            raise MeasurementError(f"{written}: unreadable line: {line.strip()}")
        cards.append(".nodeset " + line[len(".ic "):])
    if not cards:
        raise MeasurementError(f"{written}: no node voltages")
    Path(deck_file).write_text("\n".join(cards) + "\n")


def figures(text, names):
    """The last printed value of each name; a missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"unreadable figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("the deck printed no " + ", ".join(missing))
    return found


def from_bench(bench_deck, folder, name, vdd=None, temp=None):
    """A plain deck bench of the project, made runnable by a command at a condition of its own."""
    lines = (ROOT / "benches" / bench_deck).read_text().splitlines()
    head = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))

    # the condition follows the deck's own includes, because the last .temp and .param win
    text = "\n".join(head) + "\n" + body
    text = text.replace("\n.control", "\n" + condition_lines(vdd, temp) + "\n.control", 1)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck
