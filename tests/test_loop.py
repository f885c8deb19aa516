import numpy as np
import pytest

from sdm.loop import quantize, run, sqnr, tone


def test_thresholds_sit_at_quarter_and_three_quarter_vr():
    s2 = 0.25
    x2 = np.array([-0.16, -0.14, -0.06, -0.04, 0.0, 0.04, 0.06, 0.14, 0.16])
    assert list(quantize(x2, s2)) == [-2, -1, -1, 0, 0, 0, 1, 1, 2]


def test_dc_input_gives_its_mean_code():
    v, x1, x2 = run(np.full(4096, 0.3 * 0.8))
    assert np.mean(v[64:]) / 2 == pytest.approx(0.3, abs=2e-3)
    negative, _, _ = run(np.full(4096, -0.3 * 0.8))
    assert np.mean(negative[64:]) / 2 == pytest.approx(-0.3, abs=2e-3)


def test_second_order_shaping_gains_about_15_db_an_octave():
    fast, _, _ = sqnr(0.25, 32, count=2 ** 14)
    slow, _, _ = sqnr(0.25, 64, count=2 ** 14)
    assert 68 < fast < 75
    assert 12 < slow - fast < 18


def test_x2_scales_with_s2():
    u = tone(-3, 41, 4096)
    _, _, half = run(u, s2=0.5)
    _, _, quarter = run(u, s2=0.25)
    assert np.max(np.abs(half)) == pytest.approx(2 * np.max(np.abs(quarter)), rel=1e-6)
