import numpy as np
import pytest

from sdm.modulator_bench import integrator_steps, measure, own_levels

SUPPLY = 1.8
TCLK = 25e-9
PERIOD = 4 * TCLK


def waves_for(codes, vin=0.24, vr=0.8, current=1.2e-3, offset=1.5e-3, trelease=4 * PERIOD + 0.37 * TCLK):
    """Waveforms of a modulator that puts out the given codes, one per fs clock after release."""
    count = len(codes) + 6
    time = np.arange(0, trelease + count * PERIOD, 0.5e-9)
    clock = np.where(((time - trelease - 0.1 * PERIOD) % PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    clock[time < trelease] = 0.0
    cycle = np.floor((time - trelease - 0.1 * PERIOD + 0.6 * PERIOD) / PERIOD).astype(int)
    therm = [np.zeros_like(time) for _ in range(4)]
    for n, code in enumerate(codes):
        ones = code + 2
        here = cycle == n
        for bit in range(ones):
            therm[bit][here] = SUPPLY
    x1 = np.where(time < trelease, offset, 0.1)
    return {"time": time, "v(therm0)": therm[0], "v(therm1)": therm[1], "v(therm2)": therm[2], "v(therm3)": therm[3],
            "v(fs_clk)": clock, "v(xdut.x1p)": 0.9 + x1 / 2, "v(xdut.x1n)": 0.9 - x1 / 2,
            "i(vdda_s)": np.full_like(time, -current), "v(vrefp)": np.full_like(time, 0.9 + vr / 2),
            "v(vrefn)": np.full_like(time, 0.9 - vr / 2), "v(vinp)": np.full_like(time, 0.9 + vin / 2),
            "v(vinn)": np.full_like(time, 0.9 - vin / 2)}, trelease


def test_a_code_of_mean_0_6_meets_0_3_fs():
    # 3 of every 5 codes are +1 and 2 are 0 ... mean 0.6, so half of it is 0.3 of full scale
    codes = np.tile([1, 0, 1, 0, 1], 60)
    waves, trelease = waves_for(codes)
    figures = measure(waves, trelease, TCLK, 32, 256, SUPPLY)
    assert figures["input_fs"] == pytest.approx(0.3)
    assert figures["code_mean"] == pytest.approx(0.6, abs=2e-3)
    assert figures["mean_error_pct"] < 0.1
    assert figures["idda_ua"] == pytest.approx(1200, rel=1e-6)
    assert figures["ota1_offset_mv"] == pytest.approx(1.5, rel=1e-6)


def test_an_error_is_seen_with_its_size():
    # mean code 0.64 against 0.6: 2 % of full scale
    codes = np.tile((np.arange(25) * 16 // 25 != (np.arange(25) + 1) * 16 // 25).astype(int), 12)
    waves, trelease = waves_for(codes)
    figures = measure(waves, trelease, TCLK, 32, 256, SUPPLY)
    expected = abs(np.mean(codes) / 2 - 0.3) * 100
    assert figures["mean_error_pct"] == pytest.approx(expected, abs=0.1)
    assert figures["mean_error_pct"] > 1


def test_the_sign_of_the_code_counts():
    waves, trelease = waves_for(np.tile([-1, 0, -1, 0, -1], 60))
    figures = measure(waves, trelease, TCLK, 32, 256, SUPPLY)
    assert figures["code_mean"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["mean_error_pct"] == pytest.approx(60, abs=0.2)


def test_a_short_or_missing_record_fails():
    waves, trelease = waves_for(np.tile([1, 0, 1, 0, 1], 20))
    with pytest.raises(ValueError):
        measure(waves, trelease, TCLK, 32, 256, SUPPLY)
    waves, trelease = waves_for(np.tile([1, 0, 1, 0, 1], 60))
    del waves["v(fs_clk)"]
    with pytest.raises(KeyError):
        measure(waves, trelease, TCLK, 32, 256, SUPPLY)


def test_a_drawn_level_in_the_cell_netlist_is_not_included_again(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* extracted\n.SUBCKT halfref vdda vss\n.ends\n.subckt comparator a b\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt halfref_ota vdda vss\n.ends\n")
    assert own_levels(drawn) == ["integrator1", "integrator2", "quantizer", "sd_modulator"]
    assert own_levels(schematic) == ["integrator1", "integrator2", "quantizer", "halfref", "sd_modulator"]


def test_a_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        own_levels(tmp_path / "absent.spice")


def steps_waves(codes, levels, leak=-0.002, constant=0.05, x_start=0.0):
    """A modulator whose x1 steps by constant + leak x1 + levels[v] over each phase 1."""
    waves, trelease = waves_for(codes)
    time = waves["time"]
    period_start = trelease + 0.1 * PERIOD
    x1 = np.full_like(time, x_start)
    value = x_start
    for n, code in enumerate(codes):
        # x1 moves in the middle of phase 1 of clock n
        end = period_start + n * PERIOD + PERIOD / 4
        value = value + constant + leak * value + levels[code]
        x1[time >= end] = value
    waves["v(xdut.x1p)"] = 0.9 + x1 / 2
    waves["v(xdut.x1n)"] = 0.9 - x1 / 2
    return waves, trelease


def test_integrator_steps_are_found_per_code():
    rng = np.random.default_rng(5)
    codes = rng.choice([0, 1, -1], size=300, p=[0.5, 0.3, 0.2])
    levels = {0: 0.0, 1: -0.1003, -1: 0.0998}
    waves, trelease = steps_waves(codes, levels)
    found = integrator_steps(waves, trelease, SUPPLY, 16, 256)
    assert found["levels"][1] == pytest.approx(-0.1003, abs=1e-6)
    assert found["levels"][-1] == pytest.approx(0.0998, abs=1e-6)
    assert found["leak"] == pytest.approx(-0.002, abs=1e-6)
    assert 2 not in found["levels"]


def test_a_code_seen_too_few_times_to_fit_does_not_bend_the_leak():
    # code +2 three times, under the fit's eight: its -0.2 V steps must not be read as leakage
    rng = np.random.default_rng(7)
    codes = rng.choice([0, 1], size=300, p=[0.4, 0.6])
    codes[[40, 120, 200]] = 2
    levels = {0: 0.0, 1: -0.1003, 2: -0.2006}
    waves, trelease = steps_waves(codes, levels, constant=0.06)
    found = integrator_steps(waves, trelease, SUPPLY, 16, 256)
    assert 2 not in found["levels"]
    assert found["leak"] == pytest.approx(-0.002, abs=1e-6)
    assert found["levels"][1] == pytest.approx(-0.1003, abs=1e-6)


def test_integrator_steps_need_two_codes():
    waves, trelease = steps_waves(np.zeros(300, dtype=int), {0: 0.0})
    with pytest.raises(ValueError):
        integrator_steps(waves, trelease, SUPPLY, 16, 256)


def test_the_offset_is_read_at_the_end_of_reset():
    waves, trelease = waves_for(np.tile([1, 0, 1, 0, 1], 60), offset=1.5e-3)
    time = waves["time"]
    x1 = np.where(time < trelease - 3 * PERIOD, 0.7e-3, np.where(time < trelease, 1.5e-3, 0.1))
    waves["v(xdut.x1p)"], waves["v(xdut.x1n)"] = 0.9 + x1 / 2, 0.9 - x1 / 2
    figures = measure(waves, trelease, TCLK, 32, 256, SUPPLY)
    assert figures["ota1_offset_mv"] == pytest.approx(1.5, rel=1e-6)
