"""Device voltage margins over a transient, for every terminal pair of every kit device."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from letdown.measure import WaveformError

# RATINGS
# Kit Device Details, "operating voltages where SPICE models are valid"
# (vds, gate to any terminal, bulk junction forward, bulk junction reverse), magnitudes
MOS_RATINGS = {
    "nfet_01v8": (1.95, 1.95, 0.3, 1.95),
    "pfet_01v8": (1.95, 1.95, 0.3, 1.95),
    "nfet_01v8_lvt": (1.95, 1.95, 0.3, 1.95),
    "pfet_01v8_lvt": (1.95, 1.95, 0.3, 1.95),
    "pfet_01v8_hvt": (1.95, 1.95, 0.3, 1.95),
    "nfet_g5v0d10v5": (11.0, 5.5, 0.0, 5.5),
    "pfet_g5v0d10v5": (11.0, 5.5, 0.0, 5.5),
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
            # the kit's files are absolute paths and hold no design devices
            if follow_absolute or not Path(target).is_absolute():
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


# MARGINS

def _voltage(waves, net):
    if net == "0":
        return 0.0
    for key in (net, f"v({net})"):
        if key in waves:
            return waves[key]
    raise WaveformError(f"no voltage saved for net {net}")


def device_margin(device, waves):
    """Least margin of one device over the run, with the terminal pair that sets it."""
    v = [_voltage(waves, net) for net in device.nets]
    checks = []
    if device.model in MOS_RATINGS:
        vds_max, vg_max, forward, reverse = MOS_RATINGS[device.model]
        drain, gate, source, bulk = v
        sign = 1.0 if device.model.startswith("n") else -1.0
        checks.append(("ds", vds_max - np.abs(drain - source)))
        for other, label in ((drain, "gd"), (source, "gs"), (bulk, "gb")):
            checks.append((label, vg_max - np.abs(gate - other)))
        for side, label in ((source, "bs"), (drain, "bd")):
            junction = sign * (bulk - side)
            checks.append((label + " forward", forward - junction))
            checks.append((label + " reverse", reverse + junction))
    elif device.model.startswith("cap_mim"):
        checks.append(("plates", MIM_RATING - np.abs(v[0] - v[1])))
    else:
        return None
    worst = min(checks, key=lambda item: np.min(item[1]))
    return float(np.min(worst[1])), worst[0]


def least_margin(devices, waves):
    """(margin, device name, pair) of the device nearest its rating, and the skipped models."""
    best = None
    skipped = set()
    for device in devices:
        result = device_margin(device, waves)
        if result is None:
            if not device.model.startswith(UNRATED):
                raise WaveformError(f"{device.name}: no rating known for {device.model}")
            skipped.add(device.model)
            continue
        if best is None or result[0] < best[0]:
            best = (result[0], device.name, result[1])
    if best is None:
        raise WaveformError("no rated device in the netlist")
    return best, sorted(skipped)
