import numpy as np
import pytest

from sdm.bitstream import codes, rising_edges, sinc2_mean, sinc2_weights

SUPPLY = 1.8


def square(time, period, delay, high=SUPPLY):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_rising_edges_of_a_square_wave():
    time = np.linspace(0, 1e-6, 100001)
    wave = square(time, 100e-9, 5e-9)
    edges = rising_edges(time, wave, SUPPLY / 2)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(5e-9, abs=2e-11)
    assert np.diff(edges) == pytest.approx(np.full(9, 100e-9), abs=2e-11)


def test_falling_edges_are_not_taken():
    time = np.linspace(0, 1e-6, 100001)
    edges = rising_edges(time, SUPPLY - square(time, 100e-9, 5e-9), SUPPLY / 2)
    # the inverted wave rises where the square falls, half a period later
    assert edges[0] == pytest.approx(55e-9, abs=2e-11)


def test_codes_count_the_ones():
    time = np.linspace(0, 400e-9, 40001)
    clock = square(time, 100e-9, 10e-9)
    # therm moves 50 ns after each clock edge, so each edge sees the value set before it
    pattern = [[1, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 0], [0, 1, 1, 1]]
    therm = []
    for bit in range(4):
        wave = np.zeros_like(time)
        for cycle, word in enumerate(pattern):
            wave[(time >= cycle * 100e-9 - 40e-9) & (time < cycle * 100e-9 + 60e-9)] = SUPPLY * word[3 - bit]
        therm.append(wave)
    edges, values = codes(time, therm, clock, SUPPLY)
    assert list(values) == [2, 0, -2, 1]


def test_sinc2_weights_are_a_triangle_summing_to_one():
    weights = sinc2_weights(8)
    assert weights.sum() == pytest.approx(1.0)
    assert list(weights * 16) == pytest.approx([1, 2, 3, 4, 3, 2, 1])


def test_sinc2_mean_of_known_sequences():
    assert sinc2_mean(np.full(400, 0.6)) == pytest.approx(0.6)
    alternating = np.tile([1.0, 0.0], 200)
    assert sinc2_mean(alternating) == pytest.approx(0.5, abs=1e-3)
    # the settling samples are skipped
    start = np.concatenate([np.full(32, 5.0), np.full(300, -1.0)])
    assert sinc2_mean(start, 256, 32) == pytest.approx(-1.0)


def test_sinc2_mean_is_centred():
    ramp = np.arange(400, dtype=float)
    # a triangle over samples 32 .. 286 has its centre of mass at 159
    assert sinc2_mean(ramp, 256, 32) == pytest.approx(159.0)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        sinc2_mean(np.zeros(100), 256, 32)
    with pytest.raises(ValueError):
        sinc2_weights(7)
    with pytest.raises(ValueError):
        codes(np.arange(3.0), [np.zeros(3)] * 3, np.zeros(3), SUPPLY)
