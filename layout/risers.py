# Riser resistance of the inductor nodes

import re
import sys

import numpy as np

NODES = ["oa0", "oa1", "oa2", "oa3", "ia0", "ia1", "ia2", "x",
         "y", "ib2", "ib1", "ib0", "ob3", "ob2", "ob1", "ob0"]


class RiserError(Exception):
    pass


def read_netlist(path):
    """Wire resistors and device terminals of a flat extracted netlist."""
    resistors, terminals = [], set()
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise RiserError(f"{path}: unreadable: {e}") from None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0].startswith("Rw"):
            if len(words) != 4:
                raise RiserError(f"{path}: bad wire resistor line {line!r}")
            try:
                value = float(words[3])
            except ValueError:
                raise RiserError(f"{path}: bad resistance in {line!r}") from None
            resistors.append((words[1], words[2], value))
        elif words[0][0] in "XRCMQ":
            for word in words[1:]:
                if "=" in word:
                    break
                terminals.add(word)
    return resistors, terminals


def net_of(node):
    return re.split(r"__", node)[0]


def riser(resistors, terminals, pin):
    """Resistance from the pin node to the device terminals of its net, shorted together."""
    edges = [(a, b, r) for a, b, r in resistors if net_of(a) == pin and net_of(b) == pin]
    ends = {t for t in terminals if net_of(t) == pin} - {pin}
    if not edges:
        raise RiserError(f"net {pin}: no wire resistance extracted")
    if not ends:
        raise RiserError(f"net {pin}: no device on the net")
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} | ends | {pin})
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        if r <= 0:
            raise RiserError(f"net {pin}: resistor of {r} ohm")
        i, j = index[a], index[b]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r

    # ground the device ends, drive 1 A into the pin
    free = [index[n] for n in nodes if n not in ends]
    current = np.zeros(len(free))
    current[free.index(index[pin])] = 1.0
    try:
        voltage = np.linalg.solve(g[np.ix_(free, free)], current)
    except np.linalg.LinAlgError:
        raise RiserError(f"net {pin}: pin not joined to its devices") from None
    return voltage[free.index(index[pin])]


def main(path):
    resistors, terminals = read_netlist(path)
    worst = 0.0
    for pin in NODES:
        value = riser(resistors, terminals, pin)
        worst = max(worst, value)
        print(f"riser_{pin}_ohm = {value:.4g}")
    print(f"riser_max_ohm = {worst:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except RiserError as e:
        print(f"risers: error: {e}", file=sys.stderr)
        sys.exit(1)
