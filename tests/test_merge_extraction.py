import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_extraction.py"
spec = importlib.util.spec_from_file_location("merge_extraction", SCRIPT)
merge_extraction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extraction)

EXTRACTED = """* follower_core, extracted by Magic
.subckt follower_core vin vg vout vl vss
X0 vin vg vout vss sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=20.5 as=5 ps=20.5 w=20 l=1
X1 vout vg vin vss sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=20.5 as=5.1k ps=20.91k w=20 l=1
X2 vin vg vl vss sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=20.5 as=5 ps=20.5 w=20 l=1
X3 vg vss sky130_fd_pr__cap_mim_m3_1 l=196 w=400
Cw0 vg vin 1.57e-12
Cw1 vout vss 76.6f
.ends follower_core
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_value_suffixes():
    assert merge_extraction.value("5.1k") == pytest.approx(5100)
    assert merge_extraction.value("76.6f") == pytest.approx(76.6e-15)
    assert merge_extraction.value("2meg") == pytest.approx(2e6)
    assert merge_extraction.value("1e-3") == pytest.approx(1e-3)


def test_fingers_merge_with_each_net_counted_once():
    merged = merge_extraction.merge(EXTRACTED)
    mn, mr = devices(merged)
    assert mn[1:5] == ["vin", "vg", "vout", "vss"]
    sizes = parameters(mn)
    assert float(sizes["w"]) == pytest.approx(40)
    assert sizes["nf"] == "2"
    # vin's whole-net 5.1k is taken once and shared by its three finger terminals, not added
    assert float(sizes["ad"]) == pytest.approx(2 * 5100 / 3)
    assert float(parameters(mr)["ad"]) == pytest.approx(5100 / 3)
    assert float(sizes["as"]) == pytest.approx(10)
    assert float(sizes["ps"]) == pytest.approx(41)
    assert "m" not in sizes
    assert mr[1:5] == ["vin", "vg", "vl", "vss"]


def test_net_total_takes_a_whole_net_figure_once_and_sums_shares_otherwise():
    assert merge_extraction.net_total([5, 5, 7100, 5, 0]) == pytest.approx(7100)
    assert merge_extraction.net_total([7100, 5, 5, 5]) == pytest.approx(7100)
    assert merge_extraction.net_total([5, 10, 5]) == pytest.approx(20)
    assert merge_extraction.net_total([0, 0]) == 0.0


def test_merged_areas_per_net_follow_the_drawn_figures(tmp_path):
    spec = importlib.util.spec_from_file_location("drawn_diffusion", SCRIPT.parent / "drawn_diffusion.py")
    drawn_diffusion = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawn_diffusion)
    drawn = {"vin": 5100.0, "vout": 10.0, "vl": 5.0}
    netlist = tmp_path / "merged.spice"
    netlist.write_text(merge_extraction.merge(EXTRACTED))
    assert drawn_diffusion.merged(netlist) == pytest.approx(drawn)
    lines, good = drawn_diffusion.compare(drawn, {"vin": 5100.0, "vout": 10.05, "vl": 5.0})
    assert good and len(lines) == 3
    # the summed merge counted vin twice
    lines, good = drawn_diffusion.compare(drawn, {"vin": 5110.0 + 5100.0, "vout": 10.0, "vl": 5.0})
    assert not good and "OUT" in lines[0]
    lines, good = drawn_diffusion.compare(drawn, {"vin": 5100.0, "vout": 10.0})
    assert not good and "missing" in lines[1]


def test_capacitors_and_other_devices_are_kept():
    merged = merge_extraction.merge(EXTRACTED)
    assert "Cw0 vg vin 1.57e-12" in merged
    assert "Cw1 vout vss 76.6f" in merged
    assert "X3 vg vss sky130_fd_pr__cap_mim_m3_1 l=196 w=400" in merged
    assert merged.index(".subckt") < merged.index("XM0") < merged.index(".ends")


def test_multiplier_is_refused():
    with pytest.raises(ValueError):
        merge_extraction.merge(EXTRACTED.replace("w=20 l=1\nX2", "w=20 l=1 m=2\nX2"))
