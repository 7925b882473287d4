"""Reduce one bench's waveforms to the figures that it prints."""

import os
import sys
from pathlib import Path

import numpy as np

from letdown import measure, ratings

BACKGROUND_LOAD = 100e-6
WINDOW_LOW, WINDOW_HIGH = 1.62, 1.98

# BENCH TIMING
# seconds; must agree with the decks under benches/
SETTLE_START, SETTLE_STOP = 4e-6, 6e-6
# static reads its last 4 us; the run stops at 10 us where the loop has settled, at 20 us otherwise,
# so that a divider one segment off (0.1 V of VG to slew) still settles
STATIC_WINDOW = 4e-6
LEAST_SETTLING = 1e-6
BURST_STOP = 9e-6
LOAD_READ_START, LOAD_READ_STOP = 11e-6, 13e-6
RIPPLE_FREQUENCY, RIPPLE_PERIODS = 1e6, 10
RIPPLE_START = 6e-6
EVENT_STOP = 18e-6
# VOUT must be seen in its window for 20 us after a start-up settling time
STARTUP_HOLD = 20e-6
# VIN starts back from 1.5 V at 27 us
BROWNOUT_RETURN = 27e-6


def emit(name, value):
    print(f"{name} = {value:.6g}")


def decision_threshold(waves):
    """Half of VL, between the two levels of the up decision."""
    return 0.5 * float(np.median(measure.column(waves, "v(xdut.vl)")))


def loop_state(waves, start, stop):
    """Print the loop's first reversal and refuse a window in which it still slews."""
    time = measure.column(waves, "time")
    up = measure.column(waves, "v(xdut.up)")
    threshold = decision_threshold(waves)
    reversal = measure.first_reversal(time, up, threshold, after=1.2e-6)
    ok, share = measure.settled(time, up, threshold, start, stop)
    emit("up_share", share)
    if reversal is None or reversal > start - LEAST_SETTLING or not ok:
        text = "never" if reversal is None else f"at {reversal * 1e6:.2f} us"
        raise measure.WaveformError(
            f"loop still slewing: first reversal {text}, up decisions {share:.0%} of the window")
    emit("first_reversal_us", reversal * 1e6)


def static(folder):
    waves = measure.read_wrdata(folder / "static.dat")
    time = waves["time"]
    stop = float(time[-1])
    start = stop - STATIC_WINDOW
    loop_state(waves, start, stop)

    def mean(value):
        return measure.mean_whole_periods(time, value, start, stop)

    vout = measure.column(waves, "v(vout)")
    vl = measure.column(waves, "v(xdut.vl)")
    emit("vout", mean(vout))
    emit("vout_pp", measure.peak_to_peak(time, vout, start, stop))
    emit("iq_ua", 1e6 * (mean(-measure.column(waves, "i(vin)")) - BACKGROUND_LOAD))
    emit("vl", mean(vl))
    emit("vout_minus_vl_mv", 1e3 * mean(vout - vl))
    emit("vg", mean(measure.column(waves, "v(xdut.vg)")))


def burst(folder):
    waves = measure.read_wrdata(folder / "burst.dat")
    time = waves["time"]
    loop_state(waves, SETTLE_START, SETTLE_STOP)
    vout = measure.column(waves, "v(vout)")
    before = measure.mean_whole_periods(time, vout, SETTLE_START, SETTLE_STOP)
    low, high = measure.window_min_max(time, vout, SETTLE_STOP, BURST_STOP)
    emit("vout_pre", before)
    emit("vout_min", low)
    emit("vout_max", high)
    emit("droop_mv", 1e3 * measure.droop(before, low))


def dc_load(folder):
    waves = measure.read_wrdata(folder / "dc_load.dat")
    time = waves["time"]
    loop_state(waves, SETTLE_START, SETTLE_STOP)
    vout = measure.column(waves, "v(vout)")
    vg = measure.column(waves, "v(xdut.vg)")
    before = measure.mean_whole_periods(time, vout, SETTLE_START, SETTLE_STOP)
    loaded = measure.mean_whole_periods(time, vout, LOAD_READ_START, LOAD_READ_STOP)
    ok, share = measure.settled(time, measure.column(waves, "v(xdut.up)"), decision_threshold(waves),
                                LOAD_READ_START, LOAD_READ_STOP)
    if not ok:
        raise measure.WaveformError(f"loop still slewing under load: up decisions {share:.0%}")
    emit("vg_before", measure.mean_whole_periods(time, vg, SETTLE_START, SETTLE_STOP))
    emit("vg_loaded", measure.mean_whole_periods(time, vg, LOAD_READ_START, LOAD_READ_STOP))
    emit("vout_10ma", loaded)
    emit("droop", measure.droop(before, loaded))


