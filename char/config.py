# ============================================================================
# config.py           corners, cells and fixtures from the signoff files
# ============================================================================

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ipcalm.toml"

# model sections of the kit's corner libraries, by signoff's corner keys
PROCESS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
SPREAD = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}

LEVEL = re.compile(r"\s*(?:(vdd)\s*(?:([-+])\s*(\d+(?:\.\d*)?))?|(\d+(?:\.\d*)?))\s*")


class ConfigError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    lib: str = ""

    def header(self, models):
        """ngspice lines that set this corner, as signoff's own decks do."""
        def section(table, key, what):
            if key not in table:
                raise ConfigError(f"corner {self.name}: {what} {key!r} is not known")
            return table[key]
        mos, res, cap = section(PROCESS, self.process, "process"), section(SPREAD, self.res, "res"), section(SPREAD, self.cap, "cap")
        return [f".lib {models}/cornerMOSlv.lib {mos}",
                f".lib {models}/cornerMOShv.lib {mos}",
                f".lib {models}/cornerRES.lib res_{res}",
                f".lib {models}/cornerCAP.lib cap_{cap}",
                f".lib {models}/cornerHBT.lib hbt_typ",
                f".lib {models}/cornerDIO.lib {DIODE[self.process]}",
                f".temp {self.temp:g}",
                f".param vdd={self.vdd:g}"]


@dataclass
class Cell:
    name: str
    bench: str = ""
    levels: dict = field(default_factory=dict)
    fixture: str = ""
    bias: dict = field(default_factory=dict)
    legal: str = ""


def level_value(text, vdd):
    """A level as signoff takes it: a number, vdd, or vdd plus or minus a number."""
    match = LEVEL.fullmatch(str(text))
    if not match:
        raise ConfigError(f"level {text!r} is neither a number nor vdd - number")
    if match[4] is not None:
        return float(match[4])
    offset = float(match[3] or 0)
    return vdd - offset if match[2] == "-" else vdd + offset


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None


def load(config=CONFIG):
    """Corners and cells of the configuration and of the files it includes."""
    config = Path(config)
    data = _read(config)
    corners = []
    for included in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        corners += _read(ROOT / included).get("corner", [])
    corners += data.get("corner", [])
    if not corners:
        raise ConfigError(f"{config} and its includes give no corner")

    library = data.get("library", {})
    names = library.get("cells", [])
    if not names:
        raise ConfigError(f"{config} lists no library cells")
    entries = {entry["name"]: entry for entry in data.get("cell", [])}
    cells = []
    for name in names:
        entry = entries.get(name, {})
        cells.append(Cell(name=name, bench=entry.get("bench", ""), levels=entry.get("levels", {}),
                          fixture=entry.get("fixture", library.get("fixture", "")),
                          bias=entry.get("bias", library.get("bias", {})), legal=entry.get("legal", "")))

    try:
        parsed = [Corner(name=c["name"], process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                         res=c.get("res", "typ"), cap=c.get("cap", "typ"), lib=(c.get("lib") or [""])[0])
                  for c in corners]
    except KeyError as missing:
        raise ConfigError(f"a corner lacks {missing}") from None
    return parsed, cells
