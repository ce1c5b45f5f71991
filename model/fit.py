"""Behavioural model parameters from the block benches"""
import math
import re

F0 = 10e9                 # frequency of every Y-matrix, Hz
OMEGA = 2 * math.pi * F0

# Y-matrix entries of each block state, as the decks print them: the first
# letter is the tap whose current is read, the second the driven tap
BDCELL_ENTRIES = ("oo", "oi", "io", "ii")
BOOST_ENTRIES = ("xx", "xy", "yx", "yy")

# nodes of the core whose drawn wiring the model adds
WIRED_NODES = ("rfa", "rfb", "oa0", "oa1", "oa2", "oa3", "ia0", "ia1", "ia2", "x",
               "y", "ib2", "ib1", "ib0", "ob3", "ob2", "ob1", "ob0")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class FitError(Exception):
    """The fit cannot be made; the message names the block and the problem."""


# ---------------------------------------------------------------- figures

def read_figures(text, where):
    """Every `name = number` line that ngspice printed, as {name: value}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise FitError(f"{where}: {name} is {value}")
        figures[name] = value
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{where}: missing figures {', '.join(missing)}")
    return [figures[name] for name in names]


def admittance(figures, entry, where):
    """Complex Y-matrix entry in siemens from its printed mS parts."""
    real, imag = need(figures, [f"y_{entry}_re_ms", f"y_{entry}_im_ms"], where)
    return complex(real, imag) * 1e-3


# ---------------------------------------------------------------- blocks

def at_core_bias(figures, state, entry, v_core, where):
    """The transfer entry of one state at the core's bias-line voltage.

    The block bench gives the entry with its bias cell loaded by the block
    alone, and again with the reference 5% lower. The core loads the bias
    lines with every unit, which moves them by a few millivolts, so the
    entry is interpolated linearly in line voltage between the two."""
    y = admittance(figures, f"{state}_{entry}", where)
    y_low = admittance(figures, f"{state}_low_{entry}", where)
    v_block, v_low = need(figures, [f"v_bias_{state}_v", f"v_bias_{state}_low_v"], where)
    i_block, i_low = need(figures, [f"i_unit_{state}_ma", f"i_unit_{state}_low_ma"], where)
    if not 0.8 < i_low / i_block < 0.99 or not v_low < v_block:
        raise FitError(f"{where}: the lower reference gave {i_low:.4g} mA at {v_low:.4g} V "
                       f"against {i_block:.4g} mA at {v_block:.4g} V, not a few percent less")
    return y + (y_low - y) * (v_core - v_block) / (v_low - v_block)


def block_states(figures, prefix, states, entries, transfers, lines, where):
    """Y-matrix parameters of one block in its two bias states a and b.

    `transfers` names the entry that carries each state's gain, which is
    moved from the block bench's bias-line voltage to the core's, `lines`."""
    params = {}
    for label, state, transfer, v_core in zip(("a", "b"), states, transfers, lines):
        for entry in entries:
            if entry == transfer:
                y = at_core_bias(figures, state, entry, v_core, where)
            else:
                y = admittance(figures, f"{state}_{entry}", where)
            params[f"{prefix}_{entry}_g_{label}"] = y.real
            params[f"{prefix}_{entry}_c_{label}"] = y.imag / OMEGA
        gain = params[f"{prefix}_{transfer}_g_{label}"]
        if gain <= 0:
            raise FitError(f"{where}: state {state} has no forward transconductance "
                           f"({gain * 1e3:.4g} mS)")
    return params


def termination(figures):
    """Series R and C of the termination from its impedance at F0."""
    real, imag = need(figures, ["z_re_ohm", "z_im_ohm"], "term")
    if real <= 0 or imag >= 0:
        raise FitError(f"term: impedance {real:.4g}{imag:+.4g}j ohm is not a resistor "
                       f"in series with a capacitor")
    return {"term_r": real, "term_c": -1 / (OMEGA * imag)}


def dc_block(figures):
    """Series R and C and the shunt capacitance on each side of the DC block,
    from its Y-matrix, pad side p and line side l."""
    y = {entry: admittance(figures, entry, "dcblock")
         for entry in ("pp", "pl", "lp", "ll")}
    series = 1 / -y["pl"]
    if series.imag >= 0:
        raise FitError(f"dcblock: series impedance {series:.4g} ohm is not capacitive")
    return {"block_r": max(series.real, 0.0),
            "block_c": -1 / (OMEGA * series.imag),
            "block_cpad": (y["pp"] + y["pl"]).imag / OMEGA,
            "block_cline": (y["ll"] + y["lp"]).imag / OMEGA}


def saturation(ratio, where):
    """Input amplitude over vsat at which the fundamental of vsat*tanh(v/vsat)
    falls to `ratio` of its small-signal slope, by bisection."""
    if not 0.05 < ratio < 1:
        raise FitError(f"{where}: compression ratio {ratio:.4g} outside 0.05 to 1")
    low, high = 1e-3, 100.0
    for _ in range(60):
        mid = math.sqrt(low * high)
        if tanh_fundamental(mid) > ratio:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def tanh_fundamental(amplitude, points=256):
    """Fundamental of tanh(a sin t) over a, for unit slope at the origin."""
    total = 0.0
    for k in range(points):
        phase = 2 * math.pi * (k + 0.5) / points
        total += math.tanh(amplitude * math.sin(phase)) * math.sin(phase)
    return 2 * total / points / amplitude


def vsat_from(figures, state, where):
    """vsat of one device from its drive test: the input amplitude and the
    share of the small-signal Gm left at it."""
    amplitude, ratio = need(figures, [f"drive_{state}_v", f"compression_{state}"], where)
    if amplitude <= 0:
        raise FitError(f"{where}: drive amplitude {amplitude:g} V")
    return amplitude / saturation(ratio, where)


# ---------------------------------------------------------------- wiring

def subcircuits(netlist):
    """{name: (pins, lines)} of every .subckt in a SPICE netlist."""
    cells, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(words)
    return cells


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(rf"^({NUMBER})(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value with its scale suffix (10f, 2.5p, 1e-15)."""
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def capacitance_on(lines):
    """Total capacitance of the C elements on each net, coupling included."""
    total = {}
    for words in lines:
        if words[0][0] not in "Cc":
            continue
        try:
            value = spice_number(words[3])
        except (IndexError, ValueError):
            raise FitError(f"unreadable capacitor: {' '.join(words)}") from None
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    return total


