import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "supplies"

SUPPLY_NODE = re.compile(r"(vcc|vdd)(_\w+)?", re.I)
SUPPLY_SOURCE = re.compile(r"v?(vcc|vdd)\w*|v_?sup\w*", re.I)
GROUND = {"0", "gnd"}
FROM_CORNER = re.compile(r"\{[^}]*\b(vcc|vdd)\b[^}]*\}", re.I)
ZERO = re.compile(r"(dc\s+)?0(\.0*)?v?", re.I)
PARAM = re.compile(r"\b(vcc|vdd)\s*=", re.I)


# DECK PARSING

def logical_lines(path):
    """(line number, text) of each element or dot line, continuations joined, comments and control blocks dropped."""
    raw = path.read_text(errors="replace").splitlines()
    if path.suffix == ".sp":
        raw[:1] = [""]  # title line
    lines = []
    for number, text in enumerate(raw, 1):
        text = re.split(r";|\s\$\s|\s\$$", text, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    kept, control = [], False
    for number, text in lines:
        word = text.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            kept.append((number, text))
    return kept


def violations(path):
    lines = logical_lines(path)
    sources = []
    for number, text in lines:
        fields = text.split()
        if fields[0][0].lower() == "v" and len(fields) >= 3:
            sources.append((number, fields[0], fields[1].lower(), fields[2].lower(), " ".join(fields[3:])))

    # Nets that a source labels as a supply by its own name.
    supply_nets = {plus for _, name, plus, _, _ in sources
                   if SUPPLY_SOURCE.fullmatch(name) and plus not in GROUND}

    found = []
    for number, name, plus, minus, value in sources:
        on_supply = any(SUPPLY_NODE.fullmatch(node) or node in supply_nets for node in (plus, minus))
        if not on_supply or FROM_CORNER.search(value):
            continue
        # A 0 V source between two non-ground nets measures current and sets no supply.
        if (not value or ZERO.fullmatch(value)) and plus not in GROUND and minus not in GROUND:
            continue
        found.append(f"{path.name}:{number}: source {name} on {plus} {minus} sets '{value}', "
                     "not an expression of {vcc} or {vdd}")

    for number, text in lines:
        fields = text.split()
        if fields[0].lower() in (".param", ".subckt") and PARAM.search(text):
            found.append(f"{path.name}:{number}: '{text}' overrides the corner's vcc or vdd")
    return found


def project_decks():
    return sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "spice").glob("*.spice"))


# PROJECT DECKS

def test_project_supplies_follow_corner():
    found = [message for deck in project_decks() for message in violations(deck)]
    assert not found, "\n".join(found)


# KNOWN ANSWERS

@pytest.mark.parametrize("name, count", [
    ("bad_number.sp", 1),
    ("bad_dc_upper.sp", 1),
    ("bad_continuation.sp", 1),
    ("bad_labelled.sp", 1),
    ("bad_pwl.sp", 1),
    ("bad_param.sp", 1),
    ("good.sp", 0),
])
def test_case_decks(name, count):
    found = violations(CASES / name)
    assert len(found) == count, "\n".join(found)


def test_spice_file_has_no_title(tmp_path):
    # An included .spice file is read from its first line.
    deck = tmp_path / "rx_lane.spice"
    deck.write_text("vcc vcc 0 2.5\n")
    assert len(violations(deck)) == 1
