"""Largest voltage across any lv device of the two dividers, from the standby operating points."""

import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lastide import spice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
INSTANCES = {"xdivider": "iq_divider", "xdiv": "cml_divider"}
LIMIT_V = 1.32


def joined(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def lv_devices(cell):
    """(name, [d, g, s, b]) of every sg13_lv device in a cell, and the cell's ports."""
    ports, devices = None, []
    for line in joined((spice.ROOT / "circuits" / f"{cell}.sp").read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            devices.append((words[0], words[1:5]))
    return ports, devices


def node_name(instance, net, ports, connections):
    if net in ports:
        net = connections[ports.index(net)]
        return "0" if net == "0" else net
    return f"{instance}.{net}"


def operating_points(log):
    """Node voltages of each 'print all' in the log, in order."""
    points = []
    for line in log.splitlines():
        if line.startswith("nodes "):
            points.append({"0": 0.0})
        match = re.match(r"^([\w.#]+) = (\S+)$", line.strip())
        if match and points:
            points[-1][match.group(1).lower()] = float(match.group(2))
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "blocks" / "divider_standby"))
    args = parser.parse_args()

    deck = Path(args.deck).read_text()
    try:
        log = spice.run(deck, args.out, corner="tt")
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("standby_icc"):
            print(line)
    points = operating_points(log)
    if len(points) != 2:
        print(f"expected two operating points, found {len(points)}", file=sys.stderr)
        return 1

    connections = {}
    for line in joined(deck):
        words = line.split()
        if words[0] in INSTANCES:
            connections[words[0]] = words[1:-1]

    worst = (0.0, "", "")
    for instance, cell in INSTANCES.items():
        ports, devices = lv_devices(cell)
        for name, nets in devices:
            nodes = [node_name(instance, net, ports, connections[instance]) for net in nets]
            for index, point in enumerate(points):
                missing = [node for node in nodes if node not in point]
                if missing:
                    print(f"{instance}.{name}: no voltage for {missing}", file=sys.stderr)
                    return 1
                for first, second in combinations(nodes, 2):
                    across = abs(point[first] - point[second])
                    if across > worst[0]:
                        worst = (across, f"{instance}.{name}", f"{first} to {second}, rst {'low high'.split()[index]}")
                    if across > LIMIT_V:
                        print(f"over {LIMIT_V} v: {instance}.{name} {first} to {second} {across:.3f} v")
    print(f"worst device: {worst[1]} ({worst[2]})")
    print(f"lv_max_v = {worst[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
