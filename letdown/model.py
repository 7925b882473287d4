"""Behavioural model of letdown-rail: the follower's two nodes and the clocked gate loop.

VG and VOUT obey the charge balance of the core, with the capacitances taken from an AC block run:

    cgg dVG/dt - cog dVOUT/dt = cgd dVIN/dt + pump charge
    (coo + CL) dVOUT/dt - cgo dVG/dt = cod dVIN/dt + I_MN(VIN, VG, VOUT) - IB - I_load

Once a clock period, at the strobe, the comparator sees the replica's VL(VIN, VG) against its trip
level with its hysteresis, and the decision moves VG by one pump step at the step time of the next
period.
"""

import bisect
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 200e-9
CORE_LOAD = 50e-12
BACKGROUND_LOAD = 100e-6

# STEP CONTROL
LONGEST_STEP = 2e-9
STEP_PER_TAU = 0.3
STEPS_PER_RAMP = 10

FLOOR_CURRENT = 1e-15


class ModelError(Exception):
    """Model parameters that are missing, malformed or outside their tables."""


@dataclass
class Parameters:
    vin_grid: np.ndarray
    vg_grid: np.ndarray
    vout_grid: np.ndarray
    log_current: np.ndarray   # ln of MN's current, [vin, vg, vout]
    sink: np.ndarray          # IB on VOUT, [vin, vg, vout]
    replica: np.ndarray       # VL with its static load, [vin, vg]
    vl_shift: float           # VL moved by the switching loads of the comparator and clock
    vl_trip: float            # VL at which the comparator decides, its offset included
    hysteresis: float         # VL must pass vl_trip by half of this to reverse a decision
    step_up: float
    step_down: float
    strobe_time: float        # within the clock period
    step_time: float
    cap_current: np.ndarray   # MN current at which each capacitance row was taken
    cgg: np.ndarray
    cog: np.ndarray
    cgo: np.ndarray
    coo: np.ndarray
    cgd: float
    cod: float
    quiescent: float          # VIN current besides MN's
    corner: str = ""
    extra: dict = field(default_factory=dict)

    ARRAYS = ("vin_grid", "vg_grid", "vout_grid", "log_current", "sink", "replica",
              "cap_current", "cgg", "cog", "cgo", "coo")

    def to_json(self, path):
        data = {name: getattr(self, name) for name in self.__dataclass_fields__}
        for name in self.ARRAYS:
            data[name] = data[name].tolist()
        Path(path).write_text(json.dumps(data))

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no model parameters; run the model bench first")
        try:
            data = json.loads(path.read_text())
            for name in cls.ARRAYS:
                data[name] = np.array(data[name], dtype=float)
            parameters = cls(**data)
        except (ValueError, TypeError) as error:
            raise ModelError(f"{path}: garbled model parameters ({error})") from None
        parameters.check()
        return parameters

    def check(self):
        shape = (len(self.vin_grid), len(self.vg_grid), len(self.vout_grid))
        for name in ("log_current", "sink"):
            if getattr(self, name).shape != shape:
                raise ModelError(f"{name} is not a {shape} table")
        if self.replica.shape != shape[:2]:
            raise ModelError(f"replica is not a {shape[:2]} table")
        for name in ("vin_grid", "vg_grid", "vout_grid"):
            grid = getattr(self, name)
            if len(grid) < 2 or np.any(np.diff(grid) <= 0):
                raise ModelError(f"{name} must rise")
        if not np.all(np.isfinite(self.log_current)) or not np.all(np.isfinite(self.replica)):
            raise ModelError("a follower table holds a value that is not a number")
        if self.step_up <= 0 or self.step_down <= 0:
            raise ModelError(f"pump steps must be positive: up {self.step_up}, down {self.step_down}")
        if not (0 <= self.strobe_time < CLOCK_PERIOD and 0 <= self.step_time < CLOCK_PERIOD):
            raise ModelError("the strobe and step times must lie within a clock period")


# TABLE LOOK-UP

def _locate(grid, value):
    """Index of the cell that holds value and the fraction into it, clamped to the table."""
    last = len(grid) - 2
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), last)
    low, high = grid[index], grid[index + 1]
    return index, min(max((value - low) / (high - low), 0.0), 1.0)


