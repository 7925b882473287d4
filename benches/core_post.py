import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from letdown import measure  # noqa: E402

FREQUENCY = 1e6
START, PERIODS = 2e-6, 10

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
waves = measure.read_wrdata(folder / "core.dat")
time = waves["time"]
vin = measure.column(waves, "v(vin)")
vout = measure.column(waves, "v(vout)")
vg = measure.column(waves, "v(vg)")
print(f"rejection_db = {measure.rejection_db(time, vin, vout, FREQUENCY, START, PERIODS):.6g}")
print(f"vg_from_vin_db = {-measure.rejection_db(time, vin, vg, FREQUENCY, START, PERIODS):.6g}")
