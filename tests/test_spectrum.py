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
