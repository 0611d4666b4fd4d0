"""Magic's extraction of the slice with each device's fingers merged into one instance."""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# the kit's diffusion widths beside a gate, outer and between fingers (z1 and z2 of its models)
OUTER_DIFFUSION = 0.34e-6
INNER_DIFFUSION = 0.38e-6


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    # SPICE continuation lines start with a plus
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    model = next((word for word in words if word in MOS_MODELS), None)
    if model is None:
        return None
    position = words.index(model)
    if position != 5:
        raise ValueError(f"unexpected transistor line: {line}")
    drain, gate, source, bulk = words[1:5]
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        params[key] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"transistor without {key}: {line}")
    return dict(name=words[0], model=model, d=drain, g=gate, s=source, b=bulk, params=params)


def merge(devices):
    # Magic writes every finger as a device of its own, 81 transistors where the schematic
    # has 53, and each costs a PSP evaluation at every iteration of the converter's runs.
    # The fingers of one device share gate, bulk and the pair of diffusion nets, so they go
    # back into one device with ng fingers and the areas and perimeters summed net by net.
    # Dummies with every terminal on one net carry no current and no charge and are left out.
    groups = OrderedDict()
    for device in devices:
        if len({device["d"], device["g"], device["s"], device["b"]}) == 1:
            continue
        key = (device["model"], device["params"]["l"], device["g"], device["b"],
               frozenset((device["d"], device["s"])), device["params"].get("ng", "1"))
        groups.setdefault(key, []).append(device)

    merged = []
    for group in groups.values():
        first = group[0]
        drain, source = first["d"], first["s"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        width = 0.0
        fingers = 0
        for device in group:
            params = device["params"]
            width += value(params["w"])
            fingers += int(params.get("ng", "1"))

            # areas follow the net, whichever end Magic called the drain
            if device["d"] == drain or drain == source:
                area[drain] += value(params["ad"])
                perimeter[drain] += value(params["pd"])
                area[source] += value(params["as"])
                perimeter[source] += value(params["ps"])
            else:
                area[drain] += value(params["as"])
                perimeter[drain] += value(params["ps"])
                area[source] += value(params["ad"])
                perimeter[source] += value(params["pd"])

        if drain == source:
            # Magic gives a device whose drain and source are one net the diffusion of the
            # whole strap that joins them, several times what its fingers draw. Such a device
            # (a Miller dummy) takes the drawn strips instead, outer and inner, half to each end.
            finger_width = width / fingers
            strips = 2 * OUTER_DIFFUSION + (fingers - 1) * INNER_DIFFUSION
            drawn_area = finger_width * strips
            drawn_perimeter = 2 * ((fingers + 1) * finger_width + strips)
            drain_area, source_area = drawn_area / 2, drawn_area / 2
            drain_perimeter, source_perimeter = drawn_perimeter / 2, drawn_perimeter / 2
        else:
            drain_area, source_area = area[drain], area[source]
            drain_perimeter, source_perimeter = perimeter[drain], perimeter[source]
        extra = " ".join(f"{key}={text}" for key, text in first["params"].items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        merged.append(
            f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} "
            f"ad={drain_area:.6g} pd={drain_perimeter:.6g} as={source_area:.6g} "
            f"ps={source_perimeter:.6g} w={width:.6g} l={first['params']['l']} ng={fingers} {extra}"
        )
    return merged


def main(source_path, target_path):
    with open(source_path) as handle:
        lines = joined_lines(handle.read())

    out = []
    devices = []
    device_slot = None
    count = 0
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            if line.lower().startswith(".ends") and devices:
                out[device_slot:device_slot] = merge(devices)
                devices = []
            out.append(line)
            continue
        if not devices:
            device_slot = len(out)
        devices.append(device)
        count += 1
    if devices:
        raise ValueError("transistors after the last .ends")
    if count == 0:
        raise ValueError(f"no transistors in {source_path}")

    with open(target_path, "w") as handle:
        handle.write("* generated by scripts/merge_fingers.py from Magic's extraction, do not edit\n")
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
