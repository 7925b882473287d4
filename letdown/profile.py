"""Record the activity profile with the behavioural model at each corner.

usage: python3 -m letdown.profile PROFILE.toml PLOT.png TABLE.rst PARAMETERS.json [PARAMETERS.json ...]
"""

import sys
import tomllib
from pathlib import Path

import numpy as np

from letdown.datasheet import list_table
from letdown.model import (BACKGROUND_LOAD, Model, ModelError, Parameters, Piecewise, burst_load)

WINDOW_LOW, WINDOW_HIGH = 1.62, 1.98


def read_profile(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such profile")
    try:
        profile = tomllib.loads(path.read_text())
        return {
            "stop": profile["duration_us"] * 1e-6, "vin": float(profile["vin"]),
            "background": profile["background_ma"] * 1e-3,
            "sampling": profile["sampling"], "processing": profile["processing"], "radio": profile["radio"],
        }
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a profile ({error})") from None


def waveforms(profile):
    """The load current and VIN of the profile as piecewise-linear waves."""
    background = profile["background"]
    events = []

    sampling = profile["sampling"]
    edge, width, level = sampling["edge_ns"] * 1e-9, sampling["width_us"] * 1e-6, sampling["load_ma"] * 1e-3
    for start in sampling["start_us"]:
        events.append((start * 1e-6, [(0, 0), (edge, level), (width - edge, level), (width, 0)]))

    radio = profile["radio"]
    start, width, edge = radio["start_us"] * 1e-6, radio["width_us"] * 1e-6, radio["edge_us"] * 1e-6
    events.append((start, [(0, 0), (edge, radio["load_ma"] * 1e-3), (width - edge, radio["load_ma"] * 1e-3),
                           (width, 0)]))

    times, values = [0.0], [background]
    for begin, shape in sorted(events):
        for offset, extra in shape:
            times.append(begin + offset)
            values.append(background + extra)

    burst = burst_load(profile["processing"]["start_us"] * 1e-6, pulses=profile["processing"]["pulses"],
                       background=0.0)
    merged = sorted(set(times) | set(burst.times))
    load = Piecewise(times, values)
    total = Piecewise(merged, [load(t) + burst(t) for t in merged])

    vin = profile["vin"]
    sag = vin - radio["sag_v"]
    supply = Piecewise([0.0, start, start + edge, start + width - edge, start + width],
                       [vin, vin, sag, sag, vin])
    return total, supply


def record(parameters, profile):
    load, supply = waveforms(profile)
    model = Model(parameters)
    trace = model.run(0.0, profile["stop"], load, supply, record_every=4)
    time = np.array(trace.time)
    vout = np.array(trace.vout)
    ivin = np.array(trace.ivin)
    vin = np.array([supply(t) for t in time])
    current = np.array([load(t) for t in time])
    outside = (vout < WINDOW_LOW) | (vout > WINDOW_HIGH)
    steps = np.diff(time)
    output_power = np.sum(steps * (vout * current)[1:])
    input_power = np.sum(steps * (vin * ivin)[1:])
    return {
        "vout_min": float(vout.min()), "vout_max": float(vout.max()),
        "time_outside_us": 1e6 * float(np.sum(steps[outside[1:]])),
        "ivin_mean_ua": 1e6 * float(np.sum(steps * ivin[1:]) / (time[-1] - time[0])),
        "efficiency": float(output_power / input_power),
    }, (time, vout, vin, current)


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    for corner, (time, vout, vin, current) in curves.items():
        top.plot(1e6 * time, vout, linewidth=0.6, label=corner)
    time, _, vin, current = next(iter(curves.values()))
    middle.plot(1e6 * time, vin, color="black", linewidth=0.8)
    bottom.plot(1e6 * time, 1e3 * current, color="black", linewidth=0.5)
    top.axhline(WINDOW_LOW, color="grey", linestyle=":")
    top.set_ylabel("VOUT (V)")
    top.legend(loc="lower right", fontsize=8)
    middle.set_ylabel("VIN (V)")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    top.set_title("Activity profile, behavioural model")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def table(results, source):
    header = ["Corner", "VOUT min (V)", "VOUT max (V)", "Time outside (us)", "Mean VIN current (uA)",
              "Efficiency"]
    rows = [[corner, f"{f['vout_min']:.4f}", f"{f['vout_max']:.4f}", f"{f['time_outside_us']:.1f}",
             f"{f['ivin_mean_ua']:.0f}", f"{f['efficiency']:.3f}"] for corner, f in results.items()]
    return list_table("letdown.profile", source, header, rows)


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        profile = read_profile(argv[1])
        curves, results = {}, {}
        for path in argv[4:]:
            parameters = Parameters.from_json(path)
            results[parameters.corner], curves[parameters.corner] = record(parameters, profile)
            print(parameters.corner + ": " + ", ".join(f"{name} = {value:.6g}"
                                                      for name, value in results[parameters.corner].items()))
    except ModelError as error:
        print(f"error: profile: {error}", file=sys.stderr)
        return 1
    plot(curves, argv[2])
    source = Path(argv[4]).parent.parent.as_posix()
    Path(argv[3]).write_text(table(results, source[source.find("build/"):] if "build/" in source else source))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
