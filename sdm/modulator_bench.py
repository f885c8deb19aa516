"""Whole transistor modulator at a DC input: bitstream mean, analog current and the offset of integrator 1."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sdm import bitstream, raw, sequencer_replay

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["integrator1", "integrator2", "quantizer", "halfref", "sd_modulator"]
KIT_LIB = "/libs.tech/combined/sky130.lib.spice"
LEVEL_NAMES = {-2: "level_m2", -1: "level_m1", 1: "level_p1", 2: "level_p2"}

DECK = """* whole modulator at {fraction} of full scale, lp = {lp}
.include "{header}"
.include "{netlist}"
{levels}
.param vref_p=1.3 vref_n=0.5 vcm_level=0.9 fraction={fraction}
.param tclk={tclk} trelease={trelease}

* supplies, references and input through their source impedances
vdda_s vdda_src 0 {{vdd}}
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 {{vccd}}
rccd vccd_src vccd 0.2
vrefp_s vrefp_src 0 {{vref_p}}
rrefp vrefp_src vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_src 0 {{vref_n}}
rrefn vrefn_src vrefn 10
crefn vrefn 0 1n
vcm_s vcm_src 0 {{vcm_level}}
rcm vcm_src vcm 10
ccm vcm 0 1n
vinp_s vinp_src 0 {{vcm_level + fraction*(vref_p - vref_n)/2}}
rinp vinp_src vinp 100
vinn_s vinn_src 0 {{vcm_level - fraction*(vref_p - vref_n)/2}}
rinn vinn_src vinn 100

* Clock, and reset released at an arbitrary clock phase
vclk_s clk_src 0 pulse(0 {{vccd}} {{tclk/2}} 100p 100p {{tclk/2 - 100p}} {{tclk}})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {{trelease}} 0 {{trelease + 100p}} {{vccd}})
rrst rst_src rst_n 50
vlp_s lp_src 0 {{lp*vccd}}
rlp lp_src lp 50

xdut vdda 0 vccd vinp vinn vrefp vrefn vcm clk rst_n lp therm3 therm2 therm1 therm0 fs_clk sd_modulator