class Core:
    """The follower and replica curves of one corner, read by interpolation."""

    def __init__(self, parameters):
        self.p = parameters
        self.vin_grid = parameters.vin_grid.tolist()
        self.vg_grid = parameters.vg_grid.tolist()
        self.vout_grid = parameters.vout_grid.tolist()
        self.log_current = parameters.log_current.tolist()
        self.sink = parameters.sink.tolist()
        self.replica = parameters.replica.tolist()
        self.cap_log_current = np.log(np.maximum(parameters.cap_current, FLOOR_CURRENT)).tolist()
        self.caps = [parameters.cgg.tolist(), parameters.cog.tolist(), parameters.cgo.tolist(),
                     parameters.coo.tolist()]

    def _cube(self, table, vin, vg, vout):
        i, a = _locate(self.vin_grid, vin)
        j, b = _locate(self.vg_grid, vg)
        k, c = _locate(self.vout_grid, vout)
        total = 0.0
        for di, wa in ((0, 1 - a), (1, a)):
            plane = table[i + di]
            for dj, wb in ((0, 1 - b), (1, b)):
                row = plane[j + dj]
                total += wa * wb * ((1 - c) * row[k] + c * row[k + 1])
        return total

    def current(self, vin, vg, vout):
        """MN's current into VOUT."""
        return math.exp(self._cube(self.log_current, vin, vg, vout))

    def sink_current(self, vin, vg, vout):
        return self._cube(self.sink, vin, vg, vout)

    def vl(self, vin, vg):
        """The replica's VL as the comparator sees it."""
        i, a = _locate(self.vin_grid, vin)
        j, b = _locate(self.vg_grid, vg)
        table = self.replica
        static = ((1 - a) * ((1 - b) * table[i][j] + b * table[i][j + 1])
                  + a * ((1 - b) * table[i + 1][j] + b * table[i + 1][j + 1]))
        return static + self.p.vl_shift

    def capacitances(self, current):
        """cgg, cog, cgo, coo at MN's current."""
        index, fraction = _locate(self.cap_log_current, math.log(max(current, FLOOR_CURRENT)))
        return [row[index] + fraction * (row[index + 1] - row[index]) for row in self.caps]

    def gains(self, vin, vg, vout, delta=1e-3):
        """dI/dVG and dI/dVOUT of MN."""
        up_g = self.current(vin, vg + delta, vout)
        down_g = self.current(vin, vg - delta, vout)
        up_o = self.current(vin, vg, vout + delta)
        down_o = self.current(vin, vg, vout - delta)
        return (up_g - down_g) / (2 * delta), (up_o - down_o) / (2 * delta)

    # SETTLED STATE

    def vout_at(self, vin, vg, load):
        """VOUT at which MN carries the sink and the load, by bisection."""
        low, high = self.vout_grid[0], self.vout_grid[-1]

        def excess(vout):
            return self.current(vin, vg, vout) - self.sink_current(vin, vg, vout) - load

        if excess(low) < 0 or excess(high) > 0:
            raise ModelError(f"no VOUT within {low} to {high} V carries {load * 1e3:.3g} mA at VG {vg:.3f} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def vg_at_trip(self, vin):
        """VG at which the replica's VL sits at the comparator's trip level."""
        low, high = self.vg_grid[0], self.vg_grid[-1]
        if not self.vl(vin, low) < self.p.vl_trip < self.vl(vin, high):
            raise ModelError(f"the trip level {self.p.vl_trip:.4f} V is outside the replica's table")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.vl(vin, middle) < self.p.vl_trip:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# WAVEFORMS

class Piecewise:
    """A piecewise-linear waveform, held at its ends."""

    def __init__(self, times, values):
        if len(times) != len(values) or not times or any(b < a for a, b in zip(times, times[1:])):
            raise ModelError("a waveform needs rising times, one value each")
        self.times = list(times)
        self.values = list(values)

    def __call__(self, time):
        index = bisect.bisect_right(self.times, time)
        if index == 0:
            return self.values[0]
        if index == len(self.times):
            return self.values[-1]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def slope(self, time):
        index = bisect.bisect_right(self.times, time)
        if index == 0 or index == len(self.times):
            return 0.0
        t0, t1 = self.times[index - 1], self.times[index]
        return 0.0 if t1 == t0 else (self.values[index] - self.values[index - 1]) / (t1 - t0)

    def segment_after(self, time):
        """(next corner after time, length of the segment that holds time)."""
        index = bisect.bisect_right(self.times, time)
        if index == len(self.times):
            return math.inf, math.inf
        start = self.times[index - 1] if index else -math.inf
        return self.times[index], self.times[index] - start


def constant(value):
    return Piecewise([0.0], [value])


def burst_load(start, pulses=100, spacing=20e-9, edge=1e-9, top=1e-9, peak=10e-3,
               background=BACKGROUND_LOAD):
    """The burst pattern on top of the background load."""
    times, values = [0.0], [background]
    for pulse in range(pulses):
        t = start + pulse * spacing
        times += [t, t + edge, t + edge + top, t + 2 * edge + top]
        values += [background, background + peak, background + peak, background]
    return Piecewise(times, values)


# SIMULATION

@dataclass
class Trace:
    time: list
    vg: list
    vout: list
    ivin: list
    decisions: list

    def window(self, start, stop):
        return [v for t, v in zip(self.time, self.vout) if start <= t <= stop]


class Model:
    def __init__(self, parameters):
        parameters.check()
        self.p = parameters
        self.core = Core(parameters)

    def settled(self, vin, load):
        vg = self.core.vg_at_trip(vin)
        return vg, self.core.vout_at(vin, vg, load)

    def derivatives(self, time, vg, vout, vin, load, dvin):
        current = self.core.current(vin, vg, vout)
        cgg, cog, cgo, coo = self.core.capacitances(current)
        coo += CORE_LOAD
        net_gate = self.p.cgd * dvin
        net_out = self.p.cod * dvin + current - self.core.sink_current(vin, vg, vout) - load(time)
        det = cgg * coo - cog * cgo
        return (coo * net_gate + cog * net_out) / det, (cgo * net_gate + cgg * net_out) / det

    def pump(self, vin, vg, vout, up):
        """VG and VOUT just after one pump step, whose charge moves the settled VG by one step."""
        current = self.core.current(vin, vg, vout)
        cgg, cog, cgo, coo = self.core.capacitances(current)
        coo += CORE_LOAD
        by_gate, by_out = self.core.gains(vin, vg, vout)
        follow = -by_gate / by_out
        step = self.p.step_up if up else -self.p.step_down
        charge = step * (cgg - cog * follow)
        det = cgg * coo - cog * cgo
        return vg + coo * charge / det, vout + cgo * charge / det

    def run(self, start, stop, load, vin=None, state=None, step_scale=1.0, record_every=1):
        """Integrate from start to stop by RK4 with steps held inside the load's and VIN's segments."""
        vin = vin or constant(3.6)
        if state is None:
            vg, vout = self.settled(vin(start), load(start))
        else:
            vg, vout = state
        period = CLOCK_PERIOD
        strobe = self._next_event(start, self.p.strobe_time)
        step_at = self._next_event(start, self.p.step_time)
        pending = None
        decision = True
        trace = Trace([start], [vg], [vout], [self._vin_current(vin(start), vg, vout)], [])
        time = start
        count = 0
        while time < stop:
            v_in = vin(time)
            by_gate, by_out = self.core.gains(v_in, vg, vout)
            cgg, cog, cgo, coo = self.core.capacitances(self.core.current(v_in, vg, vout))
            tau = (coo + CORE_LOAD) / max(-by_out, 1e-9)
            h = min(LONGEST_STEP, STEP_PER_TAU * tau) * step_scale
            for wave in (load, vin):
                corner, length = wave.segment_after(time)
                h = min(h, corner - time)
                if wave.slope(time):
                    h = min(h, length / STEPS_PER_RAMP * step_scale)
            h = min(h, strobe - time, step_at - time, stop - time)
            h = max(h, 1e-15)
            vg, vout = self._rk4(time, h, vg, vout, vin, load)
            time += h
            if time >= strobe - 1e-15:
                decision = self.decide(self.core.vl(vin(time), vg), decision)
                pending = decision
                trace.decisions.append((time, decision))
                strobe += period
            if time >= step_at - 1e-15:
                if pending is not None:
                    vg, vout = self.pump(vin(time), vg, vout, pending)
                step_at += period
            count += 1
            if count % record_every == 0 or time >= stop:
                trace.time.append(time)
                trace.vg.append(vg)
                trace.vout.append(vout)
                trace.ivin.append(self._vin_current(vin(time), vg, vout))
        return trace

    def decide(self, vl, previous):
        """True for up. Inside the hysteresis band the comparator repeats its last decision."""
        if vl < self.p.vl_trip - self.p.hysteresis / 2:
            return True
        if vl > self.p.vl_trip + self.p.hysteresis / 2:
            return False
        return previous

    def _next_event(self, start, offset):
        base = math.floor(start / CLOCK_PERIOD) * CLOCK_PERIOD + offset
        return base if base > start else base + CLOCK_PERIOD

    def _rk4(self, time, h, vg, vout, vin, load):
        def slope(t, g, o):
            return self.derivatives(t, g, o, vin(t), load, vin.slope(t))

        k1 = slope(time, vg, vout)
        k2 = slope(time + h / 2, vg + h / 2 * k1[0], vout + h / 2 * k1[1])
        k3 = slope(time + h / 2, vg + h / 2 * k2[0], vout + h / 2 * k2[1])
        k4 = slope(time + h, vg + h * k3[0], vout + h * k3[1])
        return (vg + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0]),
                vout + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]))

    def _vin_current(self, vin, vg, vout):
        return self.core.current(vin, vg, vout) + self.p.quiescent


# BURST COMPARISON
# the whole-circuit burst bench releases VG at 1 us, starts the burst at 6 us and stops at 9 us

BURST_RELEASE, BURST_START, BURST_STOP = 1e-6, 6e-6, 9e-6


def burst_minimum(parameters, vin, step_scale=1.0):
    model = Model(parameters)
    load = burst_load(BURST_START)
    trace = model.run(BURST_RELEASE, BURST_STOP, load, constant(vin), step_scale=step_scale)
    return min(trace.window(BURST_START, BURST_STOP)), trace
