"""Windowed spectrum, SNDR and SFDR of a coherently sampled tone."""

import numpy as np

# Bins on each side of the tone and of DC that hold the window's main lobe
LOBE = 3


def blackman_harris(count):
    n = np.arange(count)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * n / count) + a[2] * np.cos(4 * np.pi * n / count)
            - a[3] * np.cos(6 * np.pi * n / count))


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError("a record of at least 64 samples is needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a number")
    window = blackman_harris(len(samples))
    spectrum = np.fft.rfft((samples - np.mean(samples)) * window)
    return np.abs(spectrum) ** 2


def _check(count, bin_index, band_bins):
    if not LOBE < bin_index < band_bins - LOBE:
        raise ValueError(f"the tone at bin {bin_index} is not inside the band of {band_bins} bins")
    if band_bins > count // 2:
        raise ValueError("the band reaches past half the sample rate")


def sndr_db(samples, bin_index, band_bins):
    """Signal over everything else from bin LOBE+1 up to band_bins, in dB."""
    power = power_spectrum(samples)
    _check(len(samples), bin_index, band_bins)
    signal = np.sum(power[bin_index - LOBE:bin_index + LOBE + 1])
    band = power[LOBE + 1:band_bins + 1]
    rest = np.sum(band) - signal
    if rest <= 0:
        raise ValueError("no noise was found in the band")
    return 10 * np.log10(signal / rest)


def sfdr_db(samples, bin_index, band_bins):
    """Signal over the largest other lobe in the band, in dB."""
    power = power_spectrum(samples)
    _check(len(samples), bin_index, band_bins)
    signal = np.sum(power[bin_index - LOBE:bin_index + LOBE + 1])
    worst = 0.0
    for centre in range(2 * LOBE + 1, band_bins - LOBE + 1):
        if abs(centre - bin_index) <= 2 * LOBE:
            continue
        worst = max(worst, np.sum(power[centre - LOBE:centre + LOBE + 1]))
    if worst <= 0:
        raise ValueError("no spur was found in the band")
    return 10 * np.log10(signal / worst)
