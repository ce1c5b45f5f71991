# Signal-path resistance of a leaf extracted with wiring resistance

import sys

from wiring import WiringError, read, resistance

# Capacitors by the pin of their top plate and whether the bottom plate
# feeds bases
CAPACITORS = {
    "bdcell": {("outer", True): "cci", ("inner", True): "cco",
               ("outer", False): "cpo", ("inner", False): "cpi"},
    "boost": {("x", True): "ccf", ("y", True): "ccr"},
    "bias": {},
}

PLATE_BUDGET = 1.5
BASE_BUDGET = 5.0
EMITTER_BUDGET = 1.5


def nets(resistors):
    """Map every node to a representative of the wire it sits on."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[find(a)] = find(b)
    return find


def pin_of(find, pins, node):
    for pin in pins:
        if find(pin) == find(node):
            return pin
    return None


def figures(cell, path):
    """Yield (name, ohm, budget) for every plate, base path and emitter landing."""
    if cell not in CAPACITORS:
        raise WiringError(f"{cell}: no capacitor names for this cell")
    pins = subckt_pins(path)
    resistors, devices = read(path)
    find = nets(resistors)
    units = [terminals for _, model, terminals in devices if model == "npn13g2"]
    units = [t for t in units if len(t) >= 3 and len({t[0], t[1], t[2]}) == 3]
    if not units:
        raise WiringError(f"{path}: no npn13G2 unit with its own terminals")
    collectors = {}
    bases = {}
    for c, b, *_ in units:
        collectors.setdefault(find(c), set()).add(c)
        bases.setdefault(find(b), set()).add(b)

    # capacitor plates on the line and base paths
    found = set()
    for name, model, terminals in devices:
        if model != "cap_cmim":
            continue
        top, bottom = terminals[:2]
        if find(top) not in collectors:
            continue
        feeds_bases = find(bottom) in bases
        pin = pin_of(find, pins, top)
        label = CAPACITORS[cell].get((pin, feeds_bases))
        if label is None:
            raise WiringError(f"{path}: capacitor {name} on {pin} is not one of {cell}'s")
        if label in found:
            raise WiringError(f"{path}: two capacitors read as {label}")
        found.add(label)
        yield f"{cell}_{label}_plate_ohm", resistance(resistors, top, collectors[find(top)]), PLATE_BUDGET
        if feeds_bases:
            yield f"{cell}_{label}_base_ohm", resistance(resistors, bottom, bases[find(bottom)]), BASE_BUDGET
    missing = set(CAPACITORS[cell].values()) - found
    if missing:
        raise WiringError(f"{path}: no capacitor read as {', '.join(sorted(missing))}")

    # emitter to its own ballast
    ballasts = {}
    for name, model, terminals in devices:
        if model == "rppd":
            for node in terminals[:2]:
                ballasts.setdefault(find(node), set()).add(node)
    landings = []
    for c, b, e, *_ in units:
        ends = ballasts.get(find(e), set()) - {e} or ballasts.get(find(e), set())
        if not ends:
            raise WiringError(f"{path}: emitter {e} has no ballast")
        landings.append(resistance(resistors, e, ends))
    yield f"{cell}_emitter_max_ohm", max(landings), EMITTER_BUDGET
    yield f"{cell}_emitter_min_ohm", min(landings), EMITTER_BUDGET


def subckt_pins(path):
    try:
        for line in open(path):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                return words[2:]
    except OSError as e:
        raise WiringError(f"{path}: unreadable: {e}") from None
    raise WiringError(f"{path}: no .subckt line")


def main(pairs):
    over = 0
    for cell, path in pairs:
        print(f"stacks: {cell} from {path}")
        for name, value, budget in figures(cell, path):
            mark = "" if value <= budget else f"  over {budget:g} ohm"
            over += value > budget
            print(f"{name} = {value:.3g}{mark}")
    print(f"stacks_over_budget = {over}")


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args or len(args) % 2:
        print("usage: stacks.py CELL NETLIST [CELL NETLIST ...]", file=sys.stderr)
        sys.exit(2)
    try:
        main(zip(args[::2], args[1::2]))
    except WiringError as e:
        print(f"stacks: error: {e}", file=sys.stderr)
        sys.exit(1)
