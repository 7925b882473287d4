import math

import numpy as np
import pytest

from letdown import model_bench
from letdown.measure import WaveformError
from letdown.model import (BACKGROUND_LOAD, CLOCK_PERIOD, Model, ModelError, Parameters, Piecewise,
                           burst_minimum, constant)

# SYNTHETIC CORE
# exponential follower, 40 mV per e-fold, 1.2 V threshold; replica 1.19 V below VG
SLOPE, THRESHOLD, REFERENCE_CURRENT = 0.04, 1.2, 350e-6
SINK = 250e-6
REPLICA_DROP = 1.19


def parameters(**changes):
    vin = np.array([2.7, 4.5])
    vg = np.arange(2.0, 3.6001, 0.02)
    vout = np.arange(1.4, 2.0001, 0.01)
    overdrive = vg[:, None] - vout[None, :] - THRESHOLD
    log_current = math.log(REFERENCE_CURRENT) + overdrive / SLOPE
    values = dict(
        vin_grid=vin, vg_grid=vg, vout_grid=vout,
        log_current=np.stack([log_current, log_current]),
        sink=np.full((2, len(vg), len(vout)), SINK),
        replica=np.stack([vg - REPLICA_DROP, vg - REPLICA_DROP]),
        vl_shift=0.0, vl_trip=1.824, hysteresis=0.0, step_up=2e-3, step_down=2e-3,
        strobe_time=167e-9, step_time=112e-9,
        cap_current=np.array([1e-5, 1e-1]), cgg=np.full(2, 470e-12), cog=np.full(2, 40e-12),
        cgo=np.full(2, 40e-12), coo=np.full(2, 200e-12), cgd=0.0, cod=0.0, quiescent=60e-6)
    values.update(changes)
    return Parameters(**values)


# FOLLOWER

def test_held_gate_droop_follows_the_curve():
    # pump steps far below a microvolt hold the gate
    held = Model(parameters(step_up=1e-9, step_down=1e-9))
    low, high = BACKGROUND_LOAD, 10e-3 + BACKGROUND_LOAD
    load = Piecewise([0, 1e-6, 1.001e-6], [low, low, high])
    trace = held.run(0, 2e-6, load, constant(3.6))
    before = trace.vout[0]
    after = trace.vout[-1]
    coupling = 40 / 470
    expected = SLOPE * math.log((high + SINK) / (low + SINK)) / (1 - coupling)
    assert before - after == pytest.approx(expected, abs=1e-3)


def test_settled_vout_carries_sink_and_load():
    model = Model(parameters())
    vg, vout = model.settled(3.6, BACKGROUND_LOAD)
    assert vg == pytest.approx(1.824 + REPLICA_DROP, abs=1e-6)
    assert vg - vout - THRESHOLD == pytest.approx(SLOPE * math.log((SINK + BACKGROUND_LOAD) / REFERENCE_CURRENT),
                                                  abs=1e-4)


# PUMP

@pytest.mark.parametrize("trip, sign", [(2.5, 1), (1.0, -1)])
def test_held_decisions_move_vg_one_step_a_period(trip, sign):
    model = Model(parameters(vl_trip=trip, step_up=2e-3, step_down=1.5e-3))
    vout = model.core.vout_at(3.6, 3.0, BACKGROUND_LOAD)
    trace = model.run(0, 10 * CLOCK_PERIOD, constant(BACKGROUND_LOAD), constant(3.6), state=(3.0, vout))
    # decisions from the first strobe act from the second period on: nine steps by 10 periods
    steps = 9
    size = 2e-3 if sign > 0 else 1.5e-3
    assert trace.vg[-1] - 3.0 == pytest.approx(sign * steps * size, rel=0.05)


# LOOP

def mean_vl(vl_trip):
    model = Model(parameters(vl_trip=vl_trip))
    trace = model.run(0, 8e-6, constant(BACKGROUND_LOAD), constant(3.6))
    after = [vg - REPLICA_DROP for t, vg in zip(trace.time, trace.vg) if t > 4e-6]
    return float(np.mean(after)), trace


def test_loop_limit_cycles_about_the_trip_level_with_its_offset():
    centred, trace = mean_vl(1.824)
    offset, _ = mean_vl(1.829)
    assert centred == pytest.approx(1.824, abs=2e-3)
    assert offset - centred == pytest.approx(5e-3, abs=1e-3)
    late = [d for t, d in trace.decisions if t > 4e-6]
    assert any(late) and not all(late)


def test_hysteresis_widens_the_limit_cycle():
    def swing(hysteresis):
        model = Model(parameters(hysteresis=hysteresis))
        trace = model.run(0, 8e-6, constant(BACKGROUND_LOAD), constant(3.6))
        late = [vg for t, vg in zip(trace.time, trace.vg) if t > 4e-6]
        return max(late) - min(late)
    assert swing(8e-3) > swing(0.0) + 4e-3


# INTEGRATION

def test_halved_step_moves_the_burst_minimum_under_a_millivolt():
    full, _ = burst_minimum(parameters(), 3.6)
    halved, _ = burst_minimum(parameters(), 3.6, step_scale=0.5)
    assert abs(full - halved) < 1e-3
    assert full < 1.8


# INPUTS

def test_missing_parameters_fail(tmp_path):
    with pytest.raises(ModelError, match="no model parameters"):
        Parameters.from_json(tmp_path / "model_parameters.json")


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"vin_grid": [2.7, ')
    with pytest.raises(ModelError, match="garbled"):
        Parameters.from_json(path)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    parameters().to_json(path)
    again = Parameters.from_json(path)
    assert again.step_up == 2e-3
    assert np.array_equal(again.log_current, parameters().log_current)


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(ModelError, match="table"):
        Model(parameters(replica=np.zeros((2, 3))))


def test_missing_follower_sweep_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        model_bench.follower_tables(tmp_path)


def test_incomplete_capacitance_rows_fail():
    text = "current 1.8 5e-4\ngate 1.8 4.7e-10 4.6e-11\noutput 1.8 2.4e-10 4.5e-11\n"
    with pytest.raises(ModelError, match="incomplete"):
        model_bench.capacitance_rows(text)


def test_capacitance_rows_sorted_by_current():
    text = "".join(f"current {level} {current}\ngate {level} 4.7e-10 {cgo}\noutput {level} 2.4e-10 4e-11\n"
                   f"supply {level} 9e-12 2e-12\n"
                   for level, current, cgo in ((1.6, 4e-2, 6e-11), (1.9, 4e-5, 4e-11)))
    rows = model_bench.capacitance_rows(text)
    assert list(rows["cap_current"]) == [4e-5, 4e-2]
    assert list(rows["cgo"]) == [4e-11, 6e-11]
    assert rows["cgd"] == pytest.approx(9e-12)
