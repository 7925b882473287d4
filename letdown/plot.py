"""Plot VOUT through the burst from a burst bench run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from letdown import measure


def plot_burst(source, target, title="VOUT through the burst, typical corner"):
    waves = measure.read_wrdata(source)
    time = measure.column(waves, "time") * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(time, measure.column(waves, "v(vout)"), linewidth=0.6)
    for level in (1.62, 1.98):
        top.axhline(level, color="red", linewidth=0.8, linestyle="--")
    top.set_ylabel("VOUT (V)")
    top.set_title(title)
    bottom.plot(time, measure.column(waves, "v(xdut.vg)"), linewidth=0.6, color="tab:green")
    bottom.set_ylabel("VG (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m letdown.plot BURST_DAT OUTPUT_PNG", file=sys.stderr)
        sys.exit(2)
    try:
        plot_burst(sys.argv[1], sys.argv[2])
    except measure.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
