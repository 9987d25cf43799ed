"""Datasheet plots from signoff runs: the row read at tt, the sink sweep, the supply rejection and the
photo-response."""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from datasheet import printed  # noqa: E402
from measure import ELECTRON  # noqa: E402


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
    axes[0].set_title("row reads at tt (dark, bright, dark), extracted core and buffer")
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
    axes[0].set_title("sink current against column voltage, extracted core and buffer")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def plot_psrr(folder, target):
    frequencies = [1e4, 1e5, 1e6]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=90)
    for number, corner in enumerate(("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")):
        low = printed(Path(folder) / "psrr_lf" / corner / "post.log")
        high = printed(Path(folder) / "psrr" / corner / "post.log")
        color = f"C{number}"
        axis.loglog(frequencies, [low["a10k_vv"], high["a100k_vv"], high["a1m_vv"]], "o-", color=color,
                    label=f"VDDA {corner}")
        axis.loglog(frequencies, [low["d10k_vv"], high["d100k_vv"], high["d1m_vv"]], "s--", color=color,
                    lw=0.8, label=f"VDDD {corner}")
        axis.loglog(frequencies, [low["p10k_vv"], high["p100k_vv"], high["p1m_vv"]], "^:", color=color,
                    lw=0.8, label=f"VDDPIX {corner}")
    axis.axhline(0.03, color="tab:gray", lw=0.8)
    axis.axhline(0.1, color="tab:gray", lw=0.8, ls=":")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("OUT change per volt of ripple (V/V)")
    axis.set_title("supply rejection of a dark read, extracted core and buffer")
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(target)


def plot_photo(folder, target):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        # the reads are found on the valid line, at half the corner's vddd
        os.environ["SIGNOFF_VDDD"] = {"tt": "1.8", "ss": "1.62", "ff": "1.98"}[corner[:2]]
        charges, steps, bright = measure.photo_points(Path(folder) / corner)
        electrons = [q / ELECTRON / 1e3 for q in charges]
        figures = measure.photo_response(charges, steps, bright)
        slope = figures["cg_uv_per_e"] * 1e-6 / ELECTRON
        offset = -slope * figures["kept_e"] * ELECTRON
        bright_step = offset + slope * bright
        axes[0].plot(electrons, steps, "o-", ms=3, label=corner)
        axes[1].plot(electrons, [(v - offset - slope * q) / bright_step * 100 for q, v in zip(charges, steps)],
                     "o-", ms=3, label=corner)
    axes[0].set_ylabel("OUT step from dark (V)")
    axes[1].set_ylabel("deviation from line (%)")
    axes[1].set_ylim(-3, 3)
    axes[1].set_xlabel("signal charge (thousands of electrons)")
    axes[0].set_title("photo-response, extracted core and buffer")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    kind, folder, target = sys.argv[1:4]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    {"read": plot_read, "sink": plot_sink, "psrr": plot_psrr, "photo": plot_photo}[kind](folder, target)
