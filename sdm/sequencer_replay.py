"""The sequencer of the whole-modulator deck as its transistor drivers, fed by its own recorded core.

The sequencer's logic (reset synchronizer, Johnson counter, NOR latches and delay lines) does
not see the analog circuit: it takes clk, rst_n and vccd, and its only inputs from the rest of
the modulator are its own driver outputs p1, p2 and s2. After reset its nodes repeat every fs
clock. So the whole-modulator deck runs it in two steps. A short transient of the sequencer
alone (record_deck), at the run's own corner, supply, mismatch sample and clock, with every
output loaded as in benches/sequencer.sp and a tight truncation-error tolerance, records the inputs of its
output drivers. The whole-modulator deck then keeps the driver cells as transistors, the cells
whose output is a port of the sequencer, and feeds each driver input from a B source that plays
the recorded waveform back (replay_subckt): the recorded reset and release up to a quiet point
before the first slot, then one recorded fs clock, repeated. A B source sets no breakpoints, so
the deck's steps follow the drivers and the analog circuit alone.
"""

import re

import numpy as np

CORE_LOADS = 2.35e-15  # input of a sky130_fd_sc_hd__nor2_1 (Liberty, tt_025C_1v80: 2.373 / 2.353 fF)
TOLERANCE = 0.002  # volts of a recorded waveform that its played-back vertices may leave out
JITTER = 100e-12  # an edge may move this much from one recorded fs clock to the next: the
# recording's own error is 35 ps against a run at a 10 ps maximum step (tt, fast mode), and e1 moved
# by 51 ps at ss_cold in fast mode (CI run of 40b2228), where 50 ps refused the run


class ReplayError(ValueError):
    pass


def sequencer_cells(netlist_text, name="sequencer"):
    """(ports, cell lines) of subckt `name`, each cell line as a list of tokens."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ReplayError(f"no subckt {name} in the cell netlist")
    ports = found.group(1).split()
    cells = [line.split() for line in found.group(2).splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return ports, cells


def split(ports, cells):
    """Driver cells (output a port), the core nodes they take, and the port inputs of the core cells.

    A sky130_fd_sc_hd instance lists its inputs, then VGND VNB VPB VPWR, then its output.
    """
    drivers, core_cells = [], []
    for cell in cells:
        if not cell[0].lower().startswith("x") or len(cell) < 7:
            raise ReplayError(f"unexpected line in the sequencer: {' '.join(cell)}")
        (drivers if cell[-2] in ports else core_cells).append(cell)
    for cell in drivers:
        if not re.match(r"sky130_fd_sc_hd__(inv|buf|clkinv|clkbuf)_\d+$", cell[-1]):
            raise ReplayError(f"driver {cell[0]} is a {cell[-1]}, not a one-input buffer or inverter")
    core = sorted({node for cell in drivers for node in cell[1:-6] if node not in ports})
    port_inputs = sorted(node for cell in core_cells for node in cell[1:-6]
                         if node in ports and node not in ("vccd", "vss"))
    return drivers, core, port_inputs


def record_deck(header, netlist, loads, ports, core, tclk, trelease, tstop):
    """ngspice deck of the sequencer alone that writes the core nodes (and clk) to its raw file."""
    instance = " ".join("0" if port == "vss" else port for port in ports)
    saves = " ".join(f"v(xseq.{node})" for node in core)
    return f"""* sequencer alone, recorded for the whole-modulator deck (sdm/sequencer_replay.py)
.include "{header}"
.include "{netlist}"
.param tclk={tclk} trelease={trelease}
vccd_s vccd_src 0 {{vccd}}
rccd vccd_src vccd 0.2
vclk_s clk_src 0 pulse(0 {{vccd}} {{tclk/2}} 100p 100p {{tclk/2 - 100p}} {{tclk}})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {{trelease}} 0 {{trelease + 100p}} {{vccd}})
rrst rst_src rst_n 50
xseq {instance} sequencer
* line loads of benches/sequencer.sp
{loads}
.save v(clk) {saves}
* A truncation-error tolerance of 1 puts the edges within 35 ps of a run at a 10 ps maximum step
* (tt, fast mode), where a 50 ps maximum step at ngspice's tolerance of 7 was 63 ps off and took
* twice the points; a 200 ps maximum step keeps the long quiet stretches of low-power mode short.
.options trtol=1
.tran 50p {tstop} 0 200p
.control
set num_threads=1
.endc
.end
"""


def first_slot(trelease, tclk):
    """Time of the third rising clk edge after the release, at which the counter leaves reset for slot 3."""
    edges = tclk / 2 + 50e-12 + np.arange(int(trelease / tclk) + 8) * tclk
    return edges[edges > trelease][2]


def crossings(time, wave, level):
    """Times at which wave crosses level, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def compress(x, y, tolerance=TOLERANCE):
    """Vertices of a piecewise-linear curve through (x, y) that leaves no sample more than tolerance off."""
    keep, start = [0], 0
    while start < len(x) - 1:
        end = start + 1
        while end + 1 < len(x):
            trial = end + 1
            line = np.interp(x[start:trial + 1], [x[start], x[trial]], [y[start], y[trial]])
            if np.max(np.abs(line - y[start:trial + 1])) > tolerance:
                break
            end = trial
        keep.append(end)
        start = end
    return x[keep], y[keep]


