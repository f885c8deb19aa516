import numpy as np
import pytest

from sdm import model_bench
from sdm.model_bench import MeasureError

CODES = model_bench.WARM_CODES + model_bench.MEASURED_CODES
FIRST = len(model_bench.WARM_CODES)


def integrate(levels, offset=0.0, gain=1.0, int2_gain=1.0, vr=0.8):
    """x1 and x2 of an ideal-form loop with known levels, offset and gains."""
    x1, x2 = [0.0], [0.0]
    for code in CODES:
        level = 0.0 if code == 0 else levels[code]
        x2.append(x2[-1] + int2_gain * (x1[-1] - 0.25 * code * vr))
        x1.append(x1[-1] + 0.25 * (gain * 2 * offset - level))
    return np.array(x1), np.array(x2)


def test_dac_terms_read_known_levels_offset_and_gains():
    levels = {-2: -0.8016, -1: -0.4003, 1: 0.4011, 2: 0.8016}
    x1, x2 = integrate(levels, offset=1.5e-3, gain=1.002, int2_gain=0.993)
    terms = model_bench.dac_terms(x1, x2, CODES, FIRST, 0.8)
    assert terms["level_p1"] == pytest.approx(0.4011, abs=1e-9)
    assert terms["level_m1"] == pytest.approx(-0.4003, abs=1e-9)
    assert terms["level_p2"] == pytest.approx(0.8016, abs=1e-9)
    assert terms["int1_gain"] == pytest.approx(1.002, abs=1e-9)
    assert terms["ota1_offset"] == pytest.approx(1.5e-3, rel=1e-6)
    assert terms["int2_gain"] == pytest.approx(0.993, abs=1e-9)


def test_dac_terms_keep_the_sign_of_the_offset():
    levels = {-2: -0.8, -1: -0.4, 1: 0.4, 2: 0.8}
    x1, x2 = integrate(levels, offset=-2e-3)
    assert model_bench.dac_terms(x1, x2, CODES, FIRST, 0.8)["ota1_offset"] == pytest.approx(-2e-3, rel=1e-6)


def test_dac_terms_fail_on_garbled_or_swapped_readings():
    levels = {-2: -0.8, -1: -0.4, 1: 0.4, 2: 0.8}
    x1, x2 = integrate(levels)
    broken = x1.copy()
    broken[6] = np.nan
    with pytest.raises(MeasureError):
        model_bench.dac_terms(broken, x2, CODES, FIRST, 0.8)
    with pytest.raises(MeasureError):
        model_bench.dac_terms(-x1, x2, CODES, FIRST, 0.8)
    with pytest.raises(MeasureError):
        model_bench.dac_terms(x1[:-1], x2, CODES, FIRST, 0.8)


def strobe_record(thresholds, supply=1.8, clocks=40, tclk=25e-9):
    """Latch strobes, ramps and ideal comparator outputs that switch at known thresholds."""
    time = np.arange(0, clocks * 4 * tclk, tclk / 20)
    phase = (time / tclk) % 4
    lat = np.where((phase >= 3) & (phase < 4), supply, 0.0)
    stop = (3 + 4 * (clocks - 1)) * tclk
    inputs, outputs = [], []
    for index, threshold in enumerate(thresholds):
        ideal = model_bench.THRESHOLDS[index]
        ramp = ideal - 0.04 + 0.08 * np.clip(time / stop, 0, 1)
        latched = np.zeros_like(time)
        state = 0.0
        for position, instant in enumerate(time):
            if position and lat[position] > 0 and lat[position - 1] == 0:
                state = supply if ramp[position] > threshold else 0.0
            latched[position] = state
        inputs.append(ramp)
        outputs.append(latched)
    return time, lat, outputs, inputs


def test_comparator_offsets_read_known_thresholds_in_either_order():
    wanted = [-0.15 + 0.012, -0.05 - 0.007, 0.05 + 0.003, 0.15 - 0.021]
    time, lat, outputs, inputs = strobe_record(wanted)
    offsets = model_bench.comparator_offsets(time, lat, outputs, inputs, 1.8)
    assert offsets == pytest.approx([0.012, -0.007, 0.003, -0.021], abs=1.5e-3)


