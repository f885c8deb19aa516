"""Stock ORFS flow of the sinc3 decimator on sky130hd, then OpenSTA on the routed block at its slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}


def worst_slacks(text):
    """Worst setup and hold slack of one OpenSTA log, in ns. A missing or non-numeric slack raises ValueError."""
    slacks = {}
    for check, sense in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {sense} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{check}: {len(found)} worst slacks")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{check}: not a slack: {found[0]!r}") from None
        if value != value or abs(value) > 1e6:
            raise ValueError(f"{check}: no constrained path ({found[0]})")
        slacks[check] = value
    return slacks


def drc_count(text):
    """Violations in a TritonRoute DRC report. An empty report is clean."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def antenna_count(text):
    found = re.findall(r"^antenna_nets (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} antenna counts")
    return int(found[0])


def run(command, log, **kwargs):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **kwargs)
    if done.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-3000:])
        raise RuntimeError(f"{command[0]} stopped with code {done.returncode}, see {log}")


def main():
    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = Path(os.environ["FLOW_HOME"])
    cores = os.environ.get("NUM_CORES", "2")

    # Stock flow, run from the build folder. Yosys's abc can hang where TERM is unset or dumb and
    # TMPDIR is long, as it may be under CI, so the flow gets a short TMPDIR.
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}"], work / "make.log", cwd=work,
        env=dict(os.environ, TMPDIR="/tmp"))

    results = work / "results" / "sky130hd" / "sinc3_decimator" / "base"
    drc_report = work / "reports" / "sky130hd" / "sinc3_decimator" / "base" / "5_route_drc.rpt"
    for path in (results / "6_final.v", results / "6_final.spef", results / "6_final.odb", drc_report):
        if not path.is_file():
            raise FileNotFoundError(path)

    # Antennas on the routed block
    environment = dict(os.environ, ODB=str(results / "6_final.odb"))
    run(["openroad", "-no_init", "-exit", str(FLOW / "openroad_checks.tcl")], work / "antennas.log", env=environment)
    antennas = antenna_count((work / "antennas.log").read_text())
    drc = drc_count(drc_report.read_text())

    # OpenSTA, one corner a session
    liberty_dir = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    slacks = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ, LIBERTY=str(liberty_dir / liberty), NETLIST=str(results / "6_final.v"),
                           SPEF=str(results / "6_final.spef"), SDC=str(FLOW / "sinc3_decimator.sdc"))
        log = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, env=environment)
        slacks[corner] = worst_slacks(log.read_text())
        print(f"{corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns")

    print(f"routing DRC {drc}, antenna nets {antennas}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks.values()):.3f}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    main()
