"""Loaders for the rule table, the sizing table and the slice template."""

from dataclasses import dataclass
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sg13g2.yaml"
SIZING = ROOT / "sizing" / "cells.yaml"
TEMPLATE = ROOT / "templates" / "slice.yaml"

LENGTH = "um"
AREA = "um2"
TIME = "ps"

# keys each file must hold, with the unit every value takes
KIT_RULE_UNITS = {
    "activ_width": LENGTH, "activ_space": LENGTH, "activ_extension": LENGTH,
    "activ_area": AREA, "poly_width": LENGTH, "poly_space": LENGTH,
    "poly_endcap": LENGTH, "poly_activ_space": LENGTH, "poly_area": AREA,
    "psd_width": LENGTH, "psd_space": LENGTH, "psd_enclosure_nwell": LENGTH,
    "psd_enclosure_pwell": LENGTH, "psd_space_nactiv": LENGTH,
    "psd_space_nactiv_nwell": LENGTH,
    "psd_gate_enclosure": LENGTH, "psd_gate_space": LENGTH,
    "nwell_width": LENGTH, "nwell_enclosure_pactiv": LENGTH,
    "nwell_space_nactiv": LENGTH, "nwell_enclosure_tie": LENGTH,
    "nwell_space_tie": LENGTH, "cont_size": LENGTH, "cont_space": LENGTH,
    "cont_activ_enclosure": LENGTH, "cont_poly_enclosure": LENGTH,
    "poly_cont_activ_space": LENGTH, "activ_cont_poly_space": LENGTH,
    "psd_cont_overlap": LENGTH, "psd_cont_space": LENGTH,
    "metal1_width": LENGTH, "metal1_space": LENGTH,
    "metal1_cont_endcap": LENGTH, "metal1_area": AREA,
    "metal1_wide_space": LENGTH, "via1_size": LENGTH, "via1_space": LENGTH,
    "metal1_via1_enclosure": LENGTH, "metal1_via1_endcap": LENGTH,
    "metal2_width": LENGTH, "metal2_space": LENGTH,
    "metal2_via1_enclosure": LENGTH, "metal2_via1_endcap": LENGTH,
    "metal2_area": AREA, "latchup_pactiv_to_ntap": LENGTH,
    "latchup_nactiv_to_ptap": LENGTH, "latchup_ntap_extension": LENGTH,
    "latchup_ptap_extension": LENGTH,
}
HARDENING_UNITS = {
    "sensitive_pair_spacing": LENGTH, "guard_ring.width": LENGTH,
    "guard_ring.tap_pitch": LENGTH, "tap_reach": LENGTH,
    "quiet_tap_separation": LENGTH, "strike.tau_rise": TIME, "strike.tau_fall": TIME,
}
LAYER_NAMES = {
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
    "Metal2", "Metal2.pin", "Metal2.text", "pSD", "Via1", "NWell",
    "prBoundary",
}
ROW_UNITS = {
    "rail_width": LENGTH, "nwell_bottom": LENGTH, "nwell_above_top": LENGTH,
    "nwell_beyond_side": LENGTH, "psd_bottom": LENGTH, "psd_top": LENGTH,
    "psd_beyond_side": LENGTH, "psd_rail_reach": LENGTH, "nmos_floor": LENGTH, "nmos_ceiling": LENGTH,
    "pmos_floor": LENGTH, "pmos_ceiling": LENGTH, "ntap_height": LENGTH,
}
ROW_WORDS = {"rail_layer", "pin_layer", "tap_sites"}
SLICE_UNITS = {"metal2_pitch": LENGTH, "guard_ring_band": LENGTH}
SLICE_WORDS = {"status", "bit_pitch_tracks", "rows"}
DEVICE_KEYS = {"w": LENGTH, "l": LENGTH}


class TableError(ValueError):
    """A table that can't be used, with the file and key at fault."""


def fail(path, key, message):
    raise TableError(f"{path.name}: {key}: {message}")


def read_yaml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path.name}: file not found ({path})")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TableError(f"{path.name}: not readable as YAML: {error}") from error
    if not isinstance(data, dict):
        raise TableError(f"{path.name}: top level is not a mapping")
    return data


