"""Plot the integrator step responses written by the settling bench (its settling_wave files)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Clock k of the bench starts its phase 1 at (8.5 + 4k) master periods; clocks 10 to 13 are measured
FIRST_CLOCK = 10
LAST_CLOCK = 13


def read_wave(path):
    """Time, x1, x2 and p1e from a wrdata file of four vectors."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 8:
        raise ValueError(f"{path}: expected four time and value column pairs")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fast", help="settling_wave of a run with lp = 0")
    parser.add_argument("low_power", help="settling_wave of a run with lp = 1")
    parser.add_argument("png")
    parser.add_argument("--supply", type=float, default=1.62)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(2, 2, sharey="row", figsize=(8, 5), dpi=90)
    for column, (path, tclk, label) in enumerate(((args.fast, 25e-9, "fast mode"),
                                                  (args.low_power, 100e-9, "low-power mode"))):
        time, x1, x2, p1e = read_wave(path)
        start = tclk * (8.5 + 4 * FIRST_CLOCK) - tclk
        stop = tclk * (8.5 + 4 * (LAST_CLOCK + 1)) - tclk
        window = (time >= start) & (time <= stop)
        shown = (time[window] - start) * 1e9
        high = p1e[window] > args.supply / 2
        for row, (wave, name) in enumerate(((x1, "x1 (V)"), (x2, "x2 (V)"))):
            axis = axes[row][column]
            axis.plot(shown, wave[window], linewidth=0.8)
            axis.fill_between(shown, 0, 1, where=high, transform=axis.get_xaxis_transform(),
                              color="tab:orange", alpha=0.12, linewidth=0)
            axis.grid(alpha=0.3)
            if column == 0:
                axis.set_ylabel(name)
        axes[0][column].set_title(label, fontsize=9)
        axes[1][column].set_xlabel("time (ns), phase 1 shaded")
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
