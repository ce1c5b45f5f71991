# Wiring resistance of an extracted netlist

import numpy as np


class WiringError(Exception):
    pass


def read(path):
    """Wire resistors and devices of a flat netlist extracted with wiring resistance.

    Devices come back as (name, model, terminals), terminals in netlist order.
    Wiring capacitors (Cw) are no devices: their nodes lie along the wires.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise WiringError(f"{path}: unreadable: {e}") from None
    resistors, devices = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0].startswith("Rw"):
            if len(words) != 4:
                raise WiringError(f"{path}: bad wire resistor line {line!r}")
            try:
                value = float(words[3])
            except ValueError:
                raise WiringError(f"{path}: bad resistance in {line!r}") from None
            if value <= 0:
                raise WiringError(f"{path}: resistor of {value} ohm in {line!r}")
            resistors.append((words[1], words[2], value))
        elif words[0].startswith("Cw"):
            continue
        elif words[0][0] in "XRCMQ":
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            if len(nodes) < 2:
                raise WiringError(f"{path}: device without terminals in {line!r}")
            devices.append((words[0], nodes[-1].lower(), nodes[:-1]))
    return resistors, devices


def resistance(resistors, source, sinks):
    """Resistance from the source node to the sink nodes shorted together."""
    sinks = set(sinks)
    if not sinks:
        raise WiringError(f"{source}: no sink node")
    if source in sinks:
        return 0.0

    # keep the resistors joined to the source
    reach, frontier = {source}, [source]
    neighbours = {}
    for a, b, r in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, []):
            if other not in reach:
                reach.add(other)
                frontier.append(other)
    ends = sinks & reach
    if not ends:
        raise WiringError(f"{source}: not joined to {sorted(sinks)[0]}")

    # ground the sinks, drive 1 A into the source
    nodes = sorted(reach)
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors:
        if a in reach and b in reach:
            i, j = index[a], index[b]
            g[i, i] += 1 / r
            g[j, j] += 1 / r
            g[i, j] -= 1 / r
            g[j, i] -= 1 / r
    free = [index[n] for n in nodes if n not in ends]
    current = np.zeros(len(free))
    current[free.index(index[source])] = 1.0
    try:
        voltage = np.linalg.solve(g[np.ix_(free, free)], current)
    except np.linalg.LinAlgError:
        raise WiringError(f"{source}: part of its net floats") from None
    return float(voltage[free.index(index[source])])
