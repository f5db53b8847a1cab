# Datasheet plots of a linearity bench run: DNL and INL, and the spectrum, of both ranges
# Usage: python3 scripts/linearity_png.py RUN_DIR OUT_DIR LABEL
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RANGES = ("normal", "extended")


def read_table(path, columns, rows):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (rows, columns) or not np.all(np.isfinite(data)):
        sys.exit(f"linearity_png: {path} is not {rows} rows of {columns} numbers")
    return data


def static_plot(run, out, label):
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True, dpi=90)
    for column, name in enumerate(RANGES):
        data = read_table(os.path.join(run, f"static_{name}.txt"), 3, 1022)
        for row, (index, what) in enumerate(((1, "DNL"), (2, "INL"))):
            ax = axes[row][column]
            ax.plot(data[:, 0], data[:, index], linewidth=0.6, color="C0" if row == 0 else "C1")
            ax.axhline(0.0, color="0.5", linewidth=0.5)
            ax.set_xlim(0, 1023)
            ax.set_ylabel(f"{what} (LSB)")
            ax.grid(True, linewidth=0.3)
            if row == 0:
                ax.set_title(f"{name} range", fontsize=10)
            else:
                ax.set_xlabel("code")
    fig.suptitle(f"DNL and endpoint INL, noise off\n{label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "linearity_static.png"))
    plt.close(fig)


def spectrum_plot(run, out, label):
    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True, dpi=90)
    for ax, name in zip(axes, RANGES):
        path = os.path.join(run, f"spectrum_{name}.txt")
        data = np.loadtxt(path, ndmin=2)
        if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 512 or not np.all(np.isfinite(data)):
            sys.exit(f"linearity_png: {path} is not rows of bin, frequency and dBFS")
        ax.plot(data[:, 1] / 1e3, data[:, 2], linewidth=0.4, color="C0")
        ax.set_xlim(0, 500)
        ax.set_ylim(-160, 5)
        ax.set_ylabel("dBFS")
        ax.set_title(f"{name} range", fontsize=10)
        ax.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("frequency (kHz)")
    fig.suptitle(f"Spectrum of a -1 dBFS sine, noise on\n{label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "linearity_spectrum.png"))
    plt.close(fig)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: linearity_png.py RUN_DIR OUT_DIR LABEL")
    run, out, label = sys.argv[1:]
    static_plot(run, out, label)
    spectrum_plot(run, out, label)


if __name__ == "__main__":
    main()
