from pathlib import Path

import numpy as np
import pytest

from letdown import ratings
from letdown.measure import WaveformError

CASE = Path(__file__).parent / "cases" / "two_devices.sp"


def test_flatten_names_nets_as_ngspice_does():
    devices = {device.name: device for device in ratings.flatten(CASE)}
    assert set(devices) == {"xdut.xp.xn", "xdut.xp.xc", "xdut.xh"}
    assert devices["xdut.xp.xn"].nets == ("d", "g", "0", "0")
    assert devices["xdut.xp.xc"].nets == ("xdut.out", "0")
    assert devices["xdut.xh"].model == "nfet_g5v0d10v5"


def waves(drain, gate, out):
    return {"d": np.array(drain), "g": np.array(gate), "xdut.out": np.array(out)}


def test_thin_device_over_its_rating_is_the_worst_either_order():
    devices = ratings.flatten(CASE)
    thin_over = waves([1.0, 2.1], [1.0, 1.0], [1.0, 1.0])
    (margin, name, pair), _ = ratings.least_margin(devices, thin_over)
    assert name == "xdut.xp.xn" and pair == "ds" and margin == pytest.approx(-0.15)
    (margin, name, _), _ = ratings.least_margin(devices[::-1], thin_over)
    assert name == "xdut.xp.xn" and margin == pytest.approx(-0.15)


def test_mim_over_five_volts_wins_over_a_safe_mos():
    devices = ratings.flatten(CASE)
    (margin, name, pair), skipped = ratings.least_margin(devices, waves([0.5, 0.5], [1.0, 1.0], [4.0, 5.6]))
    assert name == "xdut.xp.xc" and pair == "plates" and margin == pytest.approx(-0.6)
    assert skipped == []


def test_gate_to_drain_counts_not_only_gate_to_source():
    devices = [d for d in ratings.flatten(CASE) if d.name == "xdut.xp.xn"]
    (margin, _, pair), _ = ratings.least_margin(devices, waves([0.0], [1.9], [0.0]))
    assert margin == pytest.approx(0.05)
    (margin, _, pair), _ = ratings.least_margin(devices, waves([-0.2], [1.9], [0.0]))
    assert pair == "gd" and margin == pytest.approx(-0.15)


def test_forward_biased_thick_junction_is_negative():
    devices = [d for d in ratings.flatten(CASE) if d.name == "xdut.xh"]
    (margin, _, pair), _ = ratings.least_margin(devices, waves([-0.1], [0.0], [0.0]))
    assert pair == "bd forward" and margin == pytest.approx(-0.1)


def test_missing_net_fails():
    with pytest.raises(WaveformError, match="no voltage saved"):
        ratings.least_margin(ratings.flatten(CASE), {"d": np.zeros(2)})


def test_unknown_subcircuit_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(WaveformError, match="unknown subcircuit"):
        ratings.flatten(deck)


def test_committed_save_list_matches_the_cells():
    from letdown import nets
    assert nets.TARGET.read_text() == nets.save_lines(nets.rail_nets())
