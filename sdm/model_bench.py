"""Block runs at one corner and sample, then the real-number model at -3 dBFS in both modes, or in the
mode that SIGNOFF_LP names."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sdm import raw
from sdm.modulator_bench import own_levels, standalone_files, tied_start
from sdm.spectrum import sfdr_db, sndr_db

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "sd_modulator.sv", ROOT / "model" / "model_tb.sv"]
BOLTZMANN = 1.380649e-23
VR = 0.8
S1 = 0.25
CS1 = 1e-12

MODES = {0: {"name": "fast", "fs": 10e6, "osr": 32}, 1: {"name": "lp", "fs": 2.5e6, "osr": 64}}

# Integrator 1 codes in the DAC deck. The generator's output comes up from zero over the first two
# or three clocks after reset and the integrators' CMFB with it, so three clocks go before the
# measured codes. Each measured code is followed by its complement, so that x1 returns to zero
# and x2 stays within 0.4 V.
WARM_CODES = [0, -2, 2]
MEASURED_CODES = [2, -2, 1, -1]
THERM = {2: "1111", 1: "0111", 0: "0011", -1: "0001", -2: "0000"}

# Comparator k drives therm[k]; its ideal threshold on x2 and the ramp around it
THRESHOLDS = [-0.15, -0.05, 0.05, 0.15]
RAMP_HALF = 0.04
RAMP_CLOCKS = 40

PARAMETER_NAMES = ["ota1_gain", "ota2_gain", "leak_weight1", "leak_weight2", "int1_gain", "int2_gain",
                   "level_m2", "level_m1", "level_p1", "level_p2", "ota1_offset", "comp_offset0",
                   "comp_offset1", "comp_offset2", "comp_offset3", "x2_swing", "noise_white",
                   "noise_flicker", "fs"]


class MeasureError(RuntimeError):
    pass


# decks

SOURCES = """vdda_s vdda_src 0 {{vdd}}
rdda vdda_src vdda 0.2
vccd_s vccd_src 0 {{vccd}}
rccd vccd_src vccd 0.2
vrefp_s vrefp_src 0 1.3
rrefp vrefp_src vrefp 10
crefp vrefp 0 1n
vrefn_s vrefn_src 0 0.5
rrefn vrefn_src vrefn 10
crefn vrefn 0 1n
vcm_s vcm_src 0 0.9
rcm vcm_src vcm 10
ccm vcm 0 1n
vlp_s lp_src 0 {{{lp}*vccd}}
rlp lp_src lp 50
"""

OTA1_DECK = """* model: ota_int1 DC gain and .noise in its phase 1 network, lp = {lp}
.include "{header}"
.include "{netlist}"
{subckt}
{sources}
rin vcm vin 100
xloop vdda 0 vccd vcm vin lp int1_loop ph=1 vz=1

.control
set num_threads=1
save all
ac lin 1 1k 1k
let gain = (v(xloop.outp) - v(xloop.outn)) / (v(xloop.inp) - v(xloop.inn))
let gain_db = db(gain)
echo "ota1_gain_db = $&gain_db"

* series source at one OTA input, so the referred noise is the OTA's differential input noise
noise v(xloop.outp, xloop.outn) v.xloop.vinjp dec 10 1 1g
setplot noise1
wrdata {spectrum} onoise_spectrum inoise_spectrum
.endc
.end
"""

OTA2_DECK = """* model: ota_int2 DC gain and output swing in its phase 1 network, lp = {lp}
.include "{header}"
.include "{netlist}"
{subckt}
{sources}
rin vcm vin 100
.param vd=0
xloop vdda 0 vccd vcm vin lp int2_loop vd={{vd}}

.control
set num_threads=1
ac lin 1 1k 1k
let gain = db((v(xloop.outp) - v(xloop.outn)) / (v(xloop.inp) - v(xloop.inn)))
set gzero = "$&gain"
echo "ota2_gain_db = $&gain"

