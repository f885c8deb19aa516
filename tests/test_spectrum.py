import numpy as np
import pytest

from sdm.spectrum import sfdr_db, sndr_db

COUNT = 2 ** 14
BAND = COUNT // 64
BIN = 41


def tone(amplitude=1.0, bin_index=BIN):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(COUNT) / COUNT)


def test_sndr_of_a_tone_in_white_noise():
    # noise power sigma^2 spread evenly over COUNT/2 bins, a share BAND/(COUNT/2) of it in band
    sigma = 1e-3
    noise = np.random.default_rng(7).normal(0, sigma, COUNT)
    expected = 10 * np.log10(0.5 / (sigma ** 2 * BAND / (COUNT / 2)))
    assert sndr_db(tone() + noise, BIN, BAND) == pytest.approx(expected, abs=0.7)


def test_sndr_tracks_the_amplitude():
    noise = np.random.default_rng(3).normal(0, 1e-3, COUNT)
    full = sndr_db(tone() + noise, BIN, BAND)
    half = sndr_db(tone(0.5) + noise, BIN, BAND)
    assert full - half == pytest.approx(6.02, abs=0.5)


def test_sfdr_picks_the_larger_spur_in_either_order():
    small, large = 10 ** (-100 / 20), 10 ** (-80 / 20)
    one = tone() + tone(small, 3 * BIN) + tone(large, 5 * BIN // 2 * 2 + 1)
    two = tone() + tone(large, 3 * BIN) + tone(small, 5 * BIN // 2 * 2 + 1)
    assert sfdr_db(one, BIN, BAND) == pytest.approx(80, abs=0.5)
    assert sfdr_db(two, BIN, BAND) == pytest.approx(80, abs=0.5)


def test_a_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        sndr_db(tone(bin_index=BAND + 10), BAND + 10, BAND)


def test_garbled_and_short_records_fail():
    record = tone()
    record[100] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record, BIN, BAND)
    with pytest.raises(ValueError):
        sndr_db(np.ones(10), 2, 5)


def flat_noise(count, sigma, seed):
    """Noise of exactly sigma rms with equal power in every bin and random phases."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, count // 2 - 1)
    spectrum = np.concatenate(([0], np.exp(1j * phases), [0]))
    noise = np.fft.irfft(spectrum, count)
    return noise * sigma / np.std(noise)


@pytest.mark.parametrize("count, osr, snr", [(2 ** 15, 32, 66.0), (2 ** 16, 32, 70.0),
                                             (2 ** 15, 64, 76.0), (2 ** 16, 64, 85.0)])
def test_sndr_of_a_known_snr_in_each_mode(count, osr, snr):
    band = count // (2 * osr)
    bin_index = (band // 5) | 1
    signal = 0.566 * np.sin(2 * np.pi * bin_index * np.arange(count) / count)
    # noise bins counted in band: LOBE+1 to band, less the tone's lobe
    counted = band - 3 - 7
    sigma = np.sqrt(0.566 ** 2 / 2 / 10 ** (snr / 10) * (count / 2) / counted)
    for seed in (1, 2):
        assert sndr_db(signal + flat_noise(count, sigma, seed), bin_index, band) == pytest.approx(snr, abs=0.5)


def test_sndr_is_not_fooled_by_a_factor_of_two_in_noise():
    count, band, bin_index = 2 ** 15, 256, 51
    signal = np.sin(2 * np.pi * bin_index * np.arange(count) / count)
    one = sndr_db(signal + flat_noise(count, 1e-4, 3), bin_index, band)
    two = sndr_db(signal + flat_noise(count, 2e-4, 3), bin_index, band)
    assert one - two == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("count, osr", [(2 ** 15, 32), (2 ** 15, 64), (2 ** 16, 64)])
def test_sfdr_of_known_harmonics_in_either_order(count, osr):
    band = count // (2 * osr)
    bin_index = (band // 5) | 1
    n = np.arange(count)
    noise = flat_noise(count, 1e-7, 5)

    def record(second, third):
        return (np.sin(2 * np.pi * bin_index * n / count) + second * np.sin(2 * np.pi * 2 * bin_index * n / count)
                + third * np.sin(2 * np.pi * 3 * bin_index * n / count) + noise)

    assert sfdr_db(record(10 ** (-95 / 20), 10 ** (-85 / 20)), bin_index, band) == pytest.approx(85, abs=0.3)
    assert sfdr_db(record(10 ** (-85 / 20), 10 ** (-95 / 20)), bin_index, band) == pytest.approx(85, abs=0.3)


def test_missing_and_garbled_records_fail():
    for record in (np.array([]), np.full(2 ** 12, np.inf), np.ones((64, 64)), np.array(["x"] * 100, dtype=object)):
        with pytest.raises((ValueError, TypeError)):
            sndr_db(record, 41, 128)
        with pytest.raises((ValueError, TypeError)):
            sfdr_db(record, 41, 128)
