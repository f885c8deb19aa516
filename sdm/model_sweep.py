"""SNDR of the model against input level in both modes, and a long spectrum of each mode."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sdm import model_bench  # noqa: E402
from sdm.spectrum import blackman_harris, power_spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "sweep"), help="run folder")
    parser.add_argument("--params-dir", default=None,
                        help="folder with params_fast.txt and params_lp.txt of a model bench run; "
                             "without it the block decks run first at tt")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the plots")
    args = parser.parse_args(argv)
    folder, doc = Path(args.dir), Path(args.doc)
    folder.mkdir(parents=True, exist_ok=True)

    if args.params_dir:
        params = {lp: model_bench.read_params(Path(args.params_dir) / f"params_{mode['name']}.txt")
                  for lp, mode in model_bench.MODES.items()}
    else:
        params = model_bench.block_parameters(folder / "blocks", temperature=27, supply=1.8)
        params = {lp: {key: value for key, value in mode.items() if key in model_bench.PARAMETER_NAMES}
                  for lp, mode in params.items()}

    # SNDR against input level, 2^15 samples
    levels = np.arange(-80, 1, 5.0)
    figure, axis = plt.subplots(figsize=(6, 4))
    print("| Input (dBFS) | SNDR fast (dB) | SNDR low power (dB) |")
    print("|---|---|---|")
    table = {}
    for lp, mode in model_bench.MODES.items():
        values = []
        for level in levels:
            try:
                sndr, _, _ = model_bench.model_figures(params[lp], lp, level_dbfs=level, folder=folder)
            except ValueError:
                sndr = float("nan")
            values.append(sndr)
        table[lp] = values
        axis.plot(levels, values, marker="o", markersize=3, label=f"{mode['name']}, OSR {mode['osr']}")
    for index, level in enumerate(levels):
        print(f"| {level:.0f} | {table[0][index]:.1f} | {table[1][index]:.1f} |")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("Model at tt, block parameters from the tt decks")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(doc / "model_sndr_sweep.png", dpi=80)
    plt.close(figure)

    # one long spectrum a mode at -3 dBFS
    count = 2 ** 16
    for lp, mode in model_bench.MODES.items():
        sndr, sfdr, codes = model_bench.model_figures(params[lp], lp, count=count, folder=folder)
        print(f"{mode['name']}: 2^16 samples at -3 dBFS, SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
        power = power_spectrum(codes * model_bench.VR / 2)
        window_gain = np.sum(blackman_harris(count)) ** 2
        full_scale = (model_bench.VR / 2) ** 2 * window_gain
        frequency = np.arange(len(power)) * mode["fs"] / count
        figure, axis = plt.subplots(figsize=(6, 4))
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
        axis.axvline(mode["fs"] / (2 * mode["osr"]), color="gray", linestyle="--", linewidth=0.8)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("power (dBFS)")
        axis.set_title(f"Model at tt, {mode['name']} mode, -3 dBFS, SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB")
        axis.grid(True, alpha=0.3)
        figure.tight_layout()
        figure.savefig(doc / f"model_spectrum_{mode['name']}.png", dpi=80)
        plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
