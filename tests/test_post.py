import numpy as np
import pytest

from letdown import post


def write_static(folder, slewing=False, stop=20e-6):
    time = np.linspace(0, stop, round(stop / 0.5e-9) + 1)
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


def test_static_stopped_at_10_us_reads_its_last_4_us(tmp_path, monkeypatch, capsys):
    write_static(tmp_path, stop=10e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "static"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["vout"] == pytest.approx(1.82, abs=1e-5)
    assert result["vout_pp"] == pytest.approx(0.006, rel=1e-3)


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


def write_raw(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = [f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def loop_waves(stop, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    up = np.where((time // 400e-9) % 2 == 0, 1.8, 0.0)
    return time, up


def test_brownout_recovery_known_answer(tmp_path, monkeypatch, capsys):
    time, up = loop_waves(110e-6, 5e-9)
    # out of the window from 7 us until 40 us, that is 13 us after VIN starts back at 27 us
    vout = np.where((time > 7e-6) & (time < 40e-6), 1.2, 1.82)
    write_raw(tmp_path / "brownout.raw", {"time": time, "v(vout)": vout, "v(xdut.up)": up,
                                          "v(xdut.vl)": np.full_like(time, 1.8)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "brownout"]) == 0
    result = figures("\n".join(line for line in capsys.readouterr().out.splitlines() if " = " in line))
    assert result["t_recover_us"] == pytest.approx(13.0, abs=0.01)
    assert result["vout_low"] == pytest.approx(1.2)


def test_brownout_ending_outside_prints_no_time(tmp_path, monkeypatch, capsys):
    time, up = loop_waves(110e-6, 5e-9)
    vout = np.where(time > 7e-6, 1.2, 1.82)
    write_raw(tmp_path / "brownout.raw", {"time": time, "v(vout)": vout, "v(xdut.up)": up,
                                          "v(xdut.vl)": np.full_like(time, 1.8)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "brownout"]) == 0
    assert "t_recover_us" not in capsys.readouterr().out


def test_event_margin_leaves_out_the_preset_and_bench_devices(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.sp").write_text(
        "event case\n.option reltol=3e-4\n"
        ".subckt rail a vss\nxn a vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n"
        "xdut a 0 rail\nxbench b b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.end\n")
    time, up = loop_waves(18e-6)
    # the IP's drain is forward-biased by 0.5 V only before 4 us, then by 20 mV at 8 us
    drain = np.where(time < 3e-6, -0.5, np.where(np.abs(time - 8e-6) < 5e-9, -0.02, 1.0))
    vout = np.where((time > 6e-6) & (time < 6.5e-6), 1.70, np.where(time > 12e-6, 1.85, 1.82))
    write_raw(tmp_path / "vin_step.raw", {"time": time, "v(vout)": vout, "v(xdut.up)": up,
                                          "v(xdut.vl)": np.full_like(time, 1.8), "v(a)": drain})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "vin_step"]) == 0
    result = figures("\n".join(line for line in capsys.readouterr().out.splitlines() if " = " in line))
    assert result["margin_v"] == pytest.approx(-0.02, abs=1e-3)
    assert result["vout_min"] == pytest.approx(1.70)
    assert result["vout_max"] == pytest.approx(1.85)
    assert result["devices_rated"] == 1


def test_settling_time_needs_the_hold_after_it(capsys):
    time = np.linspace(0, 100e-6, 100001)
    early = np.where(time < 70e-6, 1.0, 1.8)
    late = np.where(time < 90e-6, 1.0, 1.8)
    assert post.settle_time(time, early, post.STARTUP_HOLD) == pytest.approx(70e-6, abs=2e-9)
    assert post.settle_time(time, late, post.STARTUP_HOLD) is None
    assert "less than 20 us before the run ends" in capsys.readouterr().out
