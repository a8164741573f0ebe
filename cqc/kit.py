# ----------------------------------------------------------------------------
# kit.py   Kit models and corners for decks run outside signoff
# ----------------------------------------------------------------------------
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "customquadclock.limits.toml"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    kit = Path(root, "ihp-sg13g2")
    if not root or not kit.is_dir():
        raise KitError(f"PDK_ROOT={root!r} holds no ihp-sg13g2 kit")
    return kit


# Crossings of the specification's ranges, run outside sign-off
CROSSINGS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot":  {"name": "ff_hot",  "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_bcs":  {"name": "ss_bcs",  "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    "ff_wcs":  {"name": "ff_wcs",  "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
}


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]} | CROSSINGS


def corner(name):
    known = corners()
    if name not in known:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(known)}")
    return known[name]


def header(name):
    """Model cards, temperature and vdd of one corner, as signoff writes them."""
    entry = corner(name)
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    process = entry.get("process", "tt")
    sections = {
        "MOSlv": f"mos_{process}",
        "MOShv": f"mos_{process}",
        "RES": f"res_{entry.get('res', 'typ')}",
        "CAP": f"cap_{entry.get('cap', 'typ')}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    """The start-up lines that load the kit's compiled device models."""
    osdi = sorted((pdk_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"
