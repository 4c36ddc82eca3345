# Process kit access
import json
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    thick_oxide: bool
    min_length: float
    min_finger_width: float


# The kit's own minimum sizes are read from its tech file by devices()
DEVICE_KEYS = {
    "sg13_lv_nmos": ("n", False, "nmos"),
    "sg13_lv_pmos": ("p", False, "pmos"),
    "sg13_hv_nmos": ("n", True, "nmosHV"),
    "sg13_hv_pmos": ("p", True, "pmosHV"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit {kit!r}: only {KIT_NAME} is supported")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {path.parent}")
    return path


def klayout_tech(kit=KIT_NAME):
    return kit_path(kit) / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers(kit=KIT_NAME):
    """Map 'Name.purpose' to (layer, datatype) from the kit's KLayout layer properties."""
    lyp = klayout_tech(kit) / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"layer properties {lyp} missing")
    text = lyp.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            table[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in table:
        raise KitError(f"no Activ layer in {lyp}")
    return table


def layer(name, kit=KIT_NAME):
    if "." not in name:
        name += ".drawing"
    table = layers(kit)
    if name not in table:
        raise KitError(f"layer {name} is not in the kit's layer table")
    return table[name]


@lru_cache(maxsize=None)
def rules(kit=KIT_NAME):
    """The kit's rule values in um, as its PCells read them."""
    path = klayout_tech(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"tech file {path} missing")
    return json.loads(path.read_text())["techParams"]


def rule(name, kit=KIT_NAME):
    value = rules(kit).get(name)
    if value is None:
        raise KitError(f"rule {name} is not in the kit's tech file")
    if isinstance(value, str):
        value = float(value.rstrip("u"))
    return float(value)


def devices(kit=KIT_NAME):
    table = {}
    for name, (polarity, thick, key) in DEVICE_KEYS.items():
        table[name] = Device(
            name=name,
            polarity=polarity,
            thick_oxide=thick,
            min_length=rule(f"{key}_minL", kit),
            min_finger_width=rule(f"{key}_minW", kit),
        )
    return table


def device(name, kit=KIT_NAME):
    table = devices(kit)
    if name not in table:
        raise KitError(f"unknown device {name!r}: expected one of {', '.join(table)}")
    return table[name]


def grid():
    return rule("grid")


def on_grid(value, step=None):
    step = step or grid()
    return abs(value / step - round(value / step)) < 1e-6


def spiceinit(kit=KIT_NAME):
    path = kit_path(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path} missing")
    return path


SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def quantity(name, kit=KIT_NAME):
    """A tech-file value in SI units, such as cmim_caspec '1.5m' (F/m2) or cmim_minLW '1.14u' (m)."""
    value = rules(kit).get(name)
    if value is None:
        raise KitError(f"rule {name} is not in the kit's tech file")
    if not isinstance(value, str):
        return float(value)
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*([fpnum]?)\s*", value)
    if not match:
        raise KitError(f"rule {name} has an unreadable value {value!r}")
    return float(match.group(1)) * SI_PREFIXES.get(match.group(2), 1.0)
