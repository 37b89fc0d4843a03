"""Writes benches/routes.spice from the extracted top and its extracted leaves (make routes)."""

import os
import re
import sys
from collections import defaultdict

TOP = "nirs_tia"
SUPPLIES = {"vdd", "vdd_feed", "vss"}
COUPLING_MIN = 0.01e-15


def subckt_ports(path, name):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                return words[2:]
    raise SystemExit(f"routes: no .subckt {name} in {path}")


def instances(path):
    """Leaf instances of the top schematic: instance name, leaf name and the top's nets on its ports.
    Only blocks with a file of their own in spice/ are leaves. Kit devices, such as the supply
    decoupling, and the supply feed, which the top draws itself, are part of the top's wiring."""
    found = []
    with open(path) as handle:
        for line in handle:
            words = [word for word in line.split("$")[0].split() if "=" not in word]
            if words and words[0].lower().startswith("x") and os.path.exists(f"spice/{words[-1]}.spice"):
                found.append((words[0], words[-1], words[1:-1]))
    if not found:
        raise SystemExit(f"routes: no instances in {path}")
    return found


def wiring(path):
    """Capacitors that extraction wrote between two nets (Cw lines), keyed by the sorted pair of nets."""
    pairs = defaultdict(float)
    count = 0
    with open(path) as handle:
        for line in handle:
            if not re.match(r"^Cw\d+\s", line):
                continue
            _, first, second, value = line.split()
            pairs[tuple(sorted((first, second)))] += float(value)
            count += 1
    if count == 0:
        raise SystemExit(f"routes: {path} holds no wiring capacitance")
    return pairs


def leaf_share(top_schematic, extracted):
    """Wiring that the leaves hold on their own, as pairs of the top's nets (leaf-internal nets as None)."""
    share = defaultdict(float)
    for instance, leaf, nets in instances(top_schematic):
        ports = subckt_ports(f"spice/{leaf}.spice", leaf)
        if len(ports) != len(nets):
            raise SystemExit(f"routes: {instance} has {len(nets)} nets for the {len(ports)} ports of {leaf}")
        to_top = dict(zip(ports, nets))
        for (first, second), value in wiring(f"{extracted}/{leaf}.spice").items():
            key = tuple(sorted((to_top.get(first), to_top.get(second)), key=lambda net: (net is None, net or "")))
            share[key] += value
    return share


def routes(top_schematic, extracted):
    top_nets = set()
    for _, _, nets in instances(top_schematic):
        top_nets.update(nets)
    routed = sorted(top_nets - SUPPLIES)
    share = leaf_share(top_schematic, extracted)

    total = defaultdict(float)
    couplings = {}
    for (first, second), value in wiring(f"{extracted}/{TOP}.spice").items():
        for net in (first, second):
            if net in routed:
                total[net] += value
        if first in routed and second in routed:
            couplings[(first, second)] = value

    for (first, second), value in share.items():
        for net in (first, second):
            if net in routed:
                total[net] -= value
        if first in routed and second in routed:
            couplings[tuple(sorted((first, second)))] = couplings.get(tuple(sorted((first, second))), 0.0) - value

    kept = {pair: value for pair, value in couplings.items() if value > COUPLING_MIN}
    ground = {}
    for net in routed:
        ground[net] = total[net] - sum(value for pair, value in kept.items() if net in pair)
    return routed, ground, kept


def write(path, routed, ground, kept):
    lines = [
        "* Written by layout/routes.py from the extracted top and leaves (make routes); do not edit by hand.",
        "* The top's wiring on each net less its leaves' own, to ground, and the couplings between routes above",
        f"* {COUPLING_MIN * 1e15:.2f} fF.",
        f".subckt nirs_routes {' '.join(routed)} vss",
    ]
    for net in routed:
        if ground[net] > 0:
            lines.append(f"croute_{net} {net} vss {ground[net] * 1e15:.4f}f")
    for (first, second), value in sorted(kept.items()):
        lines.append(f"ccouple_{first}_{second} {first} {second} {value * 1e15:.4f}f")
    lines.append(".ends")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "benches/routes.spice"
    write(output, *routes("spice/nirs_tia.spice", "build/extracted"))
    print(f"wrote {output}")
