import math

import pytest

from letdown import budget


def write_logs(root, corner, droop_mv, trip_mv=0.5, step_mv=1.5, step_droop_mv=150.0):
    figures = {
        "follower_core": {"follower_gain": 0.82, "vout_minus_vl_mv": 2.0, "burst_droop_mv": droop_mv,
                          "burst_rise_mv": 0.1, "vg_from_vin_db": -34.0, "rejection_gds_db": 55.0,
                          "step_droop_mv": step_droop_mv},
        "comparator": {"error_dc_rising_mv": trip_mv, "error_dc_falling_mv": -trip_mv},
        "pump": {"step_up_mv": step_mv, "step_down_mv": -step_mv},
    }
    for bench, values in figures.items():
        folder = root / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))


def test_nominal_is_the_divider_ratio():
    assert budget.nominal() == pytest.approx(1.824)


def test_divider_term_known_answer():
    # 0.56 % per segment, 25 and 13 in series, times 1 - 25/38
    sigma = 0.0206 / math.sqrt(13.6)
    expected = 3 * 1.824 * (13 / 38) * math.hypot(sigma / 5, sigma / math.sqrt(13))
    assert budget.divider_3sigma(1.824) == pytest.approx(expected)
    assert 3e-3 < expected < 4.5e-3


def test_comparator_term_scales_with_area():
    small = budget.comparator_3sigma()
    budget_w = budget.PAIR_W
    try:
        budget.PAIR_W = 4 * budget_w
        assert budget.comparator_3sigma() == pytest.approx(small / 2)
    finally:
        budget.PAIR_W = budget_w


def test_worst_stack_is_picked_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=90.0)
    write_logs(tmp_path, "fast_hot", droop_mv=120.0)
    for order in (("tt", "fast_hot"), ("fast_hot", "tt")):
        text = budget.report([budget.corner_budget(c) for c in order])
        assert text.splitlines()[-1].startswith("worst stack: fast_hot")


def test_droop_lowers_the_worst_stack_not_raises_it(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=100.0)
    b = budget.corner_budget("tt")
    assert b["worst_low"] == pytest.approx(b["nominal"] - b["control"] - 0.100)
    assert b["worst_high"] > b["nominal"]


def test_rejection_paths_add(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=90.0)
    b = budget.corner_budget("tt")
    assert b["rejection_db"] < min(b["cgd_path_db"], b["gds_path_db"])
    assert b["cgd_path_db"] == pytest.approx(34.0 - 20 * math.log10(0.82 * 1.6))


def test_missing_block_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.corner_budget("tt")


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=90.0)
    log = tmp_path / "pump" / "tt" / "run.log"
    log.write_text("step_up_mv = 1.5\n")
    with pytest.raises(budget.BudgetError, match="step_down_mv"):
        budget.corner_budget("tt")


def write_samples(root, bench, name, values):
    for seed, value in enumerate(values, start=1):
        folder = root / bench / f"tt_seed{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"{name} = {value}\n")


def test_mismatch_terms_come_from_samples_where_run(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=90.0)
    formula = budget.corner_budget("tt")
    assert formula["sources"]["comparator offset x1.5"] == "kit coefficients"
    # sigma of 2 mV at the comparator pins, 0.1 mV of replica offset
    write_samples(tmp_path, "comparator_offset", "offset_mv", [2.0, -2.0, 2.0, -2.0])
    write_samples(tmp_path, "replica_offset", "replica_offset_mv", [0.1, -0.1, 0.1, -0.1])
    simulated = budget.corner_budget("tt")
    sigma = (16 / 3) ** 0.5
    assert simulated["random"]["comparator offset x1.5"] == pytest.approx(1.5 * 3e-3 * sigma * 38 / 25)
    assert simulated["random"]["replica against main (mismatch)"] == pytest.approx(3e-3 * sigma / 20)
    assert simulated["sources"]["replica against main (mismatch)"] == "simulated, 4 samples at tt"
    assert "simulated, 4 samples at tt" in budget.report([simulated])


def test_garbled_sample_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=90.0)
    write_samples(tmp_path, "comparator_offset", "offset_mv", ["nan-ish", 1.0])
    with pytest.raises(budget.BudgetError):
        budget.corner_budget("tt")


def test_load_step_stack_is_control_accuracy_on_the_step_droop(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    write_logs(tmp_path, "tt", droop_mv=90.0, step_droop_mv=140.0)
    b = budget.corner_budget("tt")
    assert b["worst_step_low"] == pytest.approx(b["nominal"] - b["control"] - 0.140)


def test_worst_load_step_stack_is_picked_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "BLOCKS", tmp_path)
    # the burst is worse at tt, the load step at fast_hot
    write_logs(tmp_path, "tt", droop_mv=120.0, step_droop_mv=130.0)
    write_logs(tmp_path, "fast_hot", droop_mv=90.0, step_droop_mv=175.0)
    for order in (("tt", "fast_hot"), ("fast_hot", "tt")):
        lines = budget.report([budget.corner_budget(c) for c in order]).splitlines()
        assert lines[-2].startswith("worst load step stack: fast_hot")
        assert lines[-1].startswith("worst stack: tt")
