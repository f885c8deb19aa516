"""CPU time of every process that runs inside the sign-off folders, summed per bench and per fault."""

import argparse
import os
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def run_key(relative):
    """(bench or fault key, run folder) for a working folder given relative to build/signoff.

    halfref/spec/halfref/tt_lp_0 is a run of the bench halfref, modulator/spec/model/tt/blocks a deck
    inside a run of model, and modulator/faults/no_startup/run/spec/startup/tt a run of the fault
    no_startup. Anything else (cells, drc, lvs, a fault's rebuild) keeps its first two folders."""
    parts = Path(relative).parts
    if len(parts) < 2 or parts[0] in ("..", "."):
        raise ValueError(f"{relative} is not inside a configuration's folder")
    config = parts[0]
    if parts[1] == "spec" and len(parts) >= 4:
        return f"{config}/{parts[2]}", "/".join(parts[:4])
    if parts[1] == "faults" and len(parts) >= 7 and parts[3] == "run" and parts[4] == "spec":
        return f"{config}/faults/{parts[2]}/{parts[5]}", "/".join(parts[:7])
    if parts[1] == "faults" and len(parts) >= 3:
        return f"{config}/faults/{parts[2]}/build", "/".join(parts[:3])
    return f"{config}/{parts[1]}", "/".join(parts[:2])


def read_process(pid):
    """(start tick, CPU ticks, working folder) of one process, or None once it has gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    fields = stat[stat.rindex(")") + 2:].split()
    return int(fields[19]), int(fields[11]) + int(fields[12]), folder


def sample(root, seen):
    """Record the CPU ticks of every process whose working folder is under root."""
    root = str(Path(root).resolve())
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        found = read_process(entry)
        if found is None:
            continue
        start, ticks, folder = found
        if folder != root and not folder.startswith(root + "/"):
            continue
        try:
            key = run_key(os.path.relpath(folder, root))
        except ValueError:
            continue
        seen[(entry, start)] = (key, ticks)


def table(seen):
    """Rows (key, runs, CPU minutes), sorted by key."""
    minutes, runs = {}, {}
    for (key, folder), ticks in seen.values():
        minutes[key] = minutes.get(key, 0.0) + ticks / TICK / 60
        runs.setdefault(key, set()).add(folder)
    return [(key, len(runs[key]), minutes[key]) for key in sorted(minutes)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="folder of the sign-off runs, build/signoff")
    parser.add_argument("stop", help="file whose appearance ends the sampling")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between samples")
    args = parser.parse_args(argv)
    if not Path(args.root).is_dir():
        sys.stderr.write(f"{args.root} is not a folder\n")
        return 1
    seen = {}
    while not Path(args.stop).exists():
        sample(args.root, seen)
        time.sleep(args.every)
    sample(args.root, seen)
    for key, count, minutes in table(seen):
        print(f"{key:48s} {count:4d} runs {minutes:7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
