"""Process kit: paths under PDK_ROOT, GDS layers and the rule table."""

import os
import re
from pathlib import Path


class KitError(Exception):
    pass


KITS = {"sky130": "sky130A"}
DEFAULT_KIT = "sky130"

# grid and database unit, in nm
GRID_NM = 5
DBU_UM = 0.001

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.label": (66, 5),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "sub.label": (64, 59),
    "boundary": (235, 4),
}

# Rule values in um (areas in um2), named as in the kit's KLayout deck
# (sky130A.lydrc) or, where that deck has no such rule, as in Magic's tech
# file. tests/test_kit.py reads every value back from the deck it names.
RULES = {
    "difftap.1": (0.15, "klayout"),
    "difftap.3": (0.27, "klayout"),
    "difftap.8": (0.18, "klayout"),
    "difftap.9": (0.34, "klayout"),
    "difftap.10": (0.18, "klayout"),
    "difftap.11": (0.13, "klayout"),
    "nwell.1": (0.84, "klayout"),
    "nwell.2a": (1.27, "klayout"),
    "poly.1a": (0.15, "klayout"),
    "poly.2": (0.21, "klayout"),
    "poly.4": (0.075, "klayout"),
    "poly.5": (0.055, "klayout"),
    "poly.6": (0.3, "klayout"),
    "poly.7": (0.25, "klayout"),
    "poly.8": (0.13, "klayout"),
    "npc.1": (0.27, "klayout"),
    "npc.2": (0.27, "klayout"),
    "npc.4": (0.09, "klayout"),
    "nsdm.1": (0.38, "klayout"),
    "psdm.1": (0.38, "klayout"),
    "n/psdm.1": (0.38, "klayout"),
    "n/psdm.5a": (0.125, "klayout"),
    "n/psdm.5b": (0.125, "klayout"),
    "n/psdm.10a": (0.265, "klayout"),
    "licon.1": (0.17, "klayout"),
    "licon.2": (0.17, "klayout"),
    "licon.5": (0.04, "klayout"),
    "licon.5c": (0.06, "magic"),
    "licon.7": (0.12, "klayout"),
    "licon.8": (0.05, "klayout"),
    "licon.8a": (0.08, "klayout"),
    "licon.9 + psdm.5a": (0.235, "magic"),
    "licon.11": (0.055, "klayout"),
    "licon.13": (0.09, "klayout"),
    "licon.14": (0.19, "klayout"),
    "licon.15": (0.1, "klayout"),
    "li.1": (0.17, "klayout"),
    "li.3": (0.17, "klayout"),
    "li.5": (0.08, "klayout"),
    "li.6": (0.0561, "klayout"),
    "ct.1": (0.17, "klayout"),
    "ct.2": (0.19, "klayout"),
    "m1.1": (0.14, "klayout"),
    "m1.2": (0.14, "klayout"),
    "m1.4": (0.03, "klayout"),
    "m1.5": (0.06, "klayout"),
    "m1.6": (0.083, "klayout"),
    "via.1a": (0.15, "klayout"),
    "via.2": (0.17, "klayout"),
    "via.4a": (0.055, "klayout"),
    "via1.5a": (0.085, "klayout"),
    "m2.1": (0.14, "klayout"),
    "m2.2": (0.14, "klayout"),
    "m2.4": (0.055, "klayout"),
    "m2.5": (0.085, "klayout"),
    "m2.6": (0.0676, "klayout"),
    "via2.1a": (0.2, "klayout"),
    "via2.2": (0.2, "klayout"),
    "via2.4": (0.04, "klayout"),
    "via2.5": (0.085, "klayout"),
    "m3.1": (0.3, "klayout"),
    "m3.2": (0.3, "klayout"),
    "m3.4": (0.065, "klayout"),
    "m3.5": (0.085, "klayout"),
    "m3.6": (0.24, "klayout"),
    "LU.2": (15.0, "magic"),
    "LU.3": (15.0, "magic"),
}

# Wiring capacitance in aF/um2 (areacap) and aF/um (perimeter, sideoverlap), named as the
# nominal statements of the extract section of Magic's tech file. tests/test_driver.py reads
# every value back from that file.
WIRING_CAPS = {
    "defaultareacap *poly": 106.13,
    "defaultperimeter *poly": 55.27,
    "defaultareacap allli": 36.99,
    "defaultperimeter allli": 40.70,
    "defaultareacap allm1": 25.78,
    "defaultperimeter allm1": 40.57,
    "defaultareacap allm2": 17.5,
    "defaultperimeter allm2": 37.76,
    "defaultareacap allm3": 12.37,
    "defaultperimeter allm3": 40.99,
    "defaultsideoverlap allli allpolynonres": 51.85,
    "defaultsideoverlap allm1 allpolynonres": 46.72,
}


def rule(name):
    if name in RULES:
        return RULES[name][0]
    raise KitError(f"no rule named {name} in the rule table")


def rule_nm(name):
    return round(rule(name) * 1000)


def rule_area_nm2(name):
    return round(rule(name) * 1e6)


def check_kit(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit {name!r} is not supported (known: {known})")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_path(kit=DEFAULT_KIT):
    check_kit(kit)
    path = pdk_root() / KITS[kit]
    if not (path / "libs.tech").is_dir():
        raise KitError(f"{path} has no libs.tech; PDK_ROOT does not hold {KITS[kit]}")
    return path


def magic_tech(kit=DEFAULT_KIT):
    return kit_path(kit) / "libs.tech" / "magic" / f"{KITS[kit]}.tech"


def klayout_deck(kit=DEFAULT_KIT):
    return kit_path(kit) / "libs.tech" / "klayout" / "drc" / f"{KITS[kit]}.lydrc"


def model_lib(kit=DEFAULT_KIT):
    return kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


_KLAYOUT_RULE = re.compile(r'output\("([^"]+)",\s*"[^"]*:\s*([0-9.]+)um')
_MAGIC_RULE = re.compile(r"\(([A-Za-z0-9/]+\.[0-9a-z.]+)\)\"")


def _magic_name(name):
    head, _, tail = name.partition(".")
    head = {"difftap": "diff/tap", "ct": "mcon", "m1": "met1", "m2": "met2", "m3": "met3"}.get(head, head)
    return f"{head}.{tail}"


def deck_values(name, source, kit=DEFAULT_KIT):
    """Every value in um that the named deck states for one rule."""
    if source == "klayout":
        text = klayout_deck(kit).read_text()
        return [float(value) for rule_name, value in _KLAYOUT_RULE.findall(text) if rule_name == name]
    if source == "magic":
        lines = magic_tech(kit).read_text().splitlines()
        wanted = _magic_name(name)
        values = []
        for index, line in enumerate(lines):
            if f"({wanted})" not in line:
                continue
            # a statement may continue from the line above
            statement = line
            if index and lines[index - 1].rstrip().endswith("\\"):
                statement = lines[index - 1] + " " + line
            for match in re.findall(r"[0-9]+\.[0-9]+um", statement):
                values.append(float(match[:-2]))
            for token in re.sub(r'"[^"]*"', " ", statement).split():
                if token.isdigit():
                    values.append(int(token) / 1000)
        return values
    raise KitError(f"unknown deck {source!r}")