* gain against output level in 40 mV steps, until it has fallen by 6 dB
set gprev = "$&gain"
set lprev = 0
set swing = -1
foreach level {levels}
  if $swing < 0
    alterparam vd=$level
    reset
    ac lin 1 1k 1k
    let gain = db((v(xloop.outp) - v(xloop.outn)) / (v(xloop.inp) - v(xloop.inn)))
    if gain < $gzero - 6
      let cross = $lprev + ($level - $lprev) * ($gprev - ($gzero - 6)) / ($gprev - gain)
      set swing = "$&cross"
    end
    set gprev = "$&gain"
    set lprev = $level
  end
end
echo "x2_swing_v = $swing"
.endc
.end
"""

COMPARATOR_DECK = """* model: comparator thresholds on slow x2 ramps, ladder and latch strobe as in the quantizer
.include "{header}"
.include "{netlist}"
.param tclk=25n
{sources}
vlat_s lat_src 0 pulse(0 {{vccd}} {{3*tclk}} 100p 100p {{tclk-100p}} {{4*tclk}})
rlat lat_src lat 50
vlatb_s latb_src 0 pulse({{vccd}} 0 {{3*tclk}} 100p 100p {{tclk-100p}} {{4*tclk}})
rlatb latb_src lat_b 50
vrst_s rst_src 0 pwl(0 0 {{tclk}} 0 {{tclk+100p}} {{vccd}})
rrst rst_src rst_n 50

xladder vrefp vrefn 0 t13 t15 t17 t19 ref_ladder
{ramps}
* as in the quantizer: the lower pair compares -x2 and gives therm on q_b
xcomp3 vdda vccd 0 x3p x3n t19 t13 lat lat_b rst_n therm3 q3_b comparator
xcomp2 vdda vccd 0 x2p x2n t17 t15 lat lat_b rst_n therm2 q2_b comparator
xcomp1 vdda vccd 0 x1n x1p t17 t15 lat lat_b rst_n q1 therm1 comparator
xcomp0 vdda vccd 0 x0n x0p t19 t13 lat lat_b rst_n q0 therm0 comparator
cwt13 t13 0 10f
cwt15 t15 0 10f
cwt17 t17 0 10f
cwt19 t19 0 10f
{loads}
.save v(lat) v(therm3) v(therm2) v(therm1) v(therm0) v(x3p) v(x3n) v(x2p) v(x2n) v(x1p) v(x1n) v(x0p) v(x0n)
.options method=gear
* A maximum step of tclk/10: without one, ngspice took the 100 ps output step as its largest, 41,600
* points and 43 s for tt sample 1 against 3,400 points and 4.7 s. The threshold is read between the
* two strobes either side of the flip, and x2 moves 2 mV a strobe; the four offsets of that sample
* moved by 0.06 mV or less, and over nine runs one flip moved by one strobe (doc/model.md).
.control
set num_threads=1
tran 100p {tstop} 0 {tmax}
write {raw} v(lat) v(therm3) v(therm2) v(therm1) v(therm0) v(x3p) v(x3n) v(x2p) v(x2n) v(x1p) v(x1n) v(x0p) v(x0n)
.endc
.end
"""

DAC_DECK = """* model: integrator 1 steps for v = +-1 and +-2 with the generator and the sequencer, lp = {lp}
.include "{header}"
.include "{netlist}"
{levels}
.param tclk={tclk}
{sources}
rinp vcm vinp 100
rinn vcm vinn 100
vclk_s clk_src 0 pulse(0 {{vccd}} {{tclk/2}} 100p 100p {{tclk/2-100p}} {{tclk}})
rclk clk_src clk 50
vrst_s rst_src 0 pwl(0 0 {{tclk*4.87}} 0 {{tclk*4.87+100p}} {{vccd}})
rrst rst_src rst_n 50
{therm}
xbias vdda 0 vccd lp ib1 ib2 ibh bias_gen
xseq vccd 0 clk rst_n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b s2 s2_b s2e s2e_b s3 s3_b s3e s3e_b sh sh_b lat lat_b
+ rst rst_b fs_clk sequencer
xsel vccd 0 therm3 therm2 therm1 therm0 p1 dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b uap uap_b uaz uaz_b
+ uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b level_select
xhalf vdda 0 vrefp vrefn vcm ibh vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b halfref
xint1 vdda 0 vinp vinn vcm vrefp vrefn vhp vhn ib1 x1p x1n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ dp2 dp2_b dp1 dp1_b dz dz_b dm1 dm1_b dm2 dm2_b integrator1
xint2 vdda 0 x1p x1n vcm vrefp vrefn ib2 x2p x2n p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b rst rst_b
+ uap uap_b uaz uaz_b uam uam_b ubp ubp_b ubz ubz_b ubm ubm_b integrator2

