"""Datasheet plots from bench waveforms: the row read at tt and the sink sweep."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def plot_read(folder, target):
    t, c = measure.load(Path(folder) / "read.txt", ["col", "out", "valid"])
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    axes[0].plot(t * 1e6, c["col"], label="COL")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower left")
    axes[1].plot(t * 1e6, c["out"], label="OUT", color="tab:red")
    axes[1].plot(t * 1e6, c["valid"], label="valid", color="tab:gray", lw=0.8)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower left")
    axes[0].set_title("row reads at tt (dark, bright, dark), extracted core")
    figure.tight_layout()
    figure.savefig(target)


def plot_sink(folder, target):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        _, c = measure.load(Path(folder) / corner / "sink_sweep.txt", ["vc", "i_col"])
        window = (c["vc"] >= 0.4) & (c["vc"] <= 1.5)
        mean = c["i_col"][window].mean()
        axes[0].plot(c["vc"], c["i_col"] * 1e6, label=corner)
        axes[1].plot(c["vc"], (c["i_col"] / mean - 1) * 1e6, label=corner)
    for axis in axes:
        axis.axvspan(0.4, 1.5, color="tab:green", alpha=0.08)
    axes[0].set_ylabel("column current (uA)")
    axes[1].set_ylabel("change from mean (ppm)")
    axes[1].set_xlabel("column line (V)")
    axes[0].set_title("sink current against column voltage, extracted core")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    kind, folder, target = sys.argv[1:4]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    {"read": plot_read, "sink": plot_sink}[kind](folder, target)
