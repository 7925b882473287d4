"""Waveform reduction for the letdown-rail benches."""

import math
import struct
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 200e-9


class WaveformError(Exception):
    """A waveform file is missing, empty or not in the expected form."""


# FILE READERS

def read_wrdata(path, ordered=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A nested DC sweep repeats its scale, so it is read with ordered=False."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed sample line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another width")
    time = data[:, 0]
    if ordered and np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def read_raw(path):
    """Read an ngspice binary raw file of one real transient plot."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise WaveformError(f"{path}: no binary section")
    header = blob[:at].decode("latin-1").splitlines()
    count = points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise WaveformError(f"{path}: complex plot, not a transient")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise WaveformError(f"{path}: header does not give the variables")
    body = blob[at + len(marker):]
    needed = 8 * count * points
    if len(body) < needed:
        raise WaveformError(f"{path}: {len(body)} bytes of data, {needed} expected")
    data = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    return {name: data[:, i] for i, name in enumerate(names)}


def column(waves, name):
    """One waveform by name, failing plainly when it was not written."""
    key = name.lower()
    if key not in waves:
        raise WaveformError(f"no waveform {name}; have {', '.join(sorted(waves))}")
    return waves[key]


# WINDOWS

def window(time, value, start, stop):
    """Samples from start to stop, with both ends interpolated in."""
    slack = 1e-9 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise WaveformError(f"window {start:g} to {stop:g} s is outside {time[0]:g} to {time[-1]:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def window_min_max(time, value, start, stop):
    _, v = window(time, value, start, stop)
    return float(v.min()), float(v.max())


def mean_whole_periods(time, value, start, stop, period=CLOCK_PERIOD):
    """Time average over the whole periods that fit from start to stop."""
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise WaveformError("the window holds no whole period")
    t, v = window(time, value, start, start + periods * period)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def peak_to_peak(time, value, start, stop):
    low, high = window_min_max(time, value, start, stop)
    return high - low


def droop(before, minimum):
    """Droop below the static value; positive when VOUT fell."""
    return before - minimum


# LOOP STATE

def decisions(time, up, threshold):
    """Times at which the up decision changes."""
    high = up > threshold
    edges = np.nonzero(high[1:] != high[:-1])[0]
    return time[edges + 1]


def first_reversal(time, up, threshold, after=0.0):
    """Time of the first change of decision after 'after', by which the loop has taken its first decisions."""
    times = decisions(time, up, threshold)
    times = times[times > after]
    if len(times) == 0:
        return None
    return float(times[0])


def settled(time, up, threshold, start, stop, least_share=0.2):
    """True when both decisions are taken in the window, each for at least least_share of it.

    A loop that is still slewing makes the same decision throughout, so its window is refused.
    """
    t, u = window(time, (up > threshold).astype(float), start, stop)
    share = float(np.trapezoid(u, t) / (stop - start))
    return least_share <= share <= 1 - least_share, share


# SPECTRUM

def tone_amplitude(time, value, frequency, start, periods, samples_per_period=400):
    """Amplitude of one tone by a DFT over whole periods of it, from start."""
    stop = start + periods / frequency
    if stop > time[-1] * (1 + 1e-12) or start < time[0]:
        raise WaveformError("the DFT window runs past the waveform")
    count = periods * samples_per_period
    grid = start + np.arange(count) * (stop - start) / count
    sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.sum(sampled * phase)) / count)


def rejection_db(time, vin, vout, frequency, start, periods):
    """Rejection from VIN to VOUT at one frequency, positive when VOUT carries less."""
    a_in = tone_amplitude(time, vin, frequency, start, periods)
    a_out = tone_amplitude(time, vout, frequency, start, periods)
    if a_in <= 0:
        raise WaveformError("no input tone")
    if a_out <= 0:
        return math.inf
    return 20 * math.log10(a_in / a_out)