* est. wire and loads, as in spice/sd_modulator.sp
cwvhp vhp 0 20f
cwvhn vhn 0 20f
cwibh ibh 0 40f
cwp1 p1 0 60f
cwp1_b p1_b 0 60f
cwp1e p1e 0 60f
cwp1e_b p1e_b 0 60f
cwp2 p2 0 60f
cwp2_b p2_b 0 60f
cwp2e p2e 0 60f
cwp2e_b p2e_b 0 60f
cq2p x2p 0 100f
cq2n x2n 0 100f
cfs fs_clk 0 10f
clat lat 0 40f
clatb lat_b 0 40f

* The whole-modulator deck's start (tied_start in sdm/modulator_bench.py): from the plain reset .op the
* generator was still settling when the +-1 codes were read (doc/model.md, Failures met).
{start}

ex1 x1d 0 x1p x1n 1
ex2 x2d 0 x2p x2n 1
evr vrd 0 vrefp vrefn 1
evh vhd 0 vhp vhn 1
.save v(x1d) v(x2d) v(vrd) v(vhd)
* KLU: at tt its level_p1_error_pct was 0.0990 / 0.0832 % (fast / lp) against 0.1015 / 0.0838 % at
* reltol 1e-4 and 0.0990 / 0.0814 % with the default solver, in less time (doc/model.md)
.options reltol=3e-4 klu
.control
set num_threads=1
tran 1n {tstop} 0 {tmax}
write {raw} v(x1d) v(x2d) v(vrd) v(vhd)
.endc
.end
"""


def subckt_text(path, name):
    """The .subckt NAME ... .ends block of a deck, to reuse a bench's loop without copying it."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"{path} has no subcircuit {name}")
    return match.group(0)


def therm_sources(codes, tclk_name="tclk"):
    """PWL sources for therm3..therm0: code k from slot 2 of the clock before phase 1 of clock k."""
    lines = []
    for bit in range(4):
        values = [int(THERM[code][3 - bit]) for code in codes]
        points = [f"0 {{{values[0]}*vccd}}"]
        for clock in range(1, len(codes)):
            if values[clock] != values[clock - 1]:
                edge = 7 + 4 * clock
                points.append(f"{{{edge}*{tclk_name}}} {{{values[clock - 1]}*vccd}}")
                points.append(f"{{{edge}*{tclk_name}+100p}} {{{values[clock]}*vccd}}")
        lines.append(f"vt{bit}_s t{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rt{bit} t{bit}_src therm{bit} 50")
    return "\n".join(lines)


def comparator_ramps(tclk):
    """Each comparator sees its own x2 ramp, RAMP_HALF either side of its threshold, over RAMP_CLOCKS."""
    stop = (3 + 4 * (RAMP_CLOCKS - 1)) * tclk
    lines = []
    for index, threshold in enumerate(THRESHOLDS):
        low, high = threshold - RAMP_HALF, threshold + RAMP_HALF
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vx{index}{side}_s x{index}{side}_src 0 pwl(0 {0.9 + sign * low / 2:.6f} "
                         f"{stop:.6e} {0.9 + sign * high / 2:.6f})")
            lines.append(f"rx{index}{side} x{index}{side}_src x{index}{side} 100")
    loads = "\n".join(f"cw{name} {name} 0 20f" for index in range(4) for name in (f"x{index}p", f"x{index}n"))
    return "\n".join(lines), loads, stop + 4 * tclk


