"""Figures for the documentation."""

import shutil
from pathlib import Path

import matplotlib
import numpy as np

from bobsled import channel, channel_spice

matplotlib.use("Agg")
import matplotlib.pyplot as plt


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
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path
