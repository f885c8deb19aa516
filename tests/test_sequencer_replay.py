import re

import numpy as np
import pytest

from sdm.sequencer_replay import ReplayError, compress, first_slot, plan, replay_subckt, sequencer_cells, split

SUPPLY = 1.8
TCLK = 25e-9
PERIOD = 4 * TCLK
RELEASE = 4.37 * TCLK

NETLIST = """* a small sequencer
.subckt sequencer vccd vss clk rst_n p1 p1_b
+ p2
xff clk rst_n vss vss vccd vccd q sky130_fd_sc_hd__dfrtp_1
xnor q p2 vss vss vccd vccd e1 sky130_fd_sc_hd__nor2_1
xb e1 vss vss vccd vccd p1_b sky130_fd_sc_hd__inv_2
xd p1_b vss vss vccd vccd p1 sky130_fd_sc_hd__inv_2
xq q vss vss vccd vccd p2 sky130_fd_sc_hd__buf_2
.ends
"""


def ramp(time, at, rise=0.2e-9):
    return np.clip((time - at) / rise + 0.5, 0, 1)


def recording(rise_phase=30e-9, fall_phase=77e-9, periods=3, drift=0.0):
    """A core node that is low in reset and high from rise_phase to fall_phase of every fs clock."""
    start = first_slot(RELEASE, TCLK)
    time = np.arange(0, start + (periods + 0.5) * PERIOD, 10e-12)
    wave = np.zeros_like(time)
    for k in range(periods + 1):
        shift = k * drift
        wave += ramp(time, start + k * PERIOD + rise_phase + shift) - ramp(time, start + k * PERIOD + fall_phase + shift)
    sync = ramp(time, start - TCLK + 0.25e-9)
    return {"time": time, "v(xseq.e1)": SUPPLY * wave, "v(xseq.rsync_n)": SUPPLY * sync}, start


def played(x, y, at):
    return np.interp(at, x, y)


def test_first_slot_is_the_third_rising_clock_edge_after_release():
    # release at 4.37 clk periods; rising edges at 4.5, 5.5 and 6.5 periods (mid-point 50 ps later)
    assert first_slot(RELEASE, TCLK) == pytest.approx(6.5 * TCLK + 50e-12)


def test_compress_keeps_a_step_and_leaves_no_sample_off_by_more_than_its_tolerance():
    x = np.linspace(0, 10e-9, 1001)
    y = SUPPLY * ramp(x, 4e-9, 0.5e-9) + 0.001 * np.sin(x / 1e-9)
    vx, vy = compress(x, y, 0.002)
    assert len(vx) < 40
    assert np.max(np.abs(np.interp(x, vx, vy) - y)) <= 0.002 + 1e-12
    tight = compress(x, y, 0.0002)[0]
    assert len(tight) > len(vx)


def test_the_played_fs_clock_puts_each_edge_at_its_recorded_phase_and_order():
    waves, start = recording(30e-9, 77e-9)
    origin, period, out = plan(waves, ["e1"], SUPPLY, TCLK, RELEASE)
    assert period == pytest.approx(PERIOD)
    # the quiet point is the middle of the stretch from the fall at 77 ns to the next rise at 130 ns
    assert origin == pytest.approx(3.5e-9, abs=0.1e-9)
    reset_x, reset_y, period_x, period_y = out["e1"]
    assert reset_y[-1] == pytest.approx(0, abs=1e-3)
    # rising edge at 30 ns after the slot, falling at 77 ns: mid-level there, high between, low outside
    assert played(period_x, period_y, 30e-9 - origin) == pytest.approx(SUPPLY / 2, abs=0.01)
    assert played(period_x, period_y, 77e-9 - origin) == pytest.approx(SUPPLY / 2, abs=0.01)
    assert played(period_x, period_y, 50e-9 - origin) == pytest.approx(SUPPLY, abs=0.01)
    assert played(period_x, period_y, 90e-9 - origin) == pytest.approx(0, abs=0.01)
    # a node that rises once before the first slot is played from the recording ahead of it
    reset_x, reset_y, *_ = plan(waves, ["e1", "rsync_n"], SUPPLY, TCLK, RELEASE)[2]["rsync_n"]
    assert played(reset_x, reset_y, -TCLK + 0.25e-9) == pytest.approx(SUPPLY / 2, abs=0.01)
    assert played(reset_x, reset_y, -2 * TCLK) == pytest.approx(0, abs=0.01)


def test_the_subckt_plays_the_period_from_the_deck_s_own_first_slot():
    waves, start = recording()
    origin, period, out = plan(waves, ["e1"], SUPPLY, TCLK, RELEASE)
    ports, cells = sequencer_cells(NETLIST)
    drivers, core, port_inputs = split(ports, cells)
    text = replay_subckt(ports, drivers, port_inputs, origin, period, out, first_slot_time=1e-6)
    assert text.count(".subckt sequencer_replay vccd vss clk rst_n p1 p1_b p2") == 1
    assert re.search(rf"time < {1e-6 + origin:.9e} \?", text.replace("\n+ ", " "))
    assert "xb e1 vss vss vccd vccd p1_b sky130_fd_sc_hd__inv_2" in text
    assert "xnor" not in text and "xff" not in text


def test_split_finds_the_drivers_their_core_inputs_and_the_ports_the_core_loads():
    ports, cells = sequencer_cells(NETLIST)
    assert ports == ["vccd", "vss", "clk", "rst_n", "p1", "p1_b", "p2"]
    drivers, core, port_inputs = split(ports, cells)
    assert [cell[0] for cell in drivers] == ["xb", "xd", "xq"]
    assert core == ["e1", "q"]
    # clk and rst_n (the flop) and p2 (the NOR) are ports that the core cells take
    assert port_inputs == ["clk", "p2", "rst_n"]


def test_a_driver_that_is_not_a_buffer_or_inverter_is_refused():
    ports, cells = sequencer_cells(NETLIST.replace("xq q vss", "xq q e1 vss").replace("buf_2", "nand2_1"))
    with pytest.raises(ReplayError):
        split(ports, cells)


def test_a_missing_sequencer_a_missing_node_or_a_short_recording_fails():
    with pytest.raises(ReplayError):
        sequencer_cells(NETLIST.replace("sequencer", "other"))
    waves, start = recording()
    with pytest.raises(KeyError):
        plan(waves, ["e2"], SUPPLY, TCLK, RELEASE)
    short, start = recording(periods=1)
    with pytest.raises(ReplayError):
        plan(short, ["e1"], SUPPLY, TCLK, RELEASE)


def test_a_recording_whose_fs_clocks_differ_fails():
    # the edges move by 1 ns from one fs clock to the next: not a repeating sequencer
    waves, start = recording(drift=1e-9)
    with pytest.raises(ReplayError):
        plan(waves, ["e1"], SUPPLY, TCLK, RELEASE)