# measurement

def dac_terms(x1, x2, codes, first, vr):
    """Integrator terms from x1 and x2 read before each phase 1 of a coded run.

    x1[n] and x2[n] are read before phase 1 of clock n, codes[n] is the code of clock n, and clocks
    from `first` on are used. Each level is the step of x1 for its code, less the common step that
    the offset gives, referred to u through s1 and signed like v Vr/2."""
    x1, x2 = np.asarray(x1, float), np.asarray(x2, float)
    if len(x1) != len(codes) + 1 or len(x2) != len(codes) + 1:
        raise MeasureError("x1 and x2 need one reading more than there are codes")
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise MeasureError("a reading of x1 or x2 is not a number")
    steps1 = {}
    fit_rows, fit_steps = [], []
    for clock in range(first, len(codes)):
        code = codes[clock]
        steps1.setdefault(code, []).append(x1[clock + 1] - x1[clock])
        fit_rows.append([x1[clock] - 0.25 * code * vr, 1.0])
        fit_steps.append(x2[clock + 1] - x2[clock])
    for code in (-2, -1, 1, 2):
        if code not in steps1:
            raise MeasureError(f"no clock with code {code}")
    step = {code: float(np.mean(values)) for code, values in steps1.items()}
    common = (step[2] + step[-2]) / 2
    if not step[2] < step[1] < 0 < step[-1] < step[-2]:
        raise MeasureError(f"the x1 steps are out of order: {step}")
    levels = {code: -(step[code] - common) / S1 for code in (-2, -1, 1, 2)}
    int1_gain = (levels[2] - levels[-2]) / (2 * vr)
    (int2_gain, _), *_ = np.linalg.lstsq(np.array(fit_rows), np.array(fit_steps), rcond=None)
    return {"level_m2": levels[-2], "level_m1": levels[-1], "level_p1": levels[1], "level_p2": levels[2],
            "int1_gain": int1_gain, "int2_gain": float(int2_gain),
            "ota1_offset": common / (2 * S1 * int1_gain)}


def comparator_offsets(time, lat, outputs, inputs, supply):
    """Threshold of each comparator from its output after every latch strobe, less the ideal one.

    outputs[k] is therm[k] and inputs[k] the differential x2 that comparator k sees. The output is
    read one clock slot after the strobe rises and must go from 0 to 1 exactly once."""
    time, lat = np.asarray(time, float), np.asarray(lat, float)
    high = lat > supply / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if len(rises) < 4:
        raise MeasureError("fewer than four latch strobes")
    strobes = time[rises] + (supply / 2 - lat[rises]) / (lat[rises + 1] - lat[rises]) * (time[rises + 1] - time[rises])
    slot = np.median(np.diff(strobes)) / 4
    offsets = []
    for index, (output, level) in enumerate(zip(outputs, inputs)):
        x2 = np.interp(strobes, time, level)
        bits = np.interp(strobes + slot * 0.8, time, output) > supply / 2
        changes = np.nonzero(bits[1:] != bits[:-1])[0]
        if len(changes) != 1 or bits[0] or not bits[-1]:
            raise MeasureError(f"comparator {index} does not switch once from 0 to 1 across its ramp")
        threshold = (x2[changes[0]] + x2[changes[0] + 1]) / 2
        offsets.append(threshold - THRESHOLDS[index])
    return offsets


