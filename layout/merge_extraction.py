"""Merge Magic's per-finger MOS devices into one device per terminal set."""

import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MOS_MODEL = re.compile(r"__(n|p)fet_")


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Pins, model and parameters of an X line for a kit MOS, or None for anything else."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    words = [f for f in fields[1:] if "=" not in f]
    if len(words) != 5 or not MOS_MODEL.search(words[4]):
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            parameters[key.lower()] = value(text)
    if "m" in parameters and parameters["m"] != 1:
        raise ValueError(f"m= on an extracted device: {line}")
    drain, gate, source, bulk, model = words
    return drain, gate, source, bulk, model, parameters


# JUNCTIONS
# Magic gives every finger its share of the diffusion that it touches, and also gives one device
# on some nets (a dummy finger) that whole net's diffusion. Summing both counted those nets twice,
# so each net's area and perimeter are taken once and then shared out over its finger terminals.
WHOLE_NET_FACTOR = 20.0


def net_total(values):
    """A net's junction total from the figures of its finger terminals."""
    nonzero = sorted(v for v in values if v > 0)
    if not nonzero:
        return 0.0
    median = nonzero[len(nonzero) // 2]
    whole = [v for v in nonzero if v > WHOLE_NET_FACTOR * median]
    return max(whole) if whole else sum(nonzero)


def merge(text):
    """Return the netlist with every group of parallel MOS fingers as one device."""
    groups = {}
    order = []
    body = []
    terminals = {}
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            body.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device

        # orient every finger of a group the same way, with its junctions
        if source < drain:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
            parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
        key = (model, drain, gate, source, bulk, round(parameters["l"], 6))
        if key not in groups:
            groups[key] = {"w": 0.0, "nf": 0, "fingers": 0}
            order.append(key)
        total = groups[key]
        total["w"] += parameters.get("w", 0.0)
        total["nf"] += int(round(parameters.get("nf", 1)))
        total["fingers"] += 1
        for net, side in ((drain, "d"), (source, "s")):
            areas, perimeters = terminals.setdefault(net, ([], []))
            areas.append(parameters.get("a" + side, 0.0))
            perimeters.append(parameters.get("p" + side, 0.0))

    # each terminal's share of its net
    share = {net: (net_total(a) / len(a), net_total(p) / len(p)) for net, (a, p) in terminals.items()}

    devices = []
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, length = key
        total = groups[key]
        ad, pd = (total["fingers"] * x for x in share[drain])
        as_, ps = (total["fingers"] * x for x in share[source])
        devices.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length:.6g}"
            f" nf={total['nf']} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")

    # devices go right after the .subckt line, capacitors and the rest keep their places
    out = []
    placed = False
    for line in body:
        out.append(line)
        if not placed and line.lower().startswith(".subckt"):
            out.extend(devices)
            placed = True
    if not placed:
        raise ValueError("no .subckt line in the extracted netlist")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_extraction.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    target.write_text(merge(source.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
