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


def pmos_case(tmp_path):
    deck = tmp_path / "pmos.sp"
    deck.write_text("pmos case\n.options reltol=1e-3 vntol=1e-6\n"
                    "xp d g s w sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n.end\n")
    return deck


def test_pmos_drain_above_its_well_is_forward_and_below_is_not(tmp_path):
    devices = ratings.flatten(pmos_case(tmp_path))
    above = {"d": np.array([3.3]), "g": np.array([3.0]), "s": np.array([3.0]), "w": np.array([3.0])}
    (margin, _, pair), _ = ratings.least_margin(devices, above)
    assert pair == "bd forward" and margin == pytest.approx(-0.3)
    # source on its well: zero margin, and the reverse-biased drain is not the worst
    below = dict(above, d=np.array([2.7]))
    (margin, _, pair), _ = ratings.least_margin(devices, below)
    assert margin == pytest.approx(0.0) and pair != "bd forward"


def test_nmos_source_below_its_bulk_is_forward_and_above_is_not():
    devices = [d for d in ratings.flatten(CASE) if d.name == "xdut.xh"]
    source_low = {"d": np.array([1.0]), "g": np.array([1.0]), "xdut.out": np.array([-0.2])}
    (margin, _, pair), _ = ratings.least_margin(devices, source_low)
    assert pair == "bs forward" and margin == pytest.approx(-0.2)
    source_high = dict(source_low, **{"xdut.out": np.array([0.2])})
    (margin, _, _), _ = ratings.least_margin(devices, source_high)
    assert margin > 0


def test_resolution_allows_the_tolerance_of_both_terminals_and_no_more(tmp_path):
    deck = pmos_case(tmp_path)
    assert ratings.tolerances(deck) == (1e-3, 1e-6)
    devices = ratings.flatten(deck)
    # drain 3 mV into its 3 V well: the two terminals resolve to 3.001 and 3.004 mV
    waves = {"d": np.array([3.003]), "g": np.array([3.0]), "s": np.array([3.0]), "w": np.array([3.0])}
    (margin, _, _), _ = ratings.least_margin(devices, waves, 1e-3, 1e-6)
    assert margin == pytest.approx(-0.003 + 0.003001 + 0.003004, abs=1e-9)
    waves["d"] = np.array([3.007])
    (margin, _, _), _ = ratings.least_margin(devices, waves, 1e-3, 1e-6)
    assert margin < 0


def test_default_tolerances_and_a_garbled_option(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\nxn a b c c sky130_fd_pr__nfet_01v8 w=1 l=1\n.end\n")
    assert ratings.tolerances(deck) == (1e-3, 1e-6)
    deck.write_text("plain\n.option reltol=abc\n.end\n")
    with pytest.raises(WaveformError, match="unparsed option"):
        ratings.tolerances(deck)


def test_report_counts_and_orders_the_worst(tmp_path, capsys):
    deck = tmp_path / "three.sp"
    deck.write_text("three\n.option reltol=3e-4\n"
                    "xa a 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                    "xb b 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                    "xc c 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.end\n")
    waves = {"a": np.array([-0.05]), "b": np.array([-0.2]), "c": np.array([1.0])}
    margin = ratings.report(deck, waves)
    out = capsys.readouterr().out
    assert margin == pytest.approx(-0.2, abs=1e-3)
    assert "devices_below_zero = 2" in out
    assert "devices_below_10mv = 2" in out
    assert "devices_below_100mv = 1" in out
    assert out.index("xb (bd forward)") < out.index("xa (bd forward)")


def test_command_line_labels_each_cell(monkeypatch, capsys):
    import letdown.measure
    monkeypatch.setattr(letdown.measure, "read_raw", lambda path: waves([1.0, 2.1], [1.0, 1.0], [1.0, 1.0]))
    assert ratings.main(["ratings", str(CASE), "unused.raw", "--case", "ramp", "--within", "xdut.xp.", "--within", "xdut.xh"]) == 0
    out = capsys.readouterr().out
    assert "rating_case = ramp_xdut.xp" in out and "rating_case = ramp_xdut.xh" in out
    assert out.index("ramp_xdut.xp") < out.index("margin_v = ") < out.index("ramp_xdut.xh")


def single_device(tmp_path, model):
    deck = tmp_path / "single.sp"
    deck.write_text(f"single device\nxm d g s b sky130_fd_pr__{model} w=1 l=1\n.end\n")
    return ratings.flatten(deck)


def test_thin_pmos_allows_a_tenth_of_a_volt_forward_and_no_more(tmp_path):
    devices = single_device(tmp_path, "pfet_01v8")
    bias = {"d": np.array([1.85]), "g": np.array([1.8]), "s": np.array([1.8]), "b": np.array([1.8])}
    (margin, _, pair), _ = ratings.least_margin(devices, bias)
    assert pair == "bd forward" and margin == pytest.approx(0.05)
    bias["d"] = np.array([1.95])
    (margin, _, pair), _ = ratings.least_margin(devices, bias)
    assert pair == "bd forward" and margin == pytest.approx(-0.05)


def test_native_nmos_is_rated_to_five_and_a_half_volts_and_a_third_of_a_volt_forward(tmp_path):
    devices = single_device(tmp_path, "nfet_05v0_nvt")
    bias = {"d": np.array([5.0]), "g": np.array([3.0]), "s": np.array([-0.2]), "b": np.array([0.0])}
    (margin, _, pair), _ = ratings.least_margin(devices, bias)
    assert pair == "bs forward" and margin == pytest.approx(0.1)
    bias["d"] = np.array([5.6])
    (margin, _, pair), _ = ratings.least_margin(devices, bias)
    assert pair == "ds" and margin == pytest.approx(-0.3)
    bias = {"d": np.array([1.0]), "g": np.array([5.8]), "s": np.array([1.0]), "b": np.array([0.0])}
    (margin, _, pair), _ = ratings.least_margin(devices, bias)
    assert pair == "gb" and margin == pytest.approx(-0.3)
