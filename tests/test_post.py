import numpy as np
import pytest

from letdown import post


def write_static(folder, slewing=False):
    time = np.linspace(0, 18e-6, 36001)
    period = 200e-9
    if slewing:
        up = np.full_like(time, 1.8)
    else:
        up = np.where((time // (2 * period)) % 2 == 0, 1.8, 0.0)
    vout = 1.82 + 0.003 * np.sin(2 * np.pi * time / (4 * period))
    vl = np.full_like(time, 1.8)
    vg = np.full_like(time, 3.0)
    supply = -(np.full_like(time, 400e-6))
    rows = np.column_stack([time, vout, vg, vl, up, supply])
    header = " time v(vout) v(xdut.vg) v(xdut.vl) v(xdut.up) i(vin)\n"
    (folder / "static.dat").write_text(header + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_static_known_answer(tmp_path, monkeypatch, capsys):
    write_static(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "static"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["vout"] == pytest.approx(1.82, abs=1e-5)
    assert result["vout_pp"] == pytest.approx(0.006, rel=1e-3)
    assert result["iq_ua"] == pytest.approx(300.0, rel=1e-6)
    assert result["vout_minus_vl_mv"] == pytest.approx(20.0, abs=0.01)


def test_static_refuses_a_slewing_loop(tmp_path, monkeypatch, capsys):
    write_static(tmp_path, slewing=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "static"]) == 1
    captured = capsys.readouterr()
    assert "still slewing" in captured.err
    assert "vout =" not in captured.out


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "burst"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_unknown_bench_is_a_usage_error():
    assert post.main(["post", "nosuchbench"]) == 2
