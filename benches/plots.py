"""Figures for the documentation."""

import shutil
from pathlib import Path

import matplotlib
import numpy as np

from bobsled import channel
from benches import channel_spice

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def save(figure, path):
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def plot_channel_loss(path, workdir=None):
    """|S21| of the channel from 10 MHz to 4 GHz, model lines and ngspice points when ngspice is found."""
    frequency = np.logspace(7, np.log10(4e9), 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, -channel.insertion_loss_db(frequency), color="C0", label="model")
    axes.semilogx(
        frequency,
        -channel.insertion_loss_db(frequency, pad_capacitance=channel.PAD_CAPACITANCE),
        color="C1",
        label="model, 200 fF pads",
    )

    if shutil.which("ngspice"):
        result = channel_spice.simulate(workdir or channel_spice.RUN_DIR / "plot")
        every = slice(None, None, 4)
        points = result["frequency"][every]
        axes.semilogx(points, 20 * np.log10(np.abs(result["s21"][every])), "o", color="C0", markersize=3,
                      label="ngspice ladder")
        axes.semilogx(points, 20 * np.log10(np.abs(result["s21_pads"][every])), "s", color="C1",
                      markersize=3, label="ngspice ladder, pads, far-end load")

    loss = channel.insertion_loss_db(channel.LOSS_FREQUENCY)[0]
    axes.annotate(f"{loss:.2f} dB at 1 GHz", (channel.LOSS_FREQUENCY, -loss), xytext=(2e7, -11),
                  arrowprops={"arrowstyle": "->", "color": "0.4"})
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_xlim(1e7, 4e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    return save(figure, path)


def plot_eye(wave_path, path, ui=500e-12, title="far-end eye, tt, schematic"):
    """Far-end differential eye folded over two UI, from the lane bench's saved waveforms."""
    from bobsled import measure
    from benches import lane

    waves = lane.read_waves(wave_path, [name for name, _ in lane.PROBES])
    time = waves["time"]
    far = waves["rxp"] - waves["rxn"]
    start = time[0] + lane.SETTLE + 5 * lane.WORD_PERIOD
    pick = time >= start
    edges, _ = measure.crossings(time[pick], far[pick])
    phase = measure.boundary_phase(edges, ui)
    # the run's periodic segment and tail reach the far end in its last 20 ns, so the eye stops before them
    grid = np.arange(start, time[-1] - lane.SEGMENT_WORDS * lane.WORD_PERIOD - 4e-9, 1e-12)
    level = np.interp(grid, time, far)
    folded = np.mod(grid - phase + ui / 2, 2 * ui)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    cut = np.nonzero(np.diff(folded) < 0)[0] + 1
    for segment_time, segment_level in zip(np.split(folded, cut), np.split(level, cut)):
        axes.plot(1e12 * segment_time, 1e3 * segment_level, color="C0", linewidth=0.4, alpha=0.4)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("rxp - rxn (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    return save(figure, path)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Plots for doc/plots")
    parser.add_argument("--eye", help="lane.txt from a lane bench run; without it only the channel loss is drawn")
    parser.add_argument("--eye-title", default="far-end eye, tt, slice extracted")
    args = parser.parse_args(argv)
    plot_channel_loss(Path("doc/plots/channel_loss.png"))
    if args.eye:
        plot_eye(Path(args.eye), Path("doc/plots/eye_tt.png"), title=args.eye_title)


if __name__ == "__main__":
    main()
