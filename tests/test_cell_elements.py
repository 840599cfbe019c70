# Shipped cell element tests

import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")
BRIDGE_TYPES = ("adc_bridge", "dac_bridge", "d_cosim")
LOGIC_CELL = "ab_logic"
KINDS = {
    "v": "independent source", "i": "independent source",
    "e": "controlled source", "f": "controlled source", "g": "controlled source",
    "h": "controlled source", "b": "behavioural source",
    "s": "switch", "w": "switch",
    "t": "delay line", "o": "delay line", "u": "delay line",
    "l": "inductor", "k": "inductor coupling",
    "r": "ideal resistor", "d": "primitive device", "m": "primitive device",
    "q": "primitive device", "j": "primitive device", "z": "primitive device",
    "n": "primitive device", "p": "delay line",
}


def cards(text):
    # Join continuation lines, keep comments out
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def instance_target(card):
    # Take the last word that is not a parameter
    words = re.sub(r"\s*=\s*", "=", card).split()
    for word in reversed(words[1:]):
        if "=" not in word:
            return word.lower()
    return ""


def subckt_names(texts):
    names = set()
    for text in texts:
        for _, card in cards(text):
            if card.lower().startswith(".subckt"):
                names.add(card.split()[1].lower())
    return names


def faults(text, known):
    # List every element that is not a kit device, a wire load or a logic bridge
    found = []
    cell = None
    models = {}
    codes = []
    for number, card in cards(text):
        word = card.split()[0].lower()
        if word == ".subckt":
            if cell is not None:
                found.append(f"line {number}: subcircuit inside {cell}")
            cell = card.split()[1].lower()
            continue
        if word == ".ends":
            cell = None
            continue
        if cell is None:
            found.append(f"line {number}: {word} outside a subcircuit")
            continue
        if word == ".param":
            continue
        if word == ".model":
            parts = card.split()
            kind = parts[2].lower() if len(parts) > 2 else ""
            if cell != LOGIC_CELL or kind not in BRIDGE_TYPES:
                found.append(f"line {number}: model {kind or '?'} in {cell}")
            models[parts[1].lower() if len(parts) > 1 else ""] = kind
            continue
        if word.startswith("."):
            found.append(f"line {number}: card {word} in {cell}")
            continue
        letter = word[0]
        if letter == "x":
            target = instance_target(card)
            if not (target.startswith(KIT_PREFIXES) or target in known):
                found.append(f"line {number}: {word} instantiates {target or '?'}, not a kit or project cell")
            continue
        if letter == "c":
            parts = card.split()
            wire_load = (word.startswith("cw_") and len(parts) == 4
                         and re.fullmatch(r"[0-9.]+f", parts[3].lower()) is not None)
            if not wire_load:
                found.append(f"line {number}: capacitor {word} in {cell} is not a wire load")
            continue
        if letter == "a":
            if cell != LOGIC_CELL:
                found.append(f"line {number}: code model {word} in {cell}")
            else:
                codes.append((number, instance_target(card)))
            continue
        found.append(f"line {number}: {KINDS.get(letter, 'unknown element')} {word} in {cell}")

    # Check the logic's code models against their models
    for number, model in codes:
        if models.get(model) not in BRIDGE_TYPES:
            found.append(f"line {number}: code model of type {models.get(model, '?')}")
    return found


CELL_FILES = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))


def read(path):
    with open(path) as handle:
        return handle.read()


KNOWN = subckt_names(read(path) for path in CELL_FILES)


def test_cells_are_found():
    print(f"checking {len(CELL_FILES)} cells")
    names = {os.path.basename(path) for path in CELL_FILES}
    assert {"ab_integrator.spice", "ab_logic.spice", "arkose_bias.spice"} <= names
    assert len(CELL_FILES) >= 12


@pytest.mark.parametrize("path", CELL_FILES, ids=os.path.basename)
def test_cell_holds_kit_devices_only(path):
    print(f"checking {os.path.relpath(path, ROOT)}")
    assert faults(read(path), KNOWN) == []


# Check the check on cells written here
GOOD = """* Test cell
.subckt good a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
Xinv a vss vss b b y sky130_fd_sc_hd__inv_1
Xsub a b vss other
Cw_a a vss 5f
.ends
"""


@pytest.mark.parametrize("line,kind", [
    ("Vprobe a y dc 0", "independent source"),
    ("iload a vss 1u", "independent source"),
    ("Ebuf y 0 a 0 1", "controlled source"),
    ("Gm y 0 a 0 1m", "controlled source"),
    ("Bdrive y 0 V = V(a)", "behavioural source"),
    ("Sswitch a y b 0 sw", "switch"),
    ("Tline a 0 y 0 z0=50 td=1n", "delay line"),
    ("Lchoke a y 1n", "inductor"),
    ("Rload a y 1k", "ideal resistor"),
    ("Cload a y 1p", "not a wire load"),
    ("Cw_a a vss {c}", "not a wire load"),
    ("Xmacro a y ab_code", "not a kit or project cell"),
    (".include other.spice", "card .include"),
    ("Asample [a] [y] logic_in", "code model"),
])
def test_check_finds_each_kind(line, kind):
    text = GOOD.replace(".ends", line + "\n.ends")
    found = faults(text, {"other"})
    print(f"{line}: {found}")
    assert len(found) == 1 and kind in found[0]


def test_check_passes_a_clean_cell():
    assert faults(GOOD, {"other"}) == []


def test_check_reads_a_continued_card():
    text = GOOD.replace(".ends", "Vprobe a\n+ y dc 0\n.ends")
    assert len(faults(text, {"other"})) == 1


def test_check_passes_logic_bridges_only():
    logic = """* Logic
.subckt ab_logic a y
Asample [a] [a_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9
Aloop [a_d] [y] gain_model
.model gain_model gain gain=2
.ends ab_logic
"""
    found = faults(logic, set())
    print(found)
    assert len(found) == 2
    assert any("model gain" in item for item in found)
    assert any("code model of type gain" in item for item in found)


def test_check_refuses_cards_outside_a_cell():
    found = faults(GOOD + "Vdd a 0 1.8\n", {"other"})
    assert len(found) == 1 and "outside" in found[0]


def test_check_refuses_a_dangling_continuation():
    with pytest.raises(ValueError):
        cards("+ a b\n")
