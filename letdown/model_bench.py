"""The model bench: block runs at one corner, the model fitted to them, and the model against the
whole transistor circuit on the burst pattern. Run by signoff at each corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from letdown import measure, post
from letdown.model import BACKGROUND_LOAD, CLOCK_PERIOD, Core, ModelError, Parameters, burst_minimum

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SUPPLIES = ("2.7", "3.0", "3.3", "3.6", "3.9", "4.2", "4.5")
DIVIDER_RATIO = 38 / 25

# LOOP RUN TIMING
# seconds; must agree with benches/model/loop.sp
FORCED_UP, FORCED_DOWN, FREE, LOOP_STOP = 1e-6, 3e-6, 5e-6, 10e-6
STROBE_SEARCH = 2e-9


# DECKS

def deck(bench, folder, header, netlist, **params):
    """A runnable copy of one bench deck, with the corner's header and netlist and absolute paths."""
    lines = (BENCHES / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {name}={value:.6g}" for name, value in params.items()]
    path = folder / (Path(bench).stem + ".sp")
    path.write_text("\n".join(head + body) + "\n")
    return path


TIME_POINTS = []


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|aborted", text):
        raise ModelError(f"{path.name} failed, see {log}")
    TIME_POINTS.extend(int(count) for count in re.findall(r"Transient timepoints = (\d+)", text))
    return text


# BLOCK FIGURES

def follower_tables(folder):
    """ln of MN's current, the sink current and VL on the (VIN, VG, VOUT) grid."""
    log_current, sink, replica = [], [], []
    vg_grid = vout_grid = None
    for supply in SUPPLIES:
        waves = measure.read_wrdata(folder / f"follower_{supply}", ordered=False)
        vout = measure.column(waves, "v-sweep")
        vg = measure.column(waves, "v(vg)")
        outer = np.unique(vg)
        inner = vout[: len(vout) // len(outer)]
        if len(outer) * len(inner) != len(vout):
            raise ModelError(f"follower_{supply}: the sweep is not a whole grid")
        if vg_grid is None:
            vg_grid, vout_grid = outer, inner
        elif not (np.allclose(vg_grid, outer) and np.allclose(vout_grid, inner)):
            raise ModelError(f"follower_{supply}: another grid than the first supply's")
        shape = (len(outer), len(inner))
        into_sink = measure.column(waves, "i(vsense)").reshape(shape)
        current = measure.column(waves, "i(vvout)").reshape(shape) + into_sink
        log_current.append(np.log(np.maximum(current, 1e-15)))
        sink.append(into_sink)
        replica.append(measure.column(waves, "v(vl)").reshape(shape)[:, 0])
    return (np.array([float(s) for s in SUPPLIES]), vg_grid, vout_grid,
            np.array(log_current), np.array(sink), np.array(replica))


def capacitance_rows(text):
    """The AC run's rows by VOUT level: MN's current and the capacitance matrix."""
    rows = {}
    for kind, level, *values in (line.split() for line in text.splitlines()
                                 if re.match(r"(current|gate|output|supply) [\d.]+ ", line)):
        rows.setdefault(float(level), {})[kind] = [float(v) for v in values]
    table = []
    for level, row in sorted(rows.items()):
        if set(row) != {"current", "gate", "output", "supply"}:
            raise ModelError(f"capacitance row at VOUT {level} V is incomplete")
        table.append(row["current"] + row["gate"] + row["output"] + row["supply"])
    if len(table) < 2:
        raise ModelError("the capacitance run printed fewer than two rows")
    table = np.array(sorted(table))
    return {"cap_current": table[:, 0], "cgg": table[:, 1], "cgo": table[:, 2], "coo": table[:, 3],
            "cog": table[:, 4], "cgd": float(np.mean(table[:, 5])), "cod": float(np.mean(table[:, 6]))}


def strobe_samples(time, value, offset, start, stop):
    periods = np.arange(math.ceil((start - offset) / CLOCK_PERIOD), math.floor((stop - offset) / CLOCK_PERIOD))
    return np.interp(periods * CLOCK_PERIOD + offset, time, value), periods


def loop_figures(folder, static_vl):
    """Pump steps, event times, trip level, hysteresis and the VL shift from the loop run.

    static_vl maps VG to the replica's VL with its static load at the corner's VIN."""
    waves = measure.read_wrdata(folder / "loop.dat")
    time = measure.column(waves, "time")
    vg = measure.column(waves, "v(vg)")
    vl = measure.column(waves, "v(vl)")
    up = measure.column(waves, "v(up)")
    vout = measure.column(waves, "v(vout)")
    if time[-1] < LOOP_STOP * 0.999:
        raise ModelError(f"the loop run stopped at {time[-1] * 1e6:.2f} us")

    # STEP TIME
    # where VG moves fastest in each forced period
    slope = np.abs(np.gradient(vg, time))
    offsets = []
    for period in range(int(FORCED_UP / CLOCK_PERIOD) + 2, int(FREE / CLOCK_PERIOD)):
        inside = (time >= period * CLOCK_PERIOD) & (time < (period + 1) * CLOCK_PERIOD)
        offsets.append(time[inside][np.argmax(slope[inside])] - period * CLOCK_PERIOD)
    step_time = float(np.median(offsets))

    # STEPS
    # VG half a period after the step, over the forced runs less their first two periods
    settled = (step_time + CLOCK_PERIOD / 2) % CLOCK_PERIOD

    def run_of(start, stop):
        values, _ = strobe_samples(time, vg, settled, start + 2 * CLOCK_PERIOD, stop)
        return (values[-1] - values[0]) / (len(values) - 1)

    step_up = run_of(FORCED_UP, FORCED_DOWN)
    step_down = -run_of(FORCED_DOWN, FREE)

    # STROBE TIME
    # the comparator latches on the strobe's rising edge, and its decision is seen on up just after
    # phase 2 ends
    strobe = measure.column(waves, "v(clk_cmp)")
    threshold = 0.5 * float(np.median(vl))
    edges = measure.decisions(time, strobe, threshold)
    rises = [edge % CLOCK_PERIOD for edge in edges if strobe[np.searchsorted(time, edge)] > threshold]
    if not rises:
        raise ModelError("the strobe never rose")
    strobe_time = float(np.median(rises))
    flips = measure.decisions(time, up, threshold)
    flips = flips[flips > FREE]
    if len(flips) < 2:
        raise ModelError("the free-running loop reversed its decision fewer than twice")
    seen = float(np.median(flips % CLOCK_PERIOD))

    # TRIP AND HYSTERESIS
    # VL at each strobe of the free run, with the decision seen after it
    levels, periods = strobe_samples(time, vl, strobe_time, FREE + 2 * CLOCK_PERIOD, LOOP_STOP - CLOCK_PERIOD)
    decided = np.interp((periods + 1) * CLOCK_PERIOD + seen + STROBE_SEARCH, time, up) > threshold
    rising = [levels[k] for k in range(1, len(levels)) if decided[k - 1] and not decided[k]]
    falling = [levels[k] for k in range(1, len(levels)) if not decided[k - 1] and decided[k]]
    if not rising or not falling:
        raise ModelError("the free-running loop did not reverse both ways")
    high, low = float(np.mean(rising)), float(np.mean(falling))
    vg_strobe, _ = strobe_samples(time, vg, strobe_time, FREE + 2 * CLOCK_PERIOD, LOOP_STOP - CLOCK_PERIOD)
    shift = float(np.mean(levels - static_vl(vg_strobe)))

    start, stop = FREE + 2 * CLOCK_PERIOD, LOOP_STOP
    return {
        "step_up": step_up, "step_down": step_down, "step_time": step_time, "strobe_time": strobe_time,
        "vl_trip": 0.5 * (high + low), "hysteresis": max(high - low, 0.0), "vl_shift": shift,
        "vin_current": measure.mean_whole_periods(time, -measure.column(waves, "i(vin)"), start, stop),
        "vg_mean": measure.mean_whole_periods(time, vg, start, stop),
        "vout_mean": measure.mean_whole_periods(time, vout, start, stop),
    }


# RUN

def fit(folder, header, netlist, vdd, vref, corner):
    simulate(deck("model/follower.sp", folder, header, netlist))
    vin_grid, vg_grid, vout_grid, log_current, sink, replica = follower_tables(folder)
    at_supply = [float(np.interp(vdd, vin_grid, replica[:, j])) for j in range(len(vg_grid))]

    def static_vl(vg):
        return np.interp(vg, vg_grid, at_supply)

    vg_start = float(np.interp(vref * DIVIDER_RATIO, at_supply, vg_grid))
    caps = capacitance_rows(simulate(deck("model/caps.sp", folder, header, netlist, vg_start=vg_start)))
    simulate(deck("model/loop.sp", folder, header, netlist, vg_start=vg_start))
    loop = loop_figures(folder, static_vl)

    parameters = Parameters(
        vin_grid=vin_grid, vg_grid=vg_grid, vout_grid=vout_grid, log_current=log_current, sink=sink,
        replica=replica, vl_shift=loop["vl_shift"], vl_trip=loop["vl_trip"], hysteresis=loop["hysteresis"],
        step_up=loop["step_up"], step_down=loop["step_down"], strobe_time=loop["strobe_time"],
        step_time=loop["step_time"], quiescent=0.0, corner=corner, **caps)
    core = Core(parameters)
    mn = core.current(vdd, loop["vg_mean"], loop["vout_mean"])
    parameters.quiescent = loop["vin_current"] - mn
    parameters.extra = {"vg_start": vg_start, "loop_vg": loop["vg_mean"], "loop_vout": loop["vout_mean"]}
    return parameters


def transistor_burst(folder, header, netlist):
    simulate(deck("burst.sp", folder, header, netlist))
    waves = measure.read_wrdata(folder / "burst.dat")
    post.loop_state(waves, post.SETTLE_START, post.SETTLE_STOP)
    low, _ = measure.window_min_max(measure.column(waves, "time"), measure.column(waves, "v(vout)"),
                                    post.SETTLE_STOP, post.BURST_STOP)
    return low


def report(parameters, vdd, vref):
    p = parameters
    core = Core(p)
    vg = core.vg_at_trip(vdd)
    figures = {
        "step_up_mv": 1e3 * p.step_up, "step_down_mv": 1e3 * p.step_down,
        "step_time_ns": 1e9 * p.step_time, "strobe_time_ns": 1e9 * p.strobe_time,
        "vl_trip": p.vl_trip, "offset_mv": 1e3 * (p.vl_trip / DIVIDER_RATIO - vref),
        "hysteresis_mv": 1e3 * p.hysteresis, "vl_shift_mv": 1e3 * p.vl_shift,
        "vg_trip": vg, "vout_settled": core.vout_at(vdd, vg, BACKGROUND_LOAD),
        "vout_10ma": core.vout_at(vdd, vg, 10e-3 + BACKGROUND_LOAD),
        "sink_ua": 1e6 * core.sink_current(vdd, vg, 1.8),
        "cgg_pf": 1e12 * float(np.mean(p.cgg)), "cgd_pf": 1e12 * p.cgd, "cod_pf": 1e12 * p.cod,
        "cgs_low_pf": 1e12 * p.cgo[0], "cgs_high_pf": 1e12 * p.cgo[-1],
        "cout_low_pf": 1e12 * p.coo[0], "cout_high_pf": 1e12 * p.coo[-1],
        "quiescent_ua": 1e6 * p.quiescent,
    }
    for name, value in figures.items():
        post.emit(name, value)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    except (KeyError, ValueError) as error:
        print(f"error: model bench: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        parameters = fit(folder, header, netlist, vdd, vref, os.environ.get("SIGNOFF_CORNER", ""))
        parameters.to_json(folder / "model_parameters.json")
        report(parameters, vdd, vref)
        model_low, _ = burst_minimum(parameters, vdd)
        halved_low, _ = burst_minimum(parameters, vdd, step_scale=0.5)
        transistor_low = transistor_burst(folder, header, netlist)
    except (ModelError, measure.WaveformError) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1
    post.emit("model_vout_min", model_low)
    post.emit("halved_step_mv", 1e3 * abs(halved_low - model_low))
    post.emit("transistor_vout_min", transistor_low)
    post.emit("error_v", abs(model_low - transistor_low))
    post.emit("tranpoints", sum(TIME_POINTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