def rejection(folder):
    waves = measure.read_wrdata(folder / "rejection.dat")
    time = waves["time"]
    stop = RIPPLE_START + RIPPLE_PERIODS / RIPPLE_FREQUENCY
    loop_state(waves, RIPPLE_START, stop)
    emit("rejection_db", measure.rejection_db(time, measure.column(waves, "v(vin)"),
                                              measure.column(waves, "v(vout)"),
                                              RIPPLE_FREQUENCY, RIPPLE_START, RIPPLE_PERIODS))


def bench_deck(folder):
    return folder / "run.sp" if (folder / "run.sp").is_file() else folder / "deck.sp"


def event(folder, name):
    """VOUT's extremes and the device margins from a settled loop through one supply or load event."""
    waves = measure.read_raw(folder / f"{name}.raw")
    time = measure.column(waves, "time")
    loop_state(waves, SETTLE_START, SETTLE_STOP)
    # the preset and its release are the bench's own, so margins are read from the settled loop on
    ratings.report(bench_deck(folder), waves, within="xdut.", start=SETTLE_START)
    vout = measure.column(waves, "v(vout)")
    emit("vout_pre", measure.mean_whole_periods(time, vout, SETTLE_START, SETTLE_STOP))
    low, high = measure.window_min_max(time, vout, SETTLE_STOP, EVENT_STOP)
    emit("vout_min", low)
    emit("vout_max", high)


def vin_step(folder):
    event(folder, "vin_step")


def load_step(folder):
    event(folder, "load_step")


def settle_time(time, vout, hold=0.0):
    """First time after which VOUT stays in its window, or None where it ends outside.

    With hold, a settling time less than hold before the end of the run is refused as unshown."""
    outside = (vout < WINDOW_LOW) | (vout > WINDOW_HIGH)
    if outside[-1]:
        print(f"VOUT ends outside its window at {vout[-1]:.3f} V")
        return None
    last = np.nonzero(outside)[0]
    settle = time[last[-1] + 1] if len(last) else time[0]
    if time[-1] - settle < hold * (1 - 1e-9):
        print(f"VOUT settles at {1e6 * settle:.3f} us, less than {1e6 * hold:.0f} us before the run ends")
        return None
    return settle


def startup(folder, name="startup", rate=True):
    waves = measure.read_raw(folder / f"{name}.raw")
    time = measure.column(waves, "time")
    if rate:
        ratings.report(bench_deck(folder), waves, within="xdut.")
    vout = measure.column(waves, "v(vout)")
    for net in ("v(xdut.vg)", "v(xdut.vl)"):
        emit(net[7:-1] + "_end", float(measure.column(waves, net)[-1]))
    settle = settle_time(time, vout, STARTUP_HOLD)
    # with no settling time printed, the start-up row reads as not measured
    if settle is not None:
        emit("t_settle_us", 1e6 * settle)


# only the rail's main nets are saved on the slow ramps, so no margin is read there

def startup_ramp(folder):
    startup(folder, "startup_ramp", rate=False)


def startup_1ms(folder):
    startup(folder, "startup_1ms", rate=False)


def brownout(folder):
    waves = measure.read_raw(folder / "brownout.raw")
    time = measure.column(waves, "time")
    loop_state(waves, SETTLE_START, SETTLE_STOP)
    vout = measure.column(waves, "v(vout)")
    emit("vout_pre", measure.mean_whole_periods(time, vout, SETTLE_START, SETTLE_STOP))
    emit("vout_low", measure.window_min_max(time, vout, SETTLE_STOP, BROWNOUT_RETURN)[0])
    after = time >= BROWNOUT_RETURN
    settle = settle_time(time[after], vout[after])
    if settle is not None:
        emit("t_recover_us", 1e6 * (settle - BROWNOUT_RETURN))


BENCHES = {"static": static, "burst": burst, "dc_load": dc_load, "rejection": rejection, "startup": startup,
           "vin_step": vin_step, "load_step": load_step, "startup_ramp": startup_ramp, "startup_1ms": startup_1ms, "brownout": brownout}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m letdown.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except measure.WaveformError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
