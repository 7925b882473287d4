"""Device voltage margins over a transient, for every terminal pair of every kit device."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from letdown.measure import WaveformError

# RATINGS
# Kit Device Details, "operating voltages where SPICE models are valid"
# (vds, gate to any terminal, bulk junction forward, bulk junction reverse), magnitudes
MOS_RATINGS = {
    "nfet_01v8": (1.95, 1.95, 0.3, 1.95),
    "pfet_01v8": (1.95, 1.95, 0.1, 1.95),
    "nfet_01v8_lvt": (1.95, 1.95, 0.3, 1.95),
    "pfet_01v8_lvt": (1.95, 1.95, 0.1, 1.95),
    "pfet_01v8_hvt": (1.95, 1.95, 0.1, 1.95),
    "nfet_g5v0d10v5": (11.0, 5.5, 0.0, 5.5),
    "pfet_g5v0d10v5": (11.0, 5.5, 0.0, 5.5),
    "nfet_05v0_nvt": (5.5, 5.5, 0.3, 5.5),
}
MIM_RATING = 5.0
KIT_PREFIX = "sky130_fd_pr__"
UNRATED = ("res_high_po", "res_xhigh_po", "diode_")


@dataclass
class Device:
    name: str
    model: str
    nets: tuple


# NETLIST

def _logical_lines(path, seen=None, follow_absolute=False):
    """Lines of a deck with continuations joined, following its relative .include files."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
            continue
        lines.append(line.strip())
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            # the kit's model files hold no design devices
            if follow_absolute or "libs.tech" not in Path(target).parts:
                result.extend(_logical_lines(path.parent / target, seen, follow_absolute))
            continue
        result.append(line)
    return result


