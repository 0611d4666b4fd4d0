"""Capacitance balance of the slice's matched pairs, from Magic's flat netlist."""

import argparse
import re
from collections import defaultdict

PAIRS = [("XP", "XM"), ("IP", "IM"), ("PP", "PN"), ("INP", "INN")]
SWITCHING = ["CLKC", "PW", "LT", "CLKD", "CLKB", "E1", "E2", "TS", "TAIL"]
# Each net's image in the mirror, beyond the pairs themselves. IM is driven
# from PP and IP from PN, so PP is XM's side and PN is XP's.
MIRROR = {"XP": "XM", "IP": "IM", "PN": "PP", "INP": "INN", "REFP": "REFN", "S1": "S2", "NP": "NM",
          "SB": "RB", "G1": "G2", "H1": "H2", "Q": "QB"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([afpn]?)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def couplings(path):
    # Cw lines are wire capacitance between two nets, or to a port
    between = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) >= 4 and words[0].upper().startswith("C"):
                a, b = sorted((words[1].upper(), words[2].upper()))
                between[a, b] += farads(words[3]) * 1e15
    if not between:
        raise ValueError(f"no wire capacitance in {path}")
    return between


def coupling(between, a, b):
    return between.get(tuple(sorted((a, b))), 0.0)


def total(between, net):
    return sum(value for pair, value in between.items() if net in pair and pair[0] != pair[1])


def report(path, worst):
    between = couplings(path)
    print("| Pair | Wiring (fF) | Imbalance (fF) |")
    print("|---|---|---|")
    for a, b in PAIRS:
        ca, cb = total(between, a), total(between, b)
        if not (ca > 0 and cb > 0):
            raise ValueError(f"no wire capacitance on {a if not ca > 0 else b}")
        print("| %s / %s | %.3f / %.3f | %+.3f |" % (a, b, ca, cb, ca - cb))
    print()
    print("| Line | " + " | ".join("%s / %s" % pair for pair in PAIRS) + " |")
    print("|---" * (len(PAIRS) + 1) + "|")
    for line in SWITCHING:
        cells = []
        for a, b in PAIRS:
            ca, cb = coupling(between, line, a), coupling(between, line, b)
            cells.append("%.3f / %.3f" % (ca, cb))
        print("| %s | %s |" % (line, " | ".join(cells)))
    # every other coupling of a pair member against its mirror image
    differences = {}
    for (a, b), value in between.items():
        if a not in MIRROR and b not in MIRROR:
            continue
        image = tuple(sorted((MIRROR.get(a, a), MIRROR.get(b, b))))
        if image == (a, b) or image in differences or (a, b) in differences:
            continue
        differences[a, b] = (value, image, coupling(between, *image))
    ranked = sorted(differences.items(), key=lambda item: -abs(item[1][0] - item[1][2]))
    print()
    print("| Coupling | Mirror image | Difference (fF) |")
    print("|---|---|---|")
    for (a, b), (value, image, mirrored) in ranked[:worst]:
        print("| %s-%s %.3f | %s-%s %.3f | %+.3f |" % (a, b, value, image[0], image[1], mirrored, value - mirrored))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/slice.spice")
    parser.add_argument("--worst", type=int, default=10, help="mirrored couplings listed")
    arguments = parser.parse_args()
    report(arguments.netlist, arguments.worst)


if __name__ == "__main__":
    main()
