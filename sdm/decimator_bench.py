"""Icarus runs of the sinc3 decimator: the self-checking testbench around the model and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sinc3_decimator.sv", "model/sd_modulator.sv"]
TESTS = {
    "bench": ("tb/sinc3_decimator_tb.sv", ["failures"]),
    "reset": ("tb/sinc3_decimator_reset_tb.sv", ["reset_failures", "unknown_outputs"]),
}


def parse_counts(text, names):
    """Counts printed once each as 'name = N' by a finished run. Anything else raises ValueError."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: printed {len(found)} times")
        if not found[0].isdigit():
            raise ValueError(f"{name}: not a count: {found[0]!r}")
        counts[name] = int(found[0])
    if not re.search(r"\$finish called", text):
        raise ValueError("the run did not reach $finish")
    return counts


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise FileNotFoundError(source)
    counts = {}
    for test, (bench, names) in TESTS.items():
        image = work / f"{test}.vvp"
        log = work / f"{test}.log"
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / bench)]
                                  + [str(ROOT / source) for source in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            sys.stderr.write(compiled.stdout + compiled.stderr)
            raise RuntimeError(f"{bench} does not compile")
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
        log.write_text(simulated.stdout + simulated.stderr)
        if simulated.returncode != 0:
            sys.stderr.write(simulated.stdout[-3000:] + simulated.stderr)
            raise RuntimeError(f"{bench} stopped with code {simulated.returncode}")
        counts.update(parse_counts(simulated.stdout, names))
        for line in simulated.stdout.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "words checked", "reset checks")):
                print(f"{test}: {line}")
    return counts


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator"))
    counts = run(work)
    print(f"failures = {counts['failures'] + counts['reset_failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")


if __name__ == "__main__":
    main()