def _split_instance(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[:-1], nodes[-1].lower()


def parse_deck(path, follow_absolute=False):
    """Top-level instance lines and subcircuit bodies of a deck."""
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in _logical_lines(path, follow_absolute=follow_absolute):
        words = line.split()
        key = words[0].lower()
        if key == ".control":
            in_control = True
        elif key == ".endc":
            in_control = False
        elif in_control:
            continue
        elif key == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if current is None:
                raise WaveformError(f"{path}: .ends without .subckt")
            subckts[current[0]] = current
            current = None
        elif key[0] == "x":
            (current[2] if current else top).append(words)
    if current is not None:
        raise WaveformError(f"{path}: .subckt {current[0]} is not closed")
    return top, subckts


def flatten(path, follow_absolute=False):
    """Every kit device of the deck, with its nets named as ngspice names them."""
    top, subckts = parse_deck(path, follow_absolute)
    devices = []

    def visit(instances, prefix, netmap):
        for words in instances:
            nodes, model = _split_instance(words)
            name = prefix + words[0].lower()
            nets = tuple(netmap.get(n.lower(), prefix + n.lower()) if n != "0" else "0" for n in nodes)
            if model.startswith(KIT_PREFIX):
                devices.append(Device(name, model[len(KIT_PREFIX):], nets))
            elif model in subckts:
                _, ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise WaveformError(f"{name}: {len(nets)} nets for {len(ports)} ports of {model}")
                visit(body, name + ".", dict(zip(ports, nets)))
            else:
                raise WaveformError(f"{name}: unknown subcircuit {model}")

    visit(top, "", {})
    return devices


# SIMULATOR RESOLUTION
# ngspice defaults, taken where the deck sets no option
DEFAULT_RELTOL, DEFAULT_VNTOL = 1e-3, 1e-6


def tolerances(path):
    """(reltol, vntol) from the .option lines of a deck and its relative includes."""
    found = {"reltol": DEFAULT_RELTOL, "vntol": DEFAULT_VNTOL}
    for line in _logical_lines(path):
        words = line.replace(",", " ").split()
        if words[0].lower() not in (".option", ".options", ".opt"):
            continue
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key.lower() in found and value:
                try:
                    found[key.lower()] = float(value)
                except ValueError:
                    raise WaveformError(f"{path}: unparsed option {word}") from None
    return found["reltol"], found["vntol"]


# MARGINS

def _voltage(waves, net):
    if net == "0":
        return 0.0
    for key in (net, f"v({net})"):
        if key in waves:
            return waves[key]
    raise WaveformError(f"no voltage saved for net {net}")


def device_margin(device, waves, reltol=0.0, vntol=0.0):
    """Least margin of one device over the run, with the terminal pair that sets it.

    Each terminal voltage is known to reltol times its magnitude plus vntol, and a pair's margin
    is widened by the resolution of its two terminals and nothing more.
    """
    v = [_voltage(waves, net) for net in device.nets]
    slack = [reltol * np.abs(x) + vntol for x in v]
    checks = []
    if device.model in MOS_RATINGS:
        vds_max, vg_max, forward, reverse = MOS_RATINGS[device.model]
        drain, gate, source, bulk = v
        s_drain, s_gate, s_source, s_bulk = slack
        sign = 1.0 if device.model.startswith("n") else -1.0
        checks.append(("ds", vds_max - np.abs(drain - source) + s_drain + s_source))
        for other, s_other, label in ((drain, s_drain, "gd"), (source, s_source, "gs"), (bulk, s_bulk, "gb")):
            checks.append((label, vg_max - np.abs(gate - other) + s_gate + s_other))
        for side, s_side, label in ((source, s_source, "bs"), (drain, s_drain, "bd")):
            junction = sign * (bulk - side)
            checks.append((label + " forward", forward - junction + s_bulk + s_side))
            checks.append((label + " reverse", reverse + junction + s_bulk + s_side))
    elif device.model.startswith("cap_mim"):
        checks.append(("plates", MIM_RATING - np.abs(v[0] - v[1]) + slack[0] + slack[1]))
    else:
        return None
    worst = min(checks, key=lambda item: np.min(item[1]))
    return float(np.min(worst[1])), worst[0]


def margins(devices, waves, reltol=0.0, vntol=0.0):
    """[(margin, device name, pair)] of every rated device, least first, and the skipped models."""
    rows = []
    skipped = set()
    for device in devices:
        result = device_margin(device, waves, reltol, vntol)
        if result is None:
            if not device.model.startswith(UNRATED):
                raise WaveformError(f"{device.name}: no rating known for {device.model}")
            skipped.add(device.model)
            continue
        rows.append((result[0], device.name, result[1]))
    if not rows:
        raise WaveformError("no rated device in the netlist")
    rows.sort()
    return rows, sorted(skipped)


def least_margin(devices, waves, reltol=0.0, vntol=0.0):
    """(margin, device name, pair) of the device nearest its rating, and the skipped models."""
    rows, skipped = margins(devices, waves, reltol, vntol)
    return rows[0], skipped


def report(deck, waves, worst=5, within="", start=None):
    """Print margin_v, the counts below zero and the worst devices of one run.

    Only devices whose names start with 'within' are rated, so a bench's own devices can be left out,
    and only samples from 'start' on, so a bench's own preset can be.
    """
    reltol, vntol = tolerances(deck)
    if start is not None:
        if "time" not in waves or waves["time"][-1] <= start:
            raise WaveformError(f"no samples after {start:g} s to rate")
        keep = waves["time"] >= start
        waves = {name: value[keep] for name, value in waves.items()}
    devices = [device for device in flatten(deck) if device.name.startswith(within)]
    rows, skipped = margins(devices, waves, reltol, vntol)
    values = np.array([row[0] for row in rows])
    since = "" if start is None else f" from {start * 1e6:g} us"
    print(f"margins read{since} to reltol {reltol:g} and vntol {vntol:g}; not rated here: {', '.join(skipped) or 'none'}")
    for margin, name, pair in rows[:worst]:
        print(f"  {name} ({pair}): {margin:.4g} V")
    print(f"margin_v = {values[0]:.6g}")
    print(f"devices_rated = {len(values)}")
    print(f"devices_below_zero = {int(np.sum(values < 0))}")
    print(f"devices_below_10mv = {int(np.sum(values < -0.01))}")
    print(f"devices_below_100mv = {int(np.sum(values < -0.1))}")
    return float(values[0])


def main(argv):
    import argparse
    from letdown.measure import read_raw
    parser = argparse.ArgumentParser(prog="python3 -m letdown.ratings")
    parser.add_argument("deck")
    parser.add_argument("raw")
    parser.add_argument("--case", help="label printed as rating_case, with each cell's name added")
    parser.add_argument("--within", action="append", default=[], help="rate one cell's devices (repeatable)")
    parser.add_argument("--start", type=float, help="rate from this time on, in seconds")
    args = parser.parse_args(argv[1:])
    try:
        waves = read_raw(args.raw)
        for cell in args.within or [""]:
            if args.case:
                label = f"{args.case}_{cell.strip('.')}" if cell else args.case
                print(f"rating_case = {label}", flush=True)
            report(Path(args.deck), waves, within=cell, start=args.start)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
