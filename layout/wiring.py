"""Wiring capacitance of the half-reference nets in an extracted netlist."""
import sys
from collections import defaultdict

PHASES = ["p1", "p1_b", "s2", "s2_b", "s2e", "s2e_b", "s3", "s3_b", "s3e", "s3e_b", "sh", "sh_b", "p2", "p2_b"]
NETS = ["xp", "xn", "op", "on"] + PHASES


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def main(path):
    total = defaultdict(float)
    pair = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].startswith("Cw"):
            continue
        a, b, c = fields[1], fields[2], value(fields[3])
        total[a] += c
        total[b] += c
        pair[frozenset((a, b))] += c
    print("| Net | Wiring (fF) | to vss and vdda (fF) | to the bottom plates (fF) |")
    print("|---|---|---|---|")
    for net in NETS:
        if net in total:
            supply = sum(pair[frozenset((net, s))] for s in ("vss", "vdda"))
            plates = sum(c for k, c in pair.items() if net in k and any("_b" in n and n[-2].isdigit() for n in k))
            print(f"| {net} | {total[net] * 1e15:.2f} | {supply * 1e15:.2f} | {plates * 1e15:.2f} |")
    print()
    print("| Phase line | into xp (aF) | into xn (aF) |")
    print("|---|---|---|")
    for net in PHASES:
        if net in total:
            cp = pair[frozenset((net, "xp"))] * 1e18
            cn = pair[frozenset((net, "xn"))] * 1e18
            print(f"| {net} | {cp:.2f} | {cn:.2f} |")
    print()
    print("| Pair | fF |")
    print("|---|---|")
    for a, b in [("xp", "op"), ("xp", "on"), ("xn", "on"), ("xn", "op")]:
        print(f"| {a} to {b} | {pair[frozenset((a, b))] * 1e15:.3f} |")
    for side, out in (("p", "op"), ("n", "on")):
        b4 = "xcore_b4" + side
        parts = {n: pair[frozenset((b4, n))] for n in (out, "xcore_b1" + side, "xcore_b2" + side)}
        for n, c in parts.items():
            print(f"| b4{side} to {n.removeprefix('xcore_')} | {c * 1e15:.3f} |")
        net = parts[out] + parts["xcore_b1" + side] - parts["xcore_b2" + side]
        print(f"| b4{side} to {out} and b1{side}, less b2{side} | {net * 1e15:.3f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/halfref.spice")
