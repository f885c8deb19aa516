"""Difference equations of the second-order five-level loop, run once a clock."""

import argparse
import sys

import numpy as np

from sdm.spectrum import sndr_db

VR = 0.8


def quantize(x2, s2, vr=VR):
    """Five-level code from x2, thresholds at s2 * (+-Vr/4, +-3Vr/4)."""
    scaled = x2 / s2
    return (np.int64(scaled > vr / 4) + np.int64(scaled > 3 * vr / 4)
            - np.int64(scaled < -vr / 4) - np.int64(scaled < -3 * vr / 4))


def run(u, s1=0.25, s2=0.5, vr=VR):
    """Code v[n] and the states x1[n], x2[n] for the input u[n] (volts, differential)."""
    count = len(u)
    v = np.zeros(count, dtype=np.int64)
    x1 = np.zeros(count + 1)
    x2 = np.zeros(count + 1)
    for n in range(count):
        v[n] = quantize(x2[n], s2, vr)
        x1[n + 1] = x1[n] + s1 * (u[n] - v[n] * vr / 2)
        x2[n + 1] = x2[n] + (s2 / s1) * x1[n] - s2 * v[n] * vr
    return v, x1[:-1], x2[:-1]


def tone(level_dbfs, bin_index, count, vr=VR):
    return vr * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * bin_index * np.arange(count) / count)


def sqnr(s2, osr, level_dbfs=-3.0, count=2 ** 16, bin_index=None):
    bin_index = bin_index or _signal_bin(count, osr)
    v, x1, x2 = run(tone(level_dbfs, bin_index, count), s2=s2)
    return sndr_db(v * VR / 2, bin_index, count // (2 * osr)), np.max(np.abs(x1)), np.max(np.abs(x2))


def _signal_bin(count, osr):
    """An odd bin near a third of the band, so that the tone is coherent and its harmonics fall in band."""
    target = count // (2 * osr) // 3
    return target | 1


def stable_limit(s2, count=2 ** 14, osr=32):
    """Highest input level in dBFS, in 0.25 dB steps, at which x2 stays bounded."""
    best = None
    for level in np.arange(-6.0, 1.01, 0.25):
        v, x1, x2 = run(tone(level, _signal_bin(count, osr), count), s2=s2)
        if np.max(np.abs(x2)) > 4 * s2 * VR:
            break
        best = level
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--s2", type=float, nargs="+", default=[0.5, 0.4])
    args = parser.parse_args(argv)
    print("s2     osr  sqnr_db(-3dBFS)  x1_peak  x2_peak(-3)  x2_peak(-1)  stable_dbfs")
    for s2 in args.s2:
        for osr in (32, 64):
            value, peak1, peak2 = sqnr(s2, osr)
            _, _, peak2_high = sqnr(s2, osr, level_dbfs=-1.0)
            print(f"{s2:<6.3f} {osr:<4d} {value:15.1f} {peak1:8.3f} {peak2:12.3f} {peak2_high:12.3f}"
                  f" {stable_limit(s2, osr=osr):12.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
