# Riser resistance of the inductor nodes

import re
import sys

from wiring import WiringError, read, resistance

NODES = ["oa0", "oa1", "oa2", "oa3", "ia0", "ia1", "ia2", "x",
         "y", "ib2", "ib1", "ib0", "ob3", "ob2", "ob1", "ob0",
         "koa", "kia", "kib", "kob"]


RiserError = WiringError


def read_netlist(path):
    """Wire resistors and device terminals of a flat extracted netlist."""
    resistors, devices = read(path)
    return resistors, {node for _, _, nodes in devices for node in nodes}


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
    return resistance(edges, pin, ends)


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