def wiring(netlist, core_schematic):
    """Capacitance that the drawn core adds on each line node: the extracted
    core's total on the node less what the extracted leaves on it carry on
    their own pins. The leaves on each node are read from the schematic."""
    cells = subcircuits(netlist)
    if "core" not in cells:
        raise FitError("netlist: no .subckt core")
    core_total = capacitance_on(cells["core"][1])
    on_node = {node: 0.0 for node in WIRED_NODES}
    for words in subcircuits(core_schematic)["core"][1]:
        if words[0][0] not in "Xx" or words[-1] not in cells:
            continue
        pins, lines = cells[words[-1]]
        nodes = words[1:-1]
        if len(nodes) != len(pins):
            raise FitError(f"{words[0]}: {len(nodes)} nodes for the {len(pins)} pins "
                           f"of {words[-1]}")
        leaf_total = capacitance_on(lines)
        for node, pin in zip(nodes, pins):
            if node in on_node:
                on_node[node] += leaf_total.get(pin, 0.0)
    missing = [node for node in WIRED_NODES if node not in core_total]
    if missing:
        raise FitError(f"netlist: the core has no capacitance on {', '.join(missing)}")
    return {f"cw_{node}": core_total[node] - on_node[node] for node in WIRED_NODES}


# ---------------------------------------------------------------- model

def fit(blocks, wired):
    """Model parameters from the figures of each block deck:
    blocks = {"bdcell": {...}, "boost": {...}, "bias": {...},
    "term": {...}, "dcblock": {...}}."""
    for name in ("bdcell", "boost", "bias", "term", "dcblock"):
        if name not in blocks:
            raise FitError(f"no figures from the {name} deck")
    bdcell, boost, bias = blocks["bdcell"], blocks["boost"], blocks["bias"]

    # bias lines and unit current of the core, from the bias cell with all
    # 54 units on its lines
    line_fwd, line_rev, iref_pin = need(bias, ["von_fwd_v", "von_rev_v", "iref_pin_v"], "bias")
    unit_fwd, unit_rev, iref, cell_fwd, cell_rev = (value * 1e-3 for value in need(
        bias, ["unit_fwd_ma", "unit_rev_ma", "iref_ma", "icell_fwd_ma", "icell_rev_ma"], "bias"))
    if iref <= 0 or iref_pin <= 0:
        raise FitError(f"bias: iref {iref:g} A at {iref_pin:g} V")

    # every block's gain at the core's bias lines
    params = {}
    params.update(block_states(bdcell, "bd", ("in", "out"), BDCELL_ENTRIES, ("io", "oi"),
                               (line_fwd, line_rev), "bdcell"))
    params.update(block_states(boost, "bo", ("xy", "yx"), BOOST_ENTRIES, ("yx", "xy"),
                               (line_fwd, line_rev), "boost"))
    params["vsat_in"] = vsat_from(bdcell, "in", "bdcell")
    params["vsat_out"] = vsat_from(bdcell, "out", "bdcell")
    params["vsat_boost"] = vsat_from(boost, "xy", "boost")
    params.update(termination(blocks["term"]))
    params.update(dc_block(blocks["dcblock"]))
    params.update(wired)
    params["i_unit"] = (unit_fwd + unit_rev) / 2
    params["i_bias"] = max(cell_fwd, cell_rev)
    params["r_iref"] = iref_pin / iref
    return params


def model_card(params, name="cauda_fit"):
    """The .model line of the Verilog-A module cauda_model."""
    lines = [f".model {name} cauda_model"]
    lines += [f"+ {key}={value:.8e}" for key, value in params.items()]
    return "\n".join(lines) + "\n"
