import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sim import SimError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "subcell.limits.toml"
CONFIG = ROOT / "signoff" / "subcell.toml"
KEYS = ("name", "process", "vdd", "temp", "lib")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    options: str = ""                # [spice] options of the sign-off configuration
    lib: str = ""                    # the Liberty file that the specification names for the corner
    header: str = ""                 # models, options and temperature, as signoff writes them for a bench

    def header_lines(self):
        if self.header:
            if not Path(self.header).is_file():
                raise SimError(f"{self.header}: no such header")
            return f".include {self.header}\n"
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SimError("PDK_ROOT is not set")
        library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise SimError(f"{library} is missing")
        return f".lib {library} {self.process}\n.temp {self.temp:g}\n.option {self.options}\n"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: {error}") from None


def corners(spec=SPEC, config=CONFIG):
    """The specification's corners by name, with the simulation options of the sign-off configuration."""
    options = read_toml(config).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise SimError(f"{config}: no [spice] options")
    found = {}
    for entry in read_toml(spec).get("corner", []):
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise SimError(f"{spec}: corner {entry.get('name', len(found) + 1)} has no {missing[0]}")
        name = entry["name"]
        if name in found:
            raise SimError(f"{spec}: corner {name} is given twice")
        if not isinstance(entry["lib"], list) or len(entry["lib"]) != 1:
            raise SimError(f"{spec}: corner {name} must name one Liberty file")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (TypeError, ValueError):
            raise SimError(f"{spec}: corner {name} has a vdd or temp that is no number") from None
        found[name] = Corner(name=name, process=entry["process"], vdd=vdd, temp=temp, options=options,
                             lib=entry["lib"][0])
    if not found:
        raise SimError(f"{spec}: no corner")
    return found


def corner_named(name, spec=SPEC, config=CONFIG):
    found = corners(spec, config)
    if name not in found:
        raise SimError(f"unknown corner {name}, not one of {', '.join(found)} in {spec}")
    return found[name]


def corner_from_environment():
    """The corner that signoff sets for a command bench."""
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], process=os.environ["SIGNOFF_PROCESS"],
                      vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                      header=os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        raise SimError(f"${missing.args[0]} is not set") from None
    except ValueError as error:
        raise SimError(f"$SIGNOFF_VDD or $SIGNOFF_TEMP is no number: {error}") from None