* Reset holds the phases, so the .op finds the switched-CMFB gate lines with no DC path. For the .op
* alone, each amplifier's gate line is tied through 1e12 H to its running value: the output common
* mode plus the bias its refresh capacitors carry, vbn less 0.8 vcm for ota_int1 (level-shift
* capacitors a fifth of the total) and vbn less vcm for ota_int2, which at tt is 8 and 31 mV from
* the running value. The generator starts as in benches/halfref.sp, under either of its gate line's names
* (tied_start, which the model's DAC deck shares).
{start}

* decimator inputs and routing
ct3 therm3 0 10f
ct2 therm2 0 10f
ct1 therm1 0 10f
ct0 therm0 0 10f
cfs fs_clk 0 10f

.save v(therm3) v(therm2) v(therm1) v(therm0) v(fs_clk) v(xdut.x1p) v(xdut.x1n) i(vdda_s) v(vrefp) v(vrefn) v(vinp) v(vinn)
* KLU, and a truncation-error tolerance of 10 in place of 7, keep one whole run inside its hour;
* the looser tolerance moved x1 by about 1 mV in a six-clock comparison and the code not at all.
* reltol 2e-3 (and trtol 20) were tried for CI time and are not used: over a whole run they broke
* integrator 1's charge balance (a fitted leak of 7 % a clock at ff_hot with lp, model_gap_pct 1.2 %),
* see doc/modulator.md.
.options klu trtol=10
.tran {tstep} {tstop}
* one thread, as the sign-off tool's .spiceinit also sets; ngspice's default of two, outside the tool,
* took about 30 % more CPU time for the same solution, bit for bit
.control
set num_threads=1
.endc
.end
"""


def integrator_steps(waves, trelease, supply, settle, length, least=8):
    """Step of x1 over each phase 1 for every code seen at least `least` times, by least squares.

    x1 is read just before each rising edge of the fs clock, where phase 2 has held it. The step
    over the phase 1 that uses code v is c + g x1 + d(v) with d(0) = 0, so c holds the input and
    offset, g the leakage and d(v) the DAC level as integrator 1 integrates it, in volts of x1.
    """
    time = waves["time"]
    x1 = waves["v(xdut.x1p)"] - waves["v(xdut.x1n)"]
    edges, code = bitstream.codes(time, [waves[f"v(therm{bit})"] for bit in range(4)], waves["v(fs_clk)"], supply)
    code, edges = code[edges > trelease], edges[edges > trelease]
    if len(edges) < settle + length + 1:
        raise ValueError("too few fs clocks to fit the integrator steps")
    period = np.median(np.diff(edges))
    held = bitstream.sample(time, x1, edges[settle:settle + length + 1] - 0.05 * period)
    start, step, code = held[:-1], np.diff(held), code[settle:settle + length]
    seen = [value for value in (-2, -1, 1, 2) if np.count_nonzero(code == value) >= least]
    if np.count_nonzero(code == 0) < least or not seen:
        raise ValueError("code 0 and one other code must each be seen to fit the integrator steps")
    # the clocks of a code seen fewer than `least` times have no step of their own in the fit, so
    # they stay out of it: left in, their whole step would fall on the gain term
    fitted = np.isin(code, [0] + seen)
    start, step, code = start[fitted], step[fitted], code[fitted]
    columns = [np.ones_like(step), start] + [(code == value).astype(float) for value in seen]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), step, rcond=None)
    return {"constant": solution[0], "leak": solution[1],
            "levels": {value: solution[2 + index] for index, value in enumerate(seen)}}


def measure(waves, trelease, tclk, settle, length, supply):
    """Figures of one run from its waveforms: the code's sinc2 mean against the input, vdda current, offsets."""
    time = waves["time"]
    therm = [waves[f"v(therm{bit})"] for bit in range(4)]
    edges, code = bitstream.codes(time, therm, waves["v(fs_clk)"], supply)
    code, edges = code[edges > trelease], edges[edges > trelease]
    mean_code = bitstream.sinc2_mean(code, length, settle)

    window = (time >= edges[settle]) & (time <= edges[settle + length - 1])
    span = time[window][-1] - time[window][0]
    vr = np.trapezoid(waves["v(vrefp)"][window] - waves["v(vrefn)"][window], time[window]) / span
    vin = np.trapezoid(waves["v(vinp)"][window] - waves["v(vinn)"][window], time[window]) / span
    idda = -np.trapezoid(waves["i(vdda_s)"][window], time[window]) / span
    x1 = waves["v(xdut.x1p)"] - waves["v(xdut.x1n)"]
    offset = np.interp(trelease - 0.2 * tclk, time, x1)

    # the code stands for v Vr/2, so half its mean is the input over Vr
    figures = {"code_mean": mean_code, "input_fs": vin / vr, "input_v": vin, "vr_v": vr,
               "mean_error_pct": abs(mean_code / 2 - vin / vr) * 100, "idda_ua": idda * 1e6,
               "ota1_offset_mv": offset * 1e3}
    return figures


def model_gap(figures, steps, folder, header, netlist, lp, settle, length, seed):
    """Bitstream mean of the model against the transistors' on the same DC input, in % of full scale.

    The block decks give the terms that the corner sets. The terms that mismatch sets come from
    this run alone, because a block deck draws its own mismatch: the offset of ota_int1 at the end
    of reset and the DAC steps of integrator 1 for each code the run used. The codes that
    the run did not use keep the DAC deck's levels, and the comparator offsets are left out.
    """
    from sdm import model_bench

    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    corner = model_bench.block_parameters(folder / "blocks", modes=(lp,), header=header, netlist=netlist,
                                          kinds=("dac", "ota1", "ota2"))[lp]
    params = {name: value for name, value in corner.items() if name in model_bench.PARAMETER_NAMES}
    params["ota1_offset"] = figures["ota1_offset_mv"] / 1e3
    for value, step in steps["levels"].items():
        params[LEVEL_NAMES[value]] = -step / model_bench.S1
    running = (steps["constant"] / (model_bench.S1 * params.get("int1_gain", 1.0)) - figures["input_v"]) / 2

    variants = {"model_gap_pct": {},
                "model_gap_no_offset_pct": {"ota1_offset": 0.0},
                "model_gap_running_offset_pct": {"ota1_offset": running},
                "model_gap_deck_levels_pct": {LEVEL_NAMES[value]: corner[LEVEL_NAMES[value]]
                                              for value in steps["levels"]}}
    clocks = settle + length + 2
    gaps = {"ota1_running_offset_mv": running * 1e3}
    for name, change in variants.items():
        codes = model_bench.run_model({**params, **change}, clocks, lp, seed=seed, dc=figures["input_v"],
                                      folder=folder / "model")
        gaps[name] = abs(bitstream.sinc2_mean(codes, length, settle) - figures["code_mean"]) / 2 * 100
    for name, value in params.items():
        gaps[f"model_{name}"] = value
    return gaps


def tied_start(path=""):
    """SPICE lines of the start that the DAC deck and the whole-modulator deck share.

    For the reset .op alone each integrator amplifier's switched-CMFB gate line is tied through
    1e12 H to its running value (the output common mode plus vbn, less 0.8 vcm for ota_int1, whose
    level-shift capacitors are a fifth of the total, and less vcm for ota_int2), and the generator
    starts from the .ic of benches/halfref.sp, under either name of its gate line (schematic and
    extracted; ngspice ignores the one the netlist lacks, with a warning). path is the hierarchy
    prefix of xint1, xint2, xhalf, x1p, x1n, x2p, x2n, vhp and vhn ("" or "xdut."); vcm is the bench's.
    """
    return "\n".join([
        f"bcm1 cm1_target 0 v = (v({path}x1p) + v({path}x1n))/2 + v({path}xint1.xota.vbn) - 0.8*v(vcm)",
        f"lcm1 cm1_target {path}xint1.xota.cmfb 1e12",
        f"bcm2 cm2_target 0 v = (v({path}x2p) + v({path}x2n))/2 + v({path}xint2.xota.vbn) - v(vcm)",
        f"lcm2 cm2_target {path}xint2.xota.cmfb 1e12",
        f".ic v({path}xhalf.op)=0.885 v({path}xhalf.on)=0.885 v({path}vhp)=1.085 v({path}vhn)=0.685",
        f".ic v({path}xhalf.xota_vcmfb)=0.71 v({path}xhalf.xota.vcmfb)=0.71",
    ])


def own_levels(netlist):
    """Levels to include: a drawn level (the extracted generator) comes in the cell netlist already."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"), re.M | re.I))
    return [name for name in LEVELS if name not in defined]


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fraction", type=float, default=0.3, help="DC input as a fraction of full scale")
    parser.add_argument("--settle", type=int, default=16, help="fs clocks after release before the mean")
    parser.add_argument("--length", type=int, default=256, help="fs clocks of the sinc2 mean")
    parser.add_argument("--reset", type=int, default=4, help="fs clocks in reset")
    parser.add_argument("--lp", type=int, default=None, help="mode pin; default from SIGNOFF_LP, else 0")
    parser.add_argument("--dir", default=None, help="run folder; default SIGNOFF_DIR, else build/modulator")
    return parser.parse_args(argv)


def standalone_files(folder, vdd, temp, lp):
    """Header and cell netlist for a run outside the sign-off tool, at the typical corner."""
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A{KIT_LIB} tt\n.temp {temp}\n"
                      f".param vdd={vdd} vccd={vdd} lp={lp}\n"
                      f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "build" / "xschem").glob("*.spice"))))
    return header, netlist


def run_ngspice(deck, result, log, folder):
    """Run one deck in batch; an error message, or None if it ran and wrote its raw file."""
    result.unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "-r", str(result), str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=folder)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if line.startswith("Error") or "simulation(s) aborted" in line
                or "Timestep too small" in line]
    if done.returncode != 0 or problems or not result.exists():
        return f"ngspice failed (exit {done.returncode}): {problems[:3]}; see {log}"
    return None


def sequencer_loads():
    """The line loads of benches/sequencer.sp (capacitors from a sequencer port to ground)."""
    text = (ROOT / "benches" / "sequencer.sp").read_text()
    loads = [line for line in text.splitlines() if re.match(r"^c\S+\s+\S+\s+0\s+\S+f\s*$", line, re.I)]
    if not loads:
        raise sequencer_replay.ReplayError("no line loads found in benches/sequencer.sp")
    return "\n".join(loads)


def replay_levels(folder, header, netlist, tclk, trelease, supply):
    """Record the sequencer alone, then write its replay and a copy of sd_modulator that uses it.

    Returns the .include lines of the two files, or raises ReplayError.
    """
    ports, cells = sequencer_replay.sequencer_cells(Path(netlist).read_text(errors="replace"))
    drivers, core, port_inputs = sequencer_replay.split(ports, cells)
    release = 4.37 * tclk
    stop = sequencer_replay.first_slot(release, tclk) + 3 * 4 * tclk + tclk
    deck = folder / "sequencer.sp"
    deck.write_text(sequencer_replay.record_deck(header, netlist, sequencer_loads(), ports, core, tclk, release, stop))
    result = folder / "sequencer.raw"
    error = run_ngspice(deck, result, folder / "sequencer.log", folder)
    if error:
        raise sequencer_replay.ReplayError(f"the sequencer recording failed: {error}")
    origin, period, played = sequencer_replay.plan(raw.read_raw(result), core, supply, tclk, release)
    replay = folder / "sequencer_replay.sp"
    replay.write_text(sequencer_replay.replay_subckt(ports, drivers, port_inputs, origin, period, played,
                                                     sequencer_replay.first_slot(trelease, tclk)))
    text = (ROOT / "spice" / "sd_modulator.sp").read_text()
    text, count = re.subn(r"^(xseq\s.*\s)sequencer\s*$", r"\1sequencer_replay", text, flags=re.M | re.I)
    if count != 1:
        raise sequencer_replay.ReplayError("spice/sd_modulator.sp has no one-line xseq instance of sequencer")
    top = folder / "sd_modulator_replay.sp"
    top.write_text("* spice/sd_modulator.sp with the sequencer played back (written by sdm/modulator_bench.py)\n"
                   + text)
    return f'.include "{replay}"\n.include "{top}"'


def main(argv=None):
    args = parse(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "modulator")
    folder.mkdir(parents=True, exist_ok=True)
    lp = args.lp if args.lp is not None else int(float(os.environ.get("SIGNOFF_LP", "0")))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header, netlist = standalone_files(folder, vdd, 27, lp)

    tclk = 100e-9 if lp else 25e-9
    period = 4 * tclk
    # release a third of the way into a clock period
    trelease = args.reset * period + 0.37 * tclk
    clocks = args.settle + args.length + 2
    tstop = trelease + clocks * period
    supply = float(os.environ.get("SIGNOFF_VCCD", vdd))
    levels = "\n".join(f'.include "{ROOT / "spice" / (name + ".sp")}"' for name in own_levels(netlist)
                       if name != "sd_modulator")
    try:
        levels += "\n" + replay_levels(folder, header, netlist, tclk, trelease, supply)
    except (sequencer_replay.ReplayError, raw.RawError, KeyError) as error:
        sys.stderr.write(f"{error}\n")
        return 1
    deck = folder / "modulator.sp"
    deck.write_text(DECK.format(fraction=args.fraction, lp=lp, header=header, netlist=netlist, levels=levels,
                                start=tied_start("xdut."),
                                tclk=tclk, trelease=trelease, tstop=tstop, tstep=tclk / 5))

    result = folder / "modulator.raw"
    error = run_ngspice(deck, result, folder / "modulator.log", folder)
    if error:
        sys.stderr.write(error + "\n")
        return 1

    waves = raw.read_raw(result)
    if waves["time"][-1] < tstop * 0.999:
        sys.stderr.write(f"the transient stopped at {waves['time'][-1]:.3e} s of {tstop:.3e} s\n")
        return 1
    figures = measure(waves, trelease, tclk, args.settle, args.length, supply)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    seed = int(float(os.environ.get("SIGNOFF_SEED", "0") or 0)) + 1
    try:
        steps = integrator_steps(waves, trelease, supply, args.settle, args.length)
        print(f"int1_leak = {steps['leak']:.6g}")
        for value, step in steps["levels"].items():
            sign = "p" if value > 0 else "m"
            print(f"int1_step_code{sign}{abs(value)}_mv = {step * 1e3:.6g}")
        gaps = model_gap(figures, steps, folder, header, netlist, lp, args.settle, args.length, seed)
    except Exception as error:
        sys.stderr.write(f"the model comparison failed: {error}\n")
        return 1
    for name, value in gaps.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
