"""Via1 landings of the pins of a cell LEF, on the routing tracks of the kit.

A landing is a crossing of the Metal2 and Metal1 routing tracks, strictly inside the outline,
where a Via1 cut centred on the crossing lies in the pin's own Metal1 and where the via's Metal1
and Metal2 enclosures, in one orientation or the other, keep the kit's spacing from other nets'
Metal1 and from the cell's Metal2. Pitches, offsets and rule values are read from the kit.
"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
DEFAULT_RULES = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
TECH_RULES = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
RULE_KEYS = ("V1_a", "V1_c", "V1_c1", "M1_b", "Mn_c", "Vn_c1", "Mn_b")
SUPPLY_USES = ("POWER", "GROUND")

# statements without geometry, read past in each section
MACRO_SKIPPED = ("CLASS", "FOREIGN", "SYMMETRY", "SITE", "SOURCE", "PROPERTY", "EEQ", "LEQ")
PIN_SKIPPED = ("DIRECTION", "SHAPE", "NETEXPR", "MUSTJOIN", "TAPERRULE", "SUPPLYSENSITIVITY",
               "GROUNDSENSITIVITY")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
RECT = re.compile(rf"RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;")
LAYER = re.compile(r"LAYER\s+(\S+)\s*;")


class LandingError(Exception):
    pass


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: dict = field(default_factory=dict)  # layer: [(x0, y0, x1, y1) in nm]


@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


@dataclass
class Kit:
    layers: set
    x_pitch: int
    x_offset: int
    y_pitch: int
    y_offset: int
    rules: dict


def nanometres(text, where):
    value = float(text) * 1000
    if abs(value - round(value)) > 1e-6:
        raise LandingError(f"{where}: {text} um is not a whole number of nanometres")
    return int(round(value))


def read_text(path, kind):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LandingError(f"{path}: cannot read {kind} ({error.strerror})") from None


def statements(path):
    """(line number, text) of every line that is not blank once its comment is gone."""
    for number, line in enumerate(read_text(path, "LEF").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if text:
            yield number, text


# cell LEF

def read_lef(path, layers):
    """{name: Macro} of every MACRO in a LEF file.

    Outside MACRO sections lines are passed over, except that a MACRO line outside
    PROPERTYDEFINITIONS must name one macro. Inside them, a line that is none of the
    statements below, a RECT that is not four numbers, and a layer that the kit does not
    define are errors naming the file and line.
    """
    macros = {}
    macro = pin = None
    section = "top"
    shapes = layer = None

    for number, text in statements(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0]

        def refuse(reason="cannot read this line"):
            raise LandingError(f"{where}: {reason}: {text!r}")

        if section == "definitions":
            if words == ["END", "PROPERTYDEFINITIONS"]:
                section = "top"
            continue

        if section == "top":
            if text == "PROPERTYDEFINITIONS":
                section = "definitions"
            elif keyword == "MACRO":
                if len(words) != 2:
                    refuse()
                if words[1] in macros:
                    refuse(f"MACRO {words[1]} is defined twice")
                macro = macros[words[1]] = Macro(words[1])
                section = "macro"
            continue

        if section == "macro":
            if keyword == "SIZE":
                match = re.fullmatch(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", text)
                if not match:
                    refuse()
                macro.width, macro.height = (nanometres(value, where) for value in match.groups())
                if macro.width <= 0 or macro.height <= 0:
                    refuse("SIZE must be positive")
            elif keyword == "ORIGIN":
                match = re.fullmatch(rf"ORIGIN\s+({NUMBER})\s+({NUMBER})\s*;", text)
                if not match:
                    refuse()
                if any(nanometres(value, where) for value in match.groups()):
                    refuse("an ORIGIN other than 0 0 is not read")
            elif keyword in MACRO_SKIPPED:
                if not text.endswith(";"):
                    refuse()
            elif keyword == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    refuse(f"PIN {words[1]} is defined twice")
                pin = macro.pins[words[1]] = Pin(words[1])
                section = "pin"
            elif text == "OBS":
                shapes, layer = macro.obstructions, None
                section = "obs"
            elif words == ["END", macro.name]:
                if macro.width is None:
                    raise LandingError(f"{where}: MACRO {macro.name} has no SIZE")
                section = "top"
            else:
                refuse()
            continue

        if section == "pin":
            if keyword == "USE":
                if len(words) != 3 or words[2] != ";":
                    refuse()
                pin.use = words[1]
            elif keyword in PIN_SKIPPED or keyword.startswith("ANTENNA"):
                if not text.endswith(";"):
                    refuse()
            elif text == "PORT":
                shapes, layer = pin.shapes, None
                section = "port"
            elif words == ["END", pin.name]:
                section = "macro"
            else:
                refuse()
            continue

        # PORT and OBS
        if text == "END":
            section = "pin" if section == "port" else "macro"
        elif keyword == "LAYER":
            match = LAYER.fullmatch(text)
            if not match:
                refuse()
            layer = match.group(1)
            if layer not in layers:
                refuse(f"layer {layer} is not a layer of the kit's tech LEF")
        elif keyword == "RECT":
            match = RECT.fullmatch(text)
            if not match:
                refuse()
            if layer is None:
                refuse("RECT before any LAYER")
            x0, y0, x1, y1 = (nanometres(value, where) for value in match.groups())
            if x0 == x1 or y0 == y1:
                refuse("RECT has no area")
            shapes.setdefault(layer, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif section == "port" and keyword == "CLASS" and text.endswith(";"):
            pass
        else:
            refuse()

    if section == "definitions":
        raise LandingError(f"{path}: ends inside PROPERTYDEFINITIONS")
    if section != "top":
        raise LandingError(f"{path}: ends inside MACRO {macro.name}")
    return macros


# kit

def read_tracks(path):
    """Layer names of the tech LEF and (pitch, offset, direction) of Metal1 and Metal2 in nm."""
    layers = set()
    found = {}
    current = None
    for number, text in statements(path):
        words = text.split()
        if words[0] == "LAYER" and len(words) == 2:
            current = words[1]
            layers.add(current)
        elif current and words == ["END", current]:
            current = None
        elif current in ("Metal1", "Metal2") and words[0] in ("PITCH", "OFFSET", "DIRECTION"):
            if len(words) != 3 or words[2] != ";":
                raise LandingError(f"{path}:{number}: cannot read {current} {words[0]}: {text!r}")
            value = words[1] if words[0] == "DIRECTION" else nanometres(words[1], f"{path}:{number}")
            found[current, words[0]] = value

    for layer, direction in (("Metal1", "HORIZONTAL"), ("Metal2", "VERTICAL")):
        for key in ("PITCH", "OFFSET", "DIRECTION"):
            if (layer, key) not in found:
                raise LandingError(f"{path}: no {key} for {layer}")
        if found[layer, "DIRECTION"] != direction:
            raise LandingError(f"{path}: {layer} is {found[layer, 'DIRECTION']}, expected {direction}")
        if found[layer, "PITCH"] <= 0:
            raise LandingError(f"{path}: {layer} PITCH must be positive")
    return layers, found


def read_rules(keys, default=DEFAULT_RULES, tech=TECH_RULES):
    """{key: value in nm}, the tech rule file overriding the defaults key by key."""
    merged = {}
    for path in (default, tech):
        try:
            rules = json.loads(read_text(path, "rule file"))["drc_rules"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise LandingError(f"{path}: no readable \"drc_rules\" ({error})") from None
        merged.update(rules)

    values = {}
    for key in keys:
        if key not in merged:
            raise LandingError(f"{default}, {tech}: key {key} is missing from both")
        value = merged[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LandingError(f"{default}, {tech}: key {key}: {value!r} is not a number")
        values[key] = nanometres(repr(value), f"rule {key}")
    return values


def load_kit():
    layers, tracks = read_tracks(TECH_LEF)
    rules = read_rules(RULE_KEYS)
    if rules["V1_a"] % 2:
        raise LandingError(f"V1_a of {rules['V1_a']} nm cannot be centred on a whole nanometre")
    return Kit(layers, tracks["Metal2", "PITCH"], tracks["Metal2", "OFFSET"],
               tracks["Metal1", "PITCH"], tracks["Metal1", "OFFSET"], rules)


# geometry in nm

def covered(box, rects):
    """Whether the union of rects covers box."""
    x0, y0, x1, y1 = box
    parts = [(max(a, x0), max(b, y0), min(c, x1), min(d, y1)) for a, b, c, d in rects]
    parts = [part for part in parts if part[0] < part[2] and part[1] < part[3]]
    xs = sorted({x0, x1, *(part[0] for part in parts), *(part[2] for part in parts)})
    ys = sorted({y0, y1, *(part[1] for part in parts), *(part[3] for part in parts)})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            x2, y2 = left + right, bottom + top
            if not any(2 * a < x2 < 2 * c and 2 * b < y2 < 2 * d for a, b, c, d in parts):
                return False
    return True


def clear(box, rects, space):
    """Whether every rect is at least space from box, measured corner to corner (Euclidean)."""
    x0, y0, x1, y1 = box
    for a, b, c, d in rects:
        dx = max(0, a - x1, x0 - c)
        dy = max(0, b - y1, y0 - d)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def enclosures(cut, first, second):
    """The cut grown by first on two opposite sides and second on the other two, both ways."""
    x0, y0, x1, y1 = cut
    return [(x0 - first, y0 - second, x1 + first, y1 + second),
            (x0 - second, y0 - first, x1 + second, y1 + first)]


def crossings(macro, kit):
    start_x = kit.x_offset % kit.x_pitch or kit.x_pitch
    start_y = kit.y_offset % kit.y_pitch or kit.y_pitch
    return [(x, y) for x in range(start_x, macro.width, kit.x_pitch)
            for y in range(start_y, macro.height, kit.y_pitch)]


def landings(macro, kit):
    """({pin: [(x, y) in um]}, [pins without a landing]) for the signal pins of a macro.

    Supply pins (USE POWER or GROUND) are left out. The check models pins on Metal1 and Metal2
    and obstructions on Metal1 and Metal2, so a shape on any other layer is an error. A pin's
    own Metal2 is the same net as the via, so only obstructions and other pins' Metal2 count.
    """
    for pin in macro.pins.values():
        for layer in pin.shapes:
            if layer not in ("Metal1", "Metal2"):
                raise LandingError(f"{macro.name}: PIN {pin.name} has {layer} shapes, only Metal1 and Metal2 are checked")
    for layer in macro.obstructions:
        if layer not in ("Metal1", "Metal2"):
            raise LandingError(f"{macro.name}: OBS on {layer}, only Metal1 and Metal2 are checked")

    rules = kit.rules
    half = rules["V1_a"] // 2
    found = {}
    for pin in macro.pins.values():
        if pin.use in SUPPLY_USES:
            continue
        own = pin.shapes.get("Metal1", [])
        others = list(macro.obstructions.get("Metal1", []))
        metal2 = list(macro.obstructions.get("Metal2", []))
        for other in macro.pins.values():
            if other is not pin:
                others += other.shapes.get("Metal1", [])
                metal2 += other.shapes.get("Metal2", [])

        found[pin.name] = []
        for x, y in crossings(macro, kit):
            cut = (x - half, y - half, x + half, y + half)
            if not covered(cut, own):
                continue
            if not any(clear(box, others, rules["M1_b"]) for box in enclosures(cut, rules["V1_c"], rules["V1_c1"])):
                continue
            if not any(clear(box, metal2, rules["Mn_b"]) for box in enclosures(cut, rules["Mn_c"], rules["Vn_c1"])):
                continue
            found[pin.name].append((x / 1000, y / 1000))

    missing = [name for name, places in found.items() if not places]
    return found, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the Via1 landings of every signal pin of cell LEFs.")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    arguments = parser.parse_args(argv)

    try:
        kit = load_kit()
        results = []
        for path in arguments.lefs:
            for macro in read_lef(path, kit.layers).values():
                results.append((macro.name, *landings(macro, kit)))
    except LandingError as error:
        print(f"landing.py: error: {error}", file=sys.stderr)
        return 2

    without = []
    for cell, found, missing in results:
        for name, places in found.items():
            print(f"{cell} {name} {len(places)}")
        without += [f"{cell} {name}" for name in missing]
    if without:
        print(f"{len(without)} pin(s) without a landing: {', '.join(without)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