def require_keys(path, where, mapping, required, optional=()):
    if not isinstance(mapping, dict):
        fail(path, where, "is not a mapping")
    missing = sorted(set(required) - set(mapping))
    if missing:
        fail(path, f"{where}.{missing[0]}" if where else missing[0], "missing")
    unknown = sorted(set(mapping) - set(required) - set(optional))
    if unknown:
        fail(path, f"{where}.{unknown[0]}" if where else unknown[0], "unknown key")


def quantity(path, key, entry, unit, extra=()):
    """A {value, unit} entry as a float in the unit asked for."""
    require_keys(path, key, entry, {"value", "unit"}, extra)
    if entry["unit"] != unit:
        fail(path, key, f"unit is {entry['unit']!r}, expected {unit!r}")
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(path, key, f"value {value!r} is not a number")
    if value <= 0:
        fail(path, key, f"value {value} is not positive")
    return float(value)


@dataclass(frozen=True)
class Rules:
    kit: str
    grid: float
    layers: dict
    kit_rules: dict
    rule_names: dict
    hardening: dict

    def __getitem__(self, key):
        if key in self.kit_rules:
            return self.kit_rules[key]
        return self.hardening[key]


def load_rules(path=RULES):
    path = Path(path)
    data = read_yaml(path)
    require_keys(path, "", data, {"kit", "grid", "layers", "kit_rules", "hardening"})
    if data["kit"] != "ihp-sg13g2":
        fail(path, "kit", f"{data['kit']!r} is not a kit these generators know")
    grid = quantity(path, "grid", data["grid"], LENGTH, {"rule"})

    layers = {}
    require_keys(path, "layers", data["layers"], LAYER_NAMES)
    for name, pair in data["layers"].items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(n, int) and n >= 0 for n in pair)):
            fail(path, f"layers.{name}", "is not [layer, datatype]")
        layers[name] = tuple(pair)

    kit_rules, rule_names = {}, {}
    require_keys(path, "kit_rules", data["kit_rules"], KIT_RULE_UNITS)
    for key, unit in KIT_RULE_UNITS.items():
        entry = data["kit_rules"][key]
        where = f"kit_rules.{key}"
        kit_rules[key] = quantity(path, where, entry, unit, {"rule"})
        if not isinstance(entry.get("rule"), str) or not entry["rule"]:
            fail(path, where, "has no rule name")
        rule_names[key] = entry["rule"]

    hardening = {}
    require_keys(path, "hardening", data["hardening"], HARDENING_UNITS)
    for key, unit in HARDENING_UNITS.items():
        entry = data["hardening"][key]
        where = f"hardening.{key}"
        hardening[key] = quantity(path, where, entry, unit, {"reason"})
        if not isinstance(entry.get("reason"), str) or not entry["reason"]:
            fail(path, where, "has no reason")

    for key, value in {**kit_rules, **hardening}.items():
        unit = KIT_RULE_UNITS.get(key, HARDENING_UNITS.get(key))
        if unit == LENGTH and abs(value / grid - round(value / grid)) > 1e-6:
            fail(path, key, f"{value} is off the {grid} um grid")
    return Rules(data["kit"], grid, layers, kit_rules, rule_names, hardening)


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    nf: int


def load_devices(path, where, mapping):
    if not isinstance(mapping, dict):
        fail(path, where, "is not a mapping")
    devices = {}
    for name, entry in mapping.items():
        key = f"{where}.{name}"
        require_keys(path, key, entry, {"w", "l", "nf"})
        sizes = {}
        for field in DEVICE_KEYS:
            value = entry[field]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                fail(path, f"{key}.{field}", f"{value!r} is not a positive length in um")
            sizes[field] = float(value)
        if isinstance(entry["nf"], bool) or not isinstance(entry["nf"], int) or entry["nf"] < 1:
            fail(path, f"{key}.nf", f"{entry['nf']!r} is not a finger count")
        devices[name] = Device(sizes["w"], sizes["l"], entry["nf"])
    return devices