def plan(waves, core, supply, tclk, trelease):
    """Quiet point before the first slot and the recorded waveforms to play back.

    Returns (origin, period, {node: (reset_x, reset_y, period_x, period_y)}) with origin and the
    reset part's times relative to the recording's first slot, and the period part against the
    phase after origin. Raises ReplayError if a node switches in the second and third recorded fs
    clocks after the first slot at times more than JITTER apart.
    """
    time = waves["time"]
    period = 4 * tclk
    start = first_slot(trelease, tclk)
    if time[-1] < start + 3 * period:
        raise ReplayError("the recording stops before three fs clocks after the first slot")
    edges = {node: crossings(time, waves[f"v(xseq.{node})"], supply / 2) for node in core}
    phases = []
    for node in core:
        phases += list((edges[node][(edges[node] > start) & (edges[node] < start + 3 * period)] - start) % period)
    if not phases:
        raise ReplayError("no core node switches after the release")
    phases = np.sort(phases)
    gaps = np.diff(np.concatenate([phases, [phases[0] + period]]))
    if phases[0] < 1e-12 or gaps[-1] < 2e-9:
        raise ReplayError("no quiet stretch of 2 ns ahead of the first slot")
    # the middle of the quiet stretch that holds the slot 2 to slot 3 edge
    origin = (phases[-1] - period + phases[0]) / 2
    out = {}
    for node in core:
        wave = waves[f"v(xseq.{node})"]
        ahead = time <= start + origin
        reset_x, reset_y = compress(time[ahead] - start, wave[ahead])
        # the third recorded fs clock after the quiet point: its level at both ends
        ends = np.interp(start + origin + 2 * period + np.array([0.0, period]), time, wave)
        times = edges[node]
        moved = [times[(times > start + origin + k * period) & (times < start + origin + (k + 1) * period)]
                 - (start + origin + k * period) for k in (1, 2)]
        if len(moved[0]) != len(moved[1]) or np.any(np.abs(moved[0] - moved[1]) > JITTER):
            raise ReplayError(f"{node} switches at other times in the second and third recorded fs clocks "
                              f"({np.round(moved[0] * 1e9, 3)} against {np.round(moved[1] * 1e9, 3)} ns)")
        if abs(reset_y[-1] - ends[0]) > 0.02 * supply:
            raise ReplayError(f"{node} at the quiet point before the first slot ({reset_y[-1]:.3f} V) "
                              f"is not its level there in operation ({ends[0]:.3f} V)")
        # the third recorded fs clock, at the recording's own time points and its two ends
        inside = (time > start + origin + 2 * period) & (time < start + origin + 3 * period)
        period_x = np.concatenate([[0.0], time[inside] - start - origin - 2 * period, [period]])
        period_y = np.concatenate([[ends[0]], wave[inside], [ends[1]]])
        period_x, period_y = compress(period_x, period_y)
        out[node] = (reset_x, reset_y, period_x, period_y)
    return origin, period, out


def _pwl(argument, x, y):
    pairs = ", ".join(f"{a:.6e}, {b:.6f}" for a, b in zip(x, y))
    return f"pwl({argument}, {pairs})"


def _wrap(line, width=200):
    """A long SPICE line cut at spaces into continuation lines."""
    out, current = [], ""
    for word in line.split(" "):
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n+ ".join(out)


def replay_subckt(ports, drivers, port_inputs, origin, period, waves, first_slot_time, name="sequencer_replay"):
    """Subckt with the sequencer's ports: B sources playing the core back, the driver cells as drawn."""
    lines = [f"* the sequencer's drivers fed by its recorded core (written by sdm/sequencer_replay.py)",
             f".subckt {name} {' '.join(ports)}"]
    start = first_slot_time + origin
    phase = f"(time - {start:.9e} - {period:.6e}*floor((time - {start:.9e})/{period:.6e}))"
    for node, (reset_x, reset_y, period_x, period_y) in waves.items():
        ahead = _pwl(f"time - {first_slot_time:.9e}", reset_x, reset_y)
        after = _pwl(phase, period_x, period_y)
        body = f"b{node} {node} vss v = time < {start:.9e} ? {ahead} : {after}"
        lines.append(_wrap(body))
    lines += [" ".join(cell) for cell in drivers]
    lines.append("* inputs of the core cells that the drivers load")
    lines += [f"cin{index} {node} vss {CORE_LOADS}" for index, node in enumerate(port_inputs)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
