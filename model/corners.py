# ----------------------------------------------------------------------------
# corners.py          Channel corners, crossings and kit model cards
# ----------------------------------------------------------------------------

import os
import re
from collections import namedtuple
from pathlib import Path

Corner = namedtuple("Corner", "process supply celsius passives")

# the channel's corners, as in the locked limits
CORNERS = {
    "tt":      Corner("tt", 1.80, 27, "nom"),
    "ss_hot":  Corner("ss", 1.62, 85, "high"),
    "ss_cold": Corner("ss", 1.62, -20, "high"),
    "ff_cold": Corner("ff", 1.98, -20, "low"),
}

# crossings of the supply and temperature ranges, with the skewed corners at
# every end because the LSB is a difference of pfet and nfet delays
CROSSINGS = {
    "ss_cold_high": Corner("ss", 1.98, -20, "high"),
    "ff_hot_low":   Corner("ff", 1.62, 85, "low"),
    "sf_cold_low":  Corner("sf", 1.62, -20, "nom"),
    "sf_cold_high": Corner("sf", 1.98, -20, "nom"),
    "sf_hot_low":   Corner("sf", 1.62, 85, "nom"),
    "sf_hot_high":  Corner("sf", 1.98, 85, "nom"),
    "fs_cold_low":  Corner("fs", 1.62, -20, "nom"),
    "fs_cold_high": Corner("fs", 1.98, -20, "nom"),
    "fs_hot_low":   Corner("fs", 1.62, 85, "nom"),
    "fs_hot_high":  Corner("fs", 1.98, 85, "nom"),
}

# slow transistors with fast passives and the reverse
PASSIVE_CROSSINGS = {
    "ss_hot_rc_low":   Corner("ss", 1.62, 85, "low"),
    "ff_cold_rc_high": Corner("ff", 1.98, -20, "high"),
}

ALL = {**CORNERS, **CROSSINGS, **PASSIVE_CROSSINGS}

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

def section_cards(path, name):
    """The cards of one section of a model library, with whole paths."""
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise RuntimeError(f"{path} has no section {name}")
    cards = []
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += section_cards(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            cards.append(line)
    return cards


def model_cards(corner, library=KIT_LIBRARY):
    """Transistor section of the corner, with its passive corner swapped in.

    The kit pairs its passive corners with typical transistors only, so the
    parameter files of the transistor section are replaced by name."""
    cards = section_cards(library, corner.process)
    if corner.passives == "nom":
        return cards
    swapped = []
    for card in cards:
        card = card.replace("res_nom", f"res_{corner.passives}")
        card = card.replace("cap_nom", f"cap_{corner.passives}")
        card = card.replace("res_typical__cap_typical",
                            f"res_{corner.passives}__cap_{corner.passives}")
        swapped.append(card)
    if swapped == cards:
        raise RuntimeError(f"section {corner.process} names no passive corner to replace")
    return swapped


def header(corner):
    """Models, temperature and supply of a corner, for a deck's second line."""
    return "\n".join(model_cards(corner) + [
        f".temp {corner.celsius}",
        f".param vdd={corner.supply:.2f}",
    ]) + "\n"


def fill_tokens(text, corner):
    """CORNER, CELSIUS and SUPPLY of a sizing deck, replaced."""
    text = re.sub(r"\bCORNER\b", corner.process, text)
    text = re.sub(r"\bCELSIUS\b", str(corner.celsius), text)
    return re.sub(r"\bSUPPLY\b", f"{corner.supply:.2f}", text)