def load_sizing(path=SIZING):
    """Per cell: {'balanced': {device: Device}, 'gate_array': {...} or None, 'stages': int or None,
    'sensitive_pairs': ((net, net), ...)}."""
    path = Path(path)
    data = read_yaml(path)
    cells = {}
    for cell, sets in data.items():
        require_keys(path, cell, sets, {"balanced"}, {"gate_array", "stages", "sensitive_pairs"})
        balanced = load_devices(path, f"{cell}.balanced", sets["balanced"] or {})
        gate_array = None
        if "gate_array" in sets:
            gate_array = load_devices(path, f"{cell}.gate_array", sets["gate_array"])
            check_gate_array(path, cell, balanced, gate_array)
        stages = None
        if "stages" in sets:
            stages = sets["stages"]
            # a chain of inverters that keeps the sense of its input
            if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2 or stages % 2:
                fail(path, f"{cell}.stages", f"{stages!r} is not an even stage count of 2 or more")
        pairs = ()
        if "sensitive_pairs" in sets:
            pairs = load_pairs(path, f"{cell}.sensitive_pairs", sets["sensitive_pairs"])
        cells[cell] = {"balanced": balanced, "gate_array": gate_array, "stages": stages,
                       "sensitive_pairs": pairs}
    return cells


def load_pairs(path, where, entries):
    """Node pairs as a tuple of (net, net), each pair once in either order.

    Net names are compared without case, as SPICE reads them.
    """
    if not isinstance(entries, list) or not entries:
        fail(path, where, "is not a list of [net, net] pairs")
    pairs, seen = [], set()
    for index, pair in enumerate(entries):
        key = f"{where}[{index}]"
        if not isinstance(pair, list) or len(pair) != 2:
            fail(path, key, f"{pair!r} is not a pair of two net names")
        for name in pair:
            if not isinstance(name, str) or not name or any(c.isspace() for c in name):
                fail(path, key, f"{name!r} is not a net name")
        names = frozenset(name.upper() for name in pair)
        if len(names) == 1:
            fail(path, key, f"{pair[0]} is paired with itself")
        if names in seen:
            fail(path, key, f"pair {pair[0]}, {pair[1]} is listed twice")
        seen.add(names)
        pairs.append(tuple(pair))
    return tuple(pairs)


def check_gate_array(path, cell, balanced, gate_array):
    """One width for every device, the widest of the balanced set (the paper's "Test Circuits")."""
    if set(gate_array) != set(balanced):
        extra = sorted(set(gate_array) ^ set(balanced))
        fail(path, f"{cell}.gate_array.{extra[0]}", "device differs from the balanced set")
    widest = max(device.w for device in balanced.values())
    for name, device in gate_array.items():
        if abs(device.w - widest) > 1e-9:
            fail(path, f"{cell}.gate_array.{name}.w",
                 f"{device.w} is not the balanced set's widest width {widest}")
        if device.l != balanced[name].l or device.nf != balanced[name].nf:
            fail(path, f"{cell}.gate_array.{name}", "length or fingers differ from the balanced set")


@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    site_height: float
    row: dict
    slice: dict


def load_template(path=TEMPLATE):
    path = Path(path)
    data = read_yaml(path)
    require_keys(path, "", data, {"site", "row", "slice"})
    site = data["site"]
    require_keys(path, "site", site, {"name", "width", "height"})
    width = quantity(path, "site.width", site["width"], LENGTH)
    height = quantity(path, "site.height", site["height"], LENGTH)

    row = {}
    require_keys(path, "row", data["row"], set(ROW_UNITS) | ROW_WORDS)
    for key, unit in ROW_UNITS.items():
        row[key] = quantity(path, f"row.{key}", data["row"][key], unit)
    for key in ROW_WORDS:
        row[key] = data["row"][key]
    for key in ("rail_layer", "pin_layer"):
        if row[key] not in LAYER_NAMES:
            fail(path, f"row.{key}", f"{row[key]!r} is not a layer of the rule table")

    slice_ = {}
    require_keys(path, "slice", data["slice"], set(SLICE_UNITS) | SLICE_WORDS)
    for key, unit in SLICE_UNITS.items():
        slice_[key] = quantity(path, f"slice.{key}", data["slice"][key], unit)
    for key in SLICE_WORDS:
        slice_[key] = data["slice"][key]
    if slice_["status"] not in ("estimate", "fixed"):
        fail(path, "slice.status", "must be 'estimate' or 'fixed'")
    for key in ("bit_pitch_tracks", "rows"):
        if isinstance(slice_[key], bool) or not isinstance(slice_[key], int) or slice_[key] < 1:
            fail(path, f"slice.{key}", f"{slice_[key]!r} is not a whole count")
    return Template(site["name"], width, height, row, slice_)
