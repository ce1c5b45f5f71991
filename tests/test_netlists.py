"""Netlist hygiene"""
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
LEAVES = ["bdcell", "boost", "bias", "term", "dcblock", "decap"]


def netlists():
    """Every netlist that a bench can load: the leaf cells and the hand-written levels."""
    files = [REPO / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        pytest.fail(f"netlists not built ({', '.join(missing)}): run make netlist first")
    return files + sorted((REPO / "src").glob("*.spice"))


def subcircuits(path):
    # xschem writes its top cell as a comment, '**.subckt NAME'
    return re.findall(r"(?im)^\**\.subckt\s+(\S+)", path.read_text())


def test_each_subcircuit_is_defined_once():
    print("checking subcircuit definitions")
    seen = {}
    for path in netlists():
        for name in subcircuits(path):
            assert name.lower() not in seen, f"{name} is defined in {seen[name.lower()]} and {path.name}"
            seen[name.lower()] = path.name
    assert {"core", "cauda", "ind", *LEAVES} <= set(seen)


def test_no_multiplier_on_own_subcircuits():
    print("checking instances of the project's own subcircuits for m=")
    own = {name.lower() for path in netlists() for name in subcircuits(path)}
    for path in netlists():
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                model = next((word for word in reversed(words) if "=" not in word), "").lower()
                if model in own:
                    assert not re.search(r"(?i)\bm\s*=", line), f"{path.name}: {line}"


def test_decks_load_only_the_top_level():
    print("checking bench includes")
    for deck in sorted((REPO / "benches").glob("*.sp")):
        for name in re.findall(r"(?im)^\.include\s+\S*?([\w.]+)\s*$", deck.read_text()):
            # model_card.spice is the fit that the model bench writes beside its deck
            assert name in ("cauda.spice", "ind.spice", "fixture.spice", "sources.spice",
                            "model_card.spice"), f"{deck.name} includes {name}"
