from pathlib import Path

import pytest

from letdown import datasheet
from letdown.model import ModelError
from letdown.profile import read_profile, waveforms

CASE = Path(__file__).parent / "cases" / "activity_profile.toml"


def test_profile_events_land_where_written():
    load, vin = waveforms(read_profile(CASE))
    assert load(10e-6) == pytest.approx(0.1e-3)
    assert load(60e-6) == pytest.approx(1.1e-3)
    # the first processing pulse peaks 1 to 2 ns after 120 us
    assert load(120e-6 + 1.5e-9) == pytest.approx(10.1e-3)
    assert load(120e-6 + 10e-9) == pytest.approx(0.1e-3)
    assert load(700e-6) == pytest.approx(2.1e-3)
    assert vin(10e-6) == pytest.approx(3.6)
    assert vin(700e-6) == pytest.approx(3.1)
    assert vin(900e-6) == pytest.approx(3.6)


def test_missing_profile_fails(tmp_path):
    with pytest.raises(ModelError, match="no such profile"):
        read_profile(tmp_path / "none.toml")


def test_profile_without_radio_fails(tmp_path):
    text = CASE.read_text().split("[radio]")[0]
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match="not a profile"):
        read_profile(path)


def test_datasheet_reads_corner_runs(tmp_path):
    for name, value in (("tt", 1.82), ("tt_vdd_2.7", 1.81), ("fast_hot", 1.83), ("tt_sample_3", 9.0)):
        folder = tmp_path / "static" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"vout = {value}\n")
    runs = datasheet.runs(tmp_path, "static")
    assert runs[("tt", "3.6")]["vout"] == 1.82
    assert runs[("tt", "2.7")]["vout"] == 1.81
    assert runs[("fast_hot", "4.5")]["vout"] == 1.83
    assert len(runs) == 3
    assert datasheet.values(runs, "vout", "2.7") == [1.81]


def test_datasheet_reads_mismatch_samples(tmp_path):
    for name, value in (("tt_vdd_2.7_sample_1", 1.821), ("tt_vdd_4.5_sample_2", 1.831), ("tt_vdd_2.7", 1.5)):
        folder = tmp_path / "static" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"vout = {value}\n")
    assert sorted(datasheet.samples(tmp_path, "static", "vout")) == [1.821, 1.831]
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.samples(tmp_path, "static", "iq_ua")


def test_datasheet_missing_bench_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no runs"):
        datasheet.runs(tmp_path, "burst")