def test_comparator_offsets_fail_when_a_comparator_never_switches():
    time, lat, outputs, inputs = strobe_record([-0.15, -0.05, 0.05, 0.3])
    with pytest.raises(MeasureError):
        model_bench.comparator_offsets(time, lat, outputs, inputs, 1.8)


def noise_record(white_density, flicker, gain=1.5, corner=20e6):
    frequency = np.logspace(0, 9, 91)
    inoise = np.sqrt(white_density + flicker / frequency)
    onoise = inoise * gain / np.sqrt(1 + (frequency / corner) ** 2)
    return frequency, onoise, inoise


def test_noise_terms_read_known_flicker_and_white_noise():
    density, flicker, corner = 4e-17, 1e-12, 20e6
    terms = model_bench.noise_terms(*noise_record(density, flicker, corner=corner), 27)
    assert terms["ota1_noise_gain"] == pytest.approx(1.5, rel=1e-3)
    assert terms["noise_flicker"] == pytest.approx(4 * flicker, rel=0.02)
    # white output noise of a one-pole band, pi/2 corner, over the gain, times 4
    assert terms["ota1_thermal_v2"] == pytest.approx(4 * density * np.pi / 2 * corner, rel=0.05)
    ktc = 8 * 1.380649e-23 * 300.15 / 1e-12
    assert terms["noise_white"] ** 2 == pytest.approx(terms["ota1_thermal_v2"] + ktc, rel=1e-9)


def test_noise_terms_fail_on_a_garbled_spectrum():
    frequency, onoise, inoise = noise_record(4e-17, 1e-12)
    onoise[10] = np.nan
    with pytest.raises(MeasureError):
        model_bench.noise_terms(frequency, onoise, inoise, 27)
    with pytest.raises(MeasureError):
        model_bench.noise_terms(frequency[:10], onoise[:10], inoise[:10], 27)


def test_read_spectrum_of_a_wrdata_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+00  2.0e-06  1.0e+00  1.0e-06\n 1.0e+01  3.0e-07  1.0e+01  2.0e-07\n")
    frequency, onoise, inoise = model_bench.read_spectrum(path)
    assert list(frequency) == [1.0, 10.0] and list(onoise) == [2e-6, 3e-7] and list(inoise) == [1e-6, 2e-7]
    path.write_text(" 1.0e+00  2.0e-06\n 1.0e+01 oops\n")
    with pytest.raises(MeasureError):
        model_bench.read_spectrum(path)


def test_parameter_file_round_trip_and_garbled_lines(tmp_path):
    path = tmp_path / "params.txt"
    params = {"ota1_gain": 1700.0, "level_p1": 0.40032, "comp_offset3": -0.0042, "other_figure": 3.0}
    model_bench.write_params(params, path)
    assert model_bench.read_params(path) == {"ota1_gain": 1700.0, "level_p1": 0.40032, "comp_offset3": -0.0042}
    path.write_text("ota1_gain 1700\nlevel_p1\n")
    with pytest.raises(MeasureError):
        model_bench.read_params(path)
    path.write_text("ota1_gain nan\n")
    with pytest.raises(MeasureError):
        model_bench.read_params(path)
    path.write_text("unknown_term 1\n")
    with pytest.raises(MeasureError):
        model_bench.read_params(path)


def test_run_modes_follow_the_mode_pin():
    assert model_bench.run_modes("") == (0, 1)
    assert model_bench.run_modes("0") == (0,)
    assert model_bench.run_modes("1") == (1,)
    assert model_bench.run_modes("1.0") == (1,)


def test_run_modes_refuse_a_garbled_mode_pin():
    for setting in ("2", "-1", "0.5", "fast", "nan"):
        with pytest.raises(ValueError):
            model_bench.run_modes(setting)