def noise_terms(frequency, onoise, inoise, temperature):
    """Per-sample white sigma and flicker coefficient at u from the .noise of ota_int1.

    The charge of Cs1 and Cd1 moves the OTA's input noise at the end of phase 1 onto Ci1, so it is
    referred to u with (Cs1 + Cd1) / Cs1 = 2. Flicker is read from the referred density at 10 to
    100 Hz, and the white part is the output noise above 10 kHz over the low-frequency gain."""
    frequency, onoise, inoise = (np.asarray(values, float) for values in (frequency, onoise, inoise))
    if len(frequency) < 20 or not np.all(np.isfinite(onoise)) or not np.all(np.isfinite(inoise)):
        raise MeasureError("the noise spectrum is short or not a number")
    if np.any(onoise <= 0) or np.any(inoise <= 0) or frequency[0] > 10 or frequency[-1] < 1e8:
        raise MeasureError("the noise spectrum is garbled or does not span 10 Hz to 100 MHz")
    gain = np.interp(1e3, frequency, onoise / inoise)
    floor_band = (frequency >= 1e4) & (frequency <= 1e5)
    floor = np.min(inoise[floor_band] ** 2)
    low = (frequency >= 10) & (frequency <= 100)
    flicker = float(np.median((inoise[low] ** 2 - floor) * frequency[low]))
    high = frequency >= 1e4
    white_output = np.trapezoid(onoise[high] ** 2, frequency[high])
    white = 4 * white_output / gain ** 2
    ktc = 8 * BOLTZMANN * (temperature + 273.15) / CS1
    return {"noise_white": math.sqrt(white + ktc), "noise_flicker": 4 * max(flicker, 0.0),
            "ota1_thermal_v2": white, "ktc_v2": ktc, "ota1_noise_gain": gain}


def read_spectrum(path):
    """Frequency, onoise and inoise from the wrdata file of the noise run."""
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled noise data ({error})") from None
    if table.ndim != 2 or table.shape[1] != 4 or not np.allclose(table[:, 0], table[:, 2]):
        raise MeasureError(f"{path}: expected four columns of frequency, onoise, frequency, inoise")
    return table[:, 0], table[:, 1], table[:, 3]


def write_params(params, path):
    Path(path).write_text("".join(f"{name} {params[name]:.12g}\n" for name in PARAMETER_NAMES if name in params))


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PARAMETER_NAMES:
            raise MeasureError(f"{path}:{number}: expected a known name and a value")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {words[1]} is not finite")
        params[words[0]] = value
    return params


# simulation

def _ngspice(deck, folder):
    log = deck.with_suffix(".log")
    command = ["ngspice", "-b", str(deck)]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if line.lower().startswith("error") or "aborted" in line
                or "Timestep too small" in line]
    if done.returncode != 0 or problems:
        raise MeasureError(f"{deck.name}: ngspice failed (exit {done.returncode}) {problems[:3]}, see {log}")
    return text


def _figure(text, name, deck):
    found = raw.figures(text)
    if name not in found or not math.isfinite(found[name]):
        raise MeasureError(f"{deck}: no figure {name}")
    return found[name]


def _run_ota1(folder, header, netlist, lp, temperature):
    deck = folder / f"ota1_lp{lp}.sp"
    spectrum = folder / f"ota1_noise_lp{lp}.txt"
    spectrum.unlink(missing_ok=True)
    deck.write_text(OTA1_DECK.format(lp=lp, header=header, netlist=netlist, spectrum=spectrum.name,
                                     subckt=subckt_text(ROOT / "benches" / "ota1.sp", "int1_loop"),
                                     sources=SOURCES.format(lp=lp)))
    text = _ngspice(deck, folder)
    gain_db = _figure(text, "ota1_gain_db", deck.name)
    terms = noise_terms(*read_spectrum(spectrum), temperature)
    terms["ota1_gain"] = 10 ** (gain_db / 20)
    return terms


