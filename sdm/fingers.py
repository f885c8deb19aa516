"""Parallel fingers of an extracted transistor merged into one device of nf fingers."""

import argparse
import sys
from pathlib import Path

AREAS = ("ad", "pd", "as", "ps")


class NetlistError(ValueError):
    pass


def _device(words, number):
    """Name, terminals, model and sizes of one extracted MOS line."""
    name, drain, gate, source, body, model = words[:6]
    sizes = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"line {number}: {word} is not key=value")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {word} is not a number") from None
    missing = [key for key in ("w", "l") + AREAS if key not in sizes]
    if missing:
        raise NetlistError(f"line {number}: {name} has no {', '.join(missing)}")
    if "nf" in sizes or "m" in sizes:
        raise NetlistError(f"line {number}: {name} is already a multiple device")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "body": body, "model": model,
            "sizes": sizes}


def _merged(fingers):
    """One device for a group of parallel fingers, each side's junction area and perimeter summed."""
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    total = dict.fromkeys(AREAS, 0.0)
    for finger in fingers:
        sizes = finger["sizes"]
        if finger["drain"] == drain:
            total["ad"] += sizes["ad"]
            total["pd"] += sizes["pd"]
            total["as"] += sizes["as"]
            total["ps"] += sizes["ps"]
        else:
            total["ad"] += sizes["as"]
            total["pd"] += sizes["ps"]
            total["as"] += sizes["ad"]
            total["ps"] += sizes["pd"]
    count = len(fingers)
    width = first["sizes"]["w"] * count
    areas = " ".join(f"{key}={total[key]:.6g}" for key in AREAS)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['body']} {first['model']} "
            f"{areas} w={width:.6g} l={first['sizes']['l']:.6g} nf={count}")


def merge(text):
    """The netlist text with the parallel fingers of every MOS device merged.

    Fingers are parallel when they have the same model, length, finger width, gate and body, and the
    same pair of source and drain nets in either order. The merged device keeps the first finger's
    name and place, and every other line stays as it was."""
    lines = text.replace("\n+", " ").splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist has no .subckt")
    out, groups = [], {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and "fet" in words[5].lower():
            device = _device(words, number)
            sizes = device["sizes"]
            key = (device["model"], sizes["l"], sizes["w"], device["gate"], device["body"],
                   frozenset((device["drain"], device["source"])))
            if key not in groups:
                groups[key] = []
                out.append(groups[key])
            groups[key].append(device)
        else:
            out.append(line)
    return "\n".join(_merged(entry) if isinstance(entry, list) else entry for entry in out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.source).read_text())
    except (OSError, NetlistError) as error:
        sys.stderr.write(f"{args.source}: {error}\n")
        return 1
    Path(args.target).write_text(f"* written by sdm/fingers.py from {args.source}, parallel fingers merged\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
