import math
import struct

import numpy as np
import pytest

from letdown import measure

PERIOD = measure.CLOCK_PERIOD


def uneven_time(stop, count=4001, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


# WINDOWS

def test_mean_over_whole_periods_drops_the_ripple():
    time = uneven_time(10 * PERIOD, 20001)
    value = 1.8 + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    assert measure.mean_whole_periods(time, value, 0.0, 9.5 * PERIOD) == pytest.approx(1.8, abs=2e-4)


def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 4 * PERIOD, 401)
    assert measure.mean_whole_periods(time, time / PERIOD, 0.0, 4 * PERIOD) == pytest.approx(2.0)


def test_window_min_max_both_orders():
    time = np.linspace(0, 1e-6, 1001)
    dip_first = np.where(time < 0.5e-6, 1.70, 1.90)
    dip_last = dip_first[::-1]
    assert measure.window_min_max(time, dip_first, 0, 1e-6) == (1.70, 1.90)
    assert measure.window_min_max(time, dip_last, 0, 1e-6) == (1.70, 1.90)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.WaveformError):
        measure.window_min_max(time, time, 0.5e-6, 2e-6)


def test_peak_to_peak_and_droop_sign():
    time = np.linspace(0, 1e-6, 1001)
    value = 1.8 + 0.004 * np.sin(2 * np.pi * 5e6 * time)
    assert measure.peak_to_peak(time, value, 0, 1e-6) == pytest.approx(0.008, rel=1e-3)
    assert measure.droop(1.82, 1.70) == pytest.approx(0.12)
    assert measure.droop(1.70, 1.82) == pytest.approx(-0.12)


# LOOP STATE

def square(time, period, start_high):
    phase = (time // (period / 2)).astype(int) % 2
    return np.where((phase == 0) == start_high, 1.8, 0.0)


def test_first_reversal_of_a_slewing_loop():
    time = np.linspace(0, 10e-6, 100001)
    up = np.where(time < 6.3e-6, 0.0, square(time, 4 * PERIOD, True))
    assert measure.first_reversal(time, up, 0.9, after=1e-6) == pytest.approx(6.4e-6, abs=2 * 1e-10)


def test_first_reversal_none_when_one_decision():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.first_reversal(time, np.full_like(time, 1.8), 0.9) is None


def test_settled_refuses_a_slewing_window():
    time = np.linspace(0, 10e-6, 10001)
    ok, share = measure.settled(time, np.full_like(time, 1.8), 0.9, 2e-6, 8e-6)
    assert not ok and share == pytest.approx(1.0)
    ok, share = measure.settled(time, square(time, 4 * PERIOD, False), 0.9, 2e-6, 8.4e-6)
    assert ok and share == pytest.approx(0.5, abs=0.02)


# SPECTRUM

def test_tone_amplitude_known_answer_on_an_uneven_grid():
    time = uneven_time(12e-6, 60001)
    value = 3.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time + 0.3) + 0.02 * np.sin(2 * np.pi * 5e6 * time)
    assert measure.tone_amplitude(time, value, 1e6, 1e-6, 10) == pytest.approx(0.1, rel=2e-3)


def test_rejection_26_db_and_its_sign():
    time = np.linspace(0, 11e-6, 110001)
    vin = 3.6 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    vout = 1.8 + 0.005 * np.sin(2 * np.pi * 1e6 * time + 1.0)
    assert measure.rejection_db(time, vin, vout, 1e6, 1e-6, 10) == pytest.approx(26.02, abs=0.05)
    assert measure.rejection_db(time, vout, vin, 1e6, 1e-6, 10) == pytest.approx(-26.02, abs=0.05)


def test_rejection_window_past_the_end_fails():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(measure.WaveformError):
        measure.rejection_db(time, time, time, 1e6, 1e-6, 10)


# FILES

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "static.dat"
    path.write_text(" time v(vout) i(vin)\n 0 1.8 -1e-4\n 1e-9 1.81 -2e-4\n 2e-9 1.82 -3e-4\n")
    waves = measure.read_wrdata(path)
    assert list(waves["v(vout)"]) == [1.8, 1.81, 1.82]
    assert waves["i(vin)"][2] == -3e-4


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.WaveformError, match="no such waveform file"):
        measure.read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    " time v(vout)\n 0 1.8\n 1e-9 x\n 2e-9 1.8\n",
    " time v(vout)\n 0 1.8 3\n 1e-9 1.8 3\n 2e-9 1.8 3\n",
    " time v(vout)\n 0 1.8\n",
    " time v(vout)\n 2e-9 1.8\n 1e-9 1.8\n 3e-9 1.8\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.WaveformError):
        measure.read_wrdata(path)


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_raw_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "vout", "xdut.vg"], [(0, 0, 0), (1e-6, 1.8, 3.0)])
    waves = measure.read_raw(path)
    assert waves["xdut.vg"][1] == 3.0 and waves["vout"][0] == 0.0


def test_raw_short_data_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "vout"], [(0, 0)], points=5)
    with pytest.raises(measure.WaveformError, match="expected"):
        measure.read_raw(path)


def test_raw_missing_column_is_named(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "vout"], [(0, 0), (1e-6, 1.8)])
    with pytest.raises(measure.WaveformError, match="no waveform v\\(xdut.up\\)"):
        measure.column(measure.read_raw(path), "v(xdut.up)")