def _run_ota2(folder, header, netlist, lp):
    deck = folder / f"ota2_lp{lp}.sp"
    levels = " ".join(f"{0.04 * step:.2f}" for step in range(1, 31))
    deck.write_text(OTA2_DECK.format(lp=lp, header=header, netlist=netlist, levels=levels,
                                     subckt=subckt_text(ROOT / "benches" / "ota2_swing.sp", "int2_loop"),
                                     sources=SOURCES.format(lp=lp)))
    text = _ngspice(deck, folder)
    swing = _figure(text, "x2_swing_v", deck.name)
    if swing <= 0:
        raise MeasureError(f"{deck.name}: the gain of ota_int2 did not fall by 6 dB up to 1.2 V")
    return {"ota2_gain": 10 ** (_figure(text, "ota2_gain_db", deck.name) / 20), "x2_swing": swing}


def _run_comparators(folder, header, netlist, supply):
    deck = folder / "comparators.sp"
    tclk = 25e-9
    ramps, loads, tstop = comparator_ramps(tclk)
    deck.write_text(COMPARATOR_DECK.format(header=header, netlist=netlist, sources=SOURCES.format(lp=0),
                                           ramps=ramps, loads=loads, tstop=f"{tstop:.6e}", tmax=f"{tclk / 10:.6e}",
                                           raw="comparators.raw"))
    result = folder / "comparators.raw"
    result.unlink(missing_ok=True)
    _ngspice(deck, folder)
    waves = raw.read_raw(result)
    outputs = [waves[f"v(therm{index})"] for index in range(4)]
    inputs = [waves[f"v(x{index}p)"] - waves[f"v(x{index}n)"] for index in range(4)]
    offsets = comparator_offsets(waves["time"], waves["v(lat)"], outputs, inputs, supply)
    return {f"comp_offset{index}": value for index, value in enumerate(offsets)}


def _run_dac(folder, header, netlist, lp):
    deck = folder / f"dac_lp{lp}.sp"
    tclk = 100e-9 if lp else 25e-9
    codes = WARM_CODES + MEASURED_CODES
    tstop = (8.3 + 4 * len(codes) + 0.2) * tclk
    levels = "\n".join(f'.include "{ROOT / "spice" / (name + ".sp")}"' for name in own_levels(netlist)
                       if name != "sd_modulator")
    deck.write_text(DAC_DECK.format(lp=lp, header=header, netlist=netlist, levels=levels, tclk=tclk,
                                    start=tied_start(), sources=SOURCES.format(lp=lp), therm=therm_sources(codes),
                                    tstop=f"{tstop:.6e}", tmax=f"{tclk / 5:.6e}", raw=f"dac_lp{lp}.raw"))
    result = folder / f"dac_lp{lp}.raw"
    result.unlink(missing_ok=True)
    _ngspice(deck, folder)
    waves = raw.read_raw(result)
    if waves["time"][-1] < tstop * 0.999:
        raise MeasureError(f"{deck.name}: the transient stopped at {waves['time'][-1]:.3e} s")
    reads = (8.3 + 4 * np.arange(len(codes) + 1)) * tclk
    x1 = np.interp(reads, waves["time"], waves["v(x1d)"])
    x2 = np.interp(reads, waves["time"], waves["v(x2d)"])
    vr = float(np.interp(reads[-1], waves["time"], waves["v(vrd)"]))
    terms = dac_terms(x1, x2, codes, len(WARM_CODES), vr)

    # the generator's own level at the end of each phase 1 with v = +-1
    ends = [(10.4 + 4 * clock) * tclk for clock, code in enumerate(codes) if abs(code) == 1]
    terms["generator_level"] = float(np.mean(np.interp(ends, waves["time"], waves["v(vhd)"])))
    terms["reference"] = vr
    return terms


