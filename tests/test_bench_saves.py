from pathlib import Path

import pytest

from letdown import bench_saves

BLOCKS = Path(__file__).resolve().parent.parent / "benches" / "blocks"


@pytest.mark.parametrize("name", ["pump.sp", "pump_low.sp", "pump_startup.sp"])
def test_pump_bench_saves_follow_the_cells(name):
    text = (BLOCKS / name).read_text()
    assert bench_saves.rewrite(text) == text, f"run python3 -m letdown.bench_saves on {name}"
