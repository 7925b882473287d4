"""The datasheet's curves, each from a named run.

usage:
  python3 -m letdown.plot BURST_DAT OUTPUT_PNG                 VOUT and VG through the burst
  python3 -m letdown.plot startup RUN_SPEC OUTPUT_PNG          start-up at 2.7 and 3.6 V, typical
  python3 -m letdown.plot load OUTPUT_PNG PARAMETERS.json...   settled VOUT against DC load, model
  python3 -m letdown.plot supply RUN_SPEC OUTPUT_PNG PARAMETERS.json...
                                                               static VOUT against VIN
RUN_SPEC is the spec folder of a signoff run, such as build/signoff/letdown_rail/spec.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from letdown import measure
from letdown.datasheet import OWN_VDD
from letdown.model import BACKGROUND_LOAD, Core, ModelError, Parameters

WINDOW = (1.62, 1.98)
ENLARGED_PULSE = 7.96e-6


def window_lines(axes):
    for level in WINDOW:
        axes.axhline(level, color="red", linewidth=0.8, linestyle="--")


def plot_burst(source, target, title="VOUT through the burst, typical corner"):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time")
    vout = measure.column(waves, "v(vout)")
    figure = plt.figure(figsize=(7, 5.5))
    top = figure.add_subplot(3, 1, 1)
    top.plot(1e6 * time, vout, linewidth=0.6)
    window_lines(top)
    top.set_ylabel("VOUT (V)")
    top.set_title(title)
    middle = figure.add_subplot(3, 1, 2, sharex=top)
    middle.plot(1e6 * time, measure.column(waves, "v(xdut.vg)"), linewidth=0.6, color="tab:green")
    middle.set_ylabel("VG (V)")
    middle.set_xlabel("time (us)")

    # ONE PULSE
    bottom = figure.add_subplot(3, 1, 3)
    inside = (time > ENLARGED_PULSE - 5e-9) & (time < ENLARGED_PULSE + 25e-9)
    bottom.plot(1e9 * (time[inside] - ENLARGED_PULSE), vout[inside], linewidth=0.8, marker=".", markersize=2)
    bottom.set_ylabel("VOUT (V)")
    bottom.set_xlabel(f"time from {1e6 * ENLARGED_PULSE:.2f} us (ns), one 10 mA pulse")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def run_folder(spec, bench, corner, vdd, own):
    """A run's folder, named with its VIN, or by the corner alone where VIN is the corner's own."""
    names = [f"{corner}_vdd_{vdd}"] + ([corner] if vdd == own else [])
    for name in names:
        folder = Path(spec) / bench / name
        if folder.is_dir():
            return folder
    raise measure.WaveformError(f"{Path(spec) / bench}: no run at {corner}, VIN {vdd} V")


def plot_startup(spec, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for vdd in ("2.7", "3.6"):
        waves = measure.read_raw(run_folder(spec, "startup", "tt", vdd, "3.6") / "startup.raw")
        time = 1e6 * measure.column(waves, "time")
        top.plot(time, measure.column(waves, "v(vout)"), linewidth=0.7, label=f"VIN {vdd} V")
        bottom.plot(time, measure.column(waves, "v(xdut.vg)"), linewidth=0.7, label=f"VIN {vdd} V")
    window_lines(top)
    top.set_ylabel("VOUT (V)")
    top.set_title("Start-up, VIN ramped from 0 in 10 us, typical corner")
    top.legend(loc="lower right", fontsize=8)
    bottom.set_ylabel("VG (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def corner_vdd(parameters):
    return float(OWN_VDD[parameters.corner])


def plot_load(target, sources):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    loads = np.geomspace(100e-6, 10.1e-3, 40)
    for source in sources:
        parameters = Parameters.from_json(source)
        core = Core(parameters)
        vdd = corner_vdd(parameters)
        vg = core.vg_at_trip(vdd)
        axes.semilogx(1e3 * loads, [core.vout_at(vdd, vg, load) for load in loads],
                      label=f"{parameters.corner}, VIN {vdd} V")
    window_lines(axes)
    axes.set_xlabel("DC load (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Settled VOUT against DC load, behavioural model")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def static_values(spec):
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise measure.WaveformError(f"{path}: no such table")
    found = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            if row["row"] == "static_vout":
                corner, _, vdd = row["where"].partition(" vdd=")
                found.setdefault(corner, {})[float(vdd) if vdd else None] = float(row["value"])
    if not found:
        raise measure.WaveformError(f"{path}: no static_vout values")
    return found


def plot_supply(spec, target, sources):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    found = static_values(spec)
    supplies = np.linspace(2.7, 4.5, 19)
    for source in sources:
        parameters = Parameters.from_json(source)
        core = Core(parameters)
        line = axes.plot(supplies, [core.vout_at(v, core.vg_at_trip(v), BACKGROUND_LOAD) for v in supplies],
                         linewidth=0.8, label=f"{parameters.corner}, model")
        runs = found.get(parameters.corner, {})
        points = sorted((corner_vdd(parameters) if vdd is None else vdd, value) for vdd, value in runs.items())
        if points:
            axes.plot(*zip(*points), "o", color=line[0].get_color(), label=f"{parameters.corner}, transistors")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Static VOUT at 100 uA against VIN")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    try:
        if len(argv) == 3 and argv[1] not in ("startup", "load", "supply"):
            plot_burst(argv[1], argv[2])
        elif len(argv) == 4 and argv[1] == "startup":
            plot_startup(argv[2], argv[3])
        elif len(argv) >= 4 and argv[1] == "load":
            plot_load(argv[2], argv[3:])
        elif len(argv) >= 5 and argv[1] == "supply":
            plot_supply(argv[2], argv[3], argv[4:])
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (measure.WaveformError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