def block_parameters(folder, modes=(0, 1), header=None, netlist=None, temperature=None, supply=None, jobs=3,
                     kinds=("dac", "comparators", "ota1", "ota2")):
    """Run the block decks at the corner and sample of header and netlist into folder.

    Returns {lp: {parameter name: value}} for each mode in modes, with every term the model reads
    and a few figures beside them (the generator's own level, the reference, noise shares). Raises
    MeasureError when a simulation or a measure fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temperature = float(os.environ.get("SIGNOFF_TEMP", 27)) if temperature is None else temperature
    supply = float(os.environ.get("SIGNOFF_VCCD", os.environ.get("SIGNOFF_VDD", 1.8))) if supply is None else supply
    if header is None or netlist is None:
        if "SIGNOFF_HEADER" in os.environ:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        else:
            header, netlist = standalone_files(folder, supply, temperature, 0)

    # Longest decks first. Three at a time: the two DAC decks and the comparators run together and
    # the short OTA decks follow, so a run's time is about one DAC deck's. Each ngspice is one
    # thread; under the sign-off tool's own -j the machine may hold more processes than cores, which
    # costs no CPU time and lets the model fault's runs use cores that the other faults leave idle.
    tasks = {("dac", lp): (_run_dac, folder, header, netlist, lp) for lp in modes}
    tasks["comparators"] = (_run_comparators, folder, header, netlist, supply)
    for lp in modes:
        tasks[("ota1", lp)] = (_run_ota1, folder, header, netlist, lp, temperature)
        tasks[("ota2", lp)] = (_run_ota2, folder, header, netlist, lp)
    tasks = {key: task for key, task in tasks.items() if (key if isinstance(key, str) else key[0]) in kinds}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(task[0], *task[1:]) for key, task in tasks.items()}
        results = {key: future.result() for key, future in futures.items()}

    params = {}
    for lp in modes:
        mode = dict(results.get("comparators", {}))
        for kind in ("dac", "ota1", "ota2"):
            mode.update(results.get((kind, lp), {}))
        mode.update(leak_weight1=0.5, leak_weight2=1.5, fs=MODES[lp]["fs"])
        params[lp] = mode
    return params


def run_model(params, count, lp, seed=1, dc=0.0, amplitude=0.0, cycles=0, folder=None):
    """Code sequence v[n] in -2..2 of the model for count fs clocks.

    params is a {name: value} dict (None for the ideal, silent loop), the input is dc plus a sine of
    amplitude volts with cycles periods in the record, lp sets the clock rate for the flicker terms,
    and seed fixes the noise. Raises MeasureError when Icarus fails."""
    scratch = None
    if folder is None:
        scratch = tempfile.mkdtemp(prefix="sd_model_")
        folder = scratch
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        name = f"model_lp{lp}_seed{seed}"
        binary = folder / "model.vvp"
        if not binary.exists():
            done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL_SOURCES],
                                  capture_output=True, text=True)
            if done.returncode != 0:
                raise MeasureError(f"iverilog failed: {done.stderr.strip()[:300]}")
        arguments = [f"+count={count}", f"+seed={seed}", f"+dc={float(dc):.17g}", f"+amplitude={float(amplitude):.17g}",
                     f"+cycles={cycles}", f"+out={folder / (name + '.txt')}"]
        if params is not None:
            mode_params = dict(params)
            mode_params["fs"] = MODES[lp]["fs"]
            write_params(mode_params, folder / (name + ".params"))
            arguments.append(f"+params={folder / (name + '.params')}")
        done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
        output = (done.stdout + done.stderr).lower()
        if done.returncode != 0 or "error" in output or "fatal" in output:
            raise MeasureError(f"vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
        codes = np.loadtxt(folder / (name + ".txt"), dtype=int)
        if codes.shape != (count,) or np.any(np.abs(codes) > 2):
            raise MeasureError("the model wrote a garbled code record")
        return codes
    finally:
        if scratch:
            shutil.rmtree(scratch, ignore_errors=True)


def tone_bin(count, osr):
    """An odd bin near a fifth of the band, coherent, with its second to fourth harmonics in band."""
    return (count // (2 * osr) // 5) | 1


def model_figures(params, lp, count=2 ** 15, level_dbfs=-3.0, seed=1, folder=None):
    """SNDR and SFDR of the model at one input level in one mode."""
    osr = MODES[lp]["osr"]
    cycles = tone_bin(count, osr)
    amplitude = VR * 10 ** (level_dbfs / 20)
    codes = run_model(params, count, lp, seed=seed, amplitude=amplitude, cycles=cycles, folder=folder)
    band = count // (2 * osr)
    samples = codes * VR / 2
    return sndr_db(samples, cycles, band), sfdr_db(samples, cycles, band), codes


def run_modes(setting):
    """Modes to run: both where the mode pin is not set, else the one it names (0 or 1)."""
    if setting.strip() == "":
        return (0, 1)
    try:
        lp = float(setting)
    except ValueError:
        lp = None
    if lp not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_LP must be 0 or 1, not {setting!r}")
    return (int(lp),)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=None, help="run folder; default SIGNOFF_DIR, else build/model")
    parser.add_argument("--count", type=int, default=2 ** 15, help="samples of each model run")
    parser.add_argument("--seed", type=int, default=None, help="noise seed; default SIGNOFF_SEED, else 1")
    parser.add_argument("--ideal", action="append", default=[],
                        help="parameter to hold at its ideal value, for finding what costs most")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    seed = args.seed if args.seed is not None else int(float(os.environ.get("SIGNOFF_SEED", "0") or 0)) + 1

    # A row that names the mode pin (at = {lp = 0}) judges that mode alone, so the run leaves out the
    # other mode's block decks and model run; without it, both modes run.
    try:
        modes = run_modes(os.environ.get("SIGNOFF_LP", ""))
    except ValueError as error:
        sys.stderr.write(f"{error}\n")
        return 2
    try:
        params = block_parameters(folder, modes=modes)
    except MeasureError as error:
        sys.stderr.write(f"block runs failed: {error}\n")
        return 1

    ideal = {"ota1_gain": 1e12, "ota2_gain": 1e12, "int1_gain": 1.0, "int2_gain": 1.0, "level_m2": -0.8,
             "level_m1": -0.4, "level_p1": 0.4, "level_p2": 0.8, "ota1_offset": 0.0, "comp_offset0": 0.0,
             "comp_offset1": 0.0, "comp_offset2": 0.0, "comp_offset3": 0.0, "x2_swing": 1e3,
             "noise_white": 0.0, "noise_flicker": 0.0}
    print("# noise terms are an estimate from .noise of ota_int1 in its phase 1 network plus kT/C of Cs1 and Cd1")
    figures = {}
    for lp, mode in params.items():
        name = MODES[lp]["name"]
        used = {key: value for key, value in mode.items() if key in PARAMETER_NAMES}
        for key in args.ideal:
            names = [entry for entry in ideal if entry == key or entry.startswith(key)]
            if not names:
                sys.stderr.write(f"unknown parameter {key}\n")
                return 2
            used.update({entry: ideal[entry] for entry in names})
        write_params(used, folder / f"params_{name}.txt")
        for key, value in mode.items():
            print(f"param_{name}_{key} = {value:.6g}")
        print(f"param_{name}_level_p1_error_pct = {(mode['level_p1'] - mode['level_m1'] - (mode['level_p2'] - mode['level_m2']) / 2) / (2 * mode['reference']) * 100:.5g}")
        print(f"param_{name}_generator_error_pct = {(mode['generator_level'] - mode['reference'] / 2) / mode['reference'] * 100:.5g}")
        try:
            sndr, sfdr, _ = model_figures(used, lp, count=args.count, seed=seed, folder=folder)
        except (MeasureError, ValueError) as error:
            sys.stderr.write(f"model run failed in {name} mode: {error}\n")
            return 1
        figures[f"sndr_{name}_db"] = sndr
        figures[f"sfdr_{name}_db"] = sfdr
    for key in ("sndr_fast_db", "sfdr_fast_db", "sndr_lp_db", "sfdr_lp_db"):
        if key in figures:
            print(f"{key} = {figures[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
