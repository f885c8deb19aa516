"""Plot x1 and the five-level code of a whole-modulator run from its raw file."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sdm import bitstream, raw  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="modulator.raw of a modulator bench run")
    parser.add_argument("png")
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    waves = raw.read_raw(args.raw)
    time = waves["time"]
    edges, code = bitstream.codes(time, [waves[f"v(therm{bit})"] for bit in range(4)], waves["v(fs_clk)"], args.supply)
    x1 = waves["v(xdut.x1p)"] - waves["v(xdut.x1n)"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=90)
    top.plot(time * 1e6, x1, linewidth=0.6)
    top.set_ylabel("x1 (V)")
    top.grid(alpha=0.3)
    bottom.step(edges * 1e6, code, where="post", linewidth=0.8)
    running = np.cumsum(code) / np.arange(1, len(code) + 1)
    bottom.plot(edges * 1e6, running, linewidth=1.0, label="running mean")
    bottom.axhline(0.6, color="gray", linestyle=":", linewidth=0.8, label="0.3 FS")
    bottom.set_ylabel("code v")
    bottom.set_xlabel("time (us)")
    bottom.set_yticks([-2, -1, 0, 1, 2])
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
