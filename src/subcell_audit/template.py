import glob
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LAYER = re.compile(r"^(\d+)/(\d+)$")
# A library's name names its report folder and file, so it is one plain file name.
LIBRARY_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
VIAS = ("mcon", "via", "via2", "via3", "via4")      # VIAS[i] joins METALS[i] to METALS[i + 1]
RAILS = ("li1", "met1")
DEVICE_LAYERS = ("poly", "licon", "diff", "tap")
WELL_LAYERS = ("nwell", "nsdm", "psdm", "hvtp", "lvtn")
IMPLANTS = ("nsdm", "psdm", "hvtp", "lvtn")
# The layers whose shapes at an edge the abutment check compares; diff and tap are one layer to difftap.3.
ABUTMENT_LAYERS = ("nwell", "difftap", "poly", "li1", "met1", "nsdm", "psdm", "hvtp", "lvtn")
# The via that reaches a pin at a track crossing and the li1 rules that its pad keeps, each figure with the kit
# rule that sets it.
ACCESS_RULES = ("mcon_um", "li1_enclosure_um", "li1_width_um", "li1_space_um", "met1_enclosure_um",
                "met1_end_enclosure_um", "met1_space_um")
LAYER_KINDS = {name: "metal" for name in METALS} | {"poly": "poly"}

# KEYS
# Each table names its keys; a key with a None default must be given.
SCHEMA = {
    "": {"library": None, "kit": None, "gds": None, "lef": None, "note": ""},
    "boundary": {"layers": None, "source": None},
    "site": {"name": None, "width_um": None, "height_um": None, "source": None},
    "grid": {"manufacturing_um": None, "source": None, "mask_layers": None, "mask_source": None},
    "tracks": {"li1_x_pitch_um": None, "li1_x_offset_um": None, "met1_y_pitch_um": None,
               "met1_y_offset_um": None, "source": None},
    "rails": {"li1": None, "met1": None},
    "rails.layer": {"width_um": None, "source": None},
    "layers": dict.fromkeys(DEVICE_LAYERS + WELL_LAYERS + METALS + VIAS + ("source",)),
    "layers.metal": {"drawing": None, "pin": None, "label": None, "lef": None},
    "layers.poly": {"drawing": None, "short": None},
    "layers.other": {"drawing": None},
    "wells": {"band_um": None, "source": None},
    "implants": {"profile": None, "source": None},
    "implants.profile": dict.fromkeys(("name",) + IMPLANTS),
    "taps": {"cells": None, "source": None},
    "abutment": dict.fromkeys(ABUTMENT_LAYERS + ("source", "reach_source")),
    "abutment.layer": dict.fromkeys(("layers", "width_um", "width_rule", "space_um", "space_rule", "reach_um")),
    "access": dict.fromkeys(ACCESS_RULES + tuple(key.replace("_um", "_rule") for key in ACCESS_RULES) + ("source",)),
}


class TemplateError(Exception):
    pass


@dataclass
class LayerMap:
    name: str
    drawing: tuple
    pin: tuple = None
    label: tuple = None
    lef: str = ""
    short: tuple = None              # poly.short, the marker of poly that joins two nets on purpose


@dataclass
class ImplantProfile:
    """One allowed side-edge profile: {implant: [(bottom, top)]}, each end a range (least, most) in um,
    measured within one row of orientation N."""
    name: str
    layers: dict


@dataclass
class AbutmentRule:
    name: str
    layers: tuple                    # names of [layers] whose shapes, merged, make the checked layer
    width: float
    width_rule: str
    space: float
    space_rule: str
    reach: float                     # farthest that a shape may lie past a cell edge, in um


@dataclass(frozen=True)
class Figure:
    """A template value in um, with its key and its text as the template gives it."""
    key: str
    text: str
    values: tuple

    def line(self):
        return f"{self.key} = {self.text}"


def figure(key, value):
    """The Figure of a number, or of a list that holds numbers at any depth."""
    def numbers(item):
        if isinstance(item, list):
            return tuple(number for member in item for number in numbers(member))
        return (float(item),)
    return Figure(key, repr(value), numbers(value))


@dataclass
class Template:
    path: Path
    library: str
    kit: str
    gds: list
    lef: list
    note: str
    boundary: list
    site_name: str
    site_width: float
    row_height: float
    grid: float
    mask_layers: frozenset           # (layer, datatype) of the layers that make a mask
    tracks: dict
    rails: dict                      # layer -> width in um
    layers: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    wells_band: tuple = ()           # (bottom, top) in um of a row of orientation N that nwell covers at a side edge
    implant_profiles: list = field(default_factory=list)
    tap_cells: tuple = ()
    abutment: dict = field(default_factory=dict)     # ABUTMENT_LAYERS name -> AbutmentRule
    access: dict = field(default_factory=dict)       # ACCESS_RULES key -> figure in um, and each rule's name
    figures: list = field(default_factory=list)      # Figure of every um value that a check converts

    def source(self, section):
        return self.sources[section]


def _layer(text, where):
    match = LAYER.match(str(text))
    if not match:
        raise TemplateError(f"{where}: {text!r} is no GDS layer/datatype")
    return int(match.group(1)), int(match.group(2))


def _check_keys(table, schema, where):
    if not isinstance(table, dict):
        raise TemplateError(f"{where} must be a table")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise TemplateError(f"{where}: unknown key {unknown[0]}")
    missing = [key for key, default in schema.items() if default is None and key not in table]
    if missing:
        raise TemplateError(f"{where}: no key {missing[0]}")


def _positive(table, key, where):
    value = table[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise TemplateError(f"{where}.{key} must be a positive number")
    return float(value)


def _source(table, where, key="source"):
    if not isinstance(table[key], str) or not table[key].strip():
        raise TemplateError(f"{where}.{key} must name the kit rule or file that the figures come from")
    return table[key]


def expand(path_text, where):
    """A path of the template: $PDK_ROOT or $FLOW_HOME at its start, or relative to the working folder,
    which is the project's root when make or signoff runs the audit."""
    match = re.match(r"^\$(PDK_ROOT|FLOW_HOME)(/.*)?$", path_text)
    if match:
        base = os.environ.get(match.group(1))
        if not base:
            raise TemplateError(f"{where}: ${match.group(1)} is not set")
        return base + (match.group(2) or "")
    if "$" in path_text:
        raise TemplateError(f"{where}: only $PDK_ROOT and $FLOW_HOME may start a path, not {path_text!r}")
    return str(Path.cwd() / path_text)


def inputs(patterns, where):
    """Files of a template's gds or lef entry; each pattern must match a file."""
    found = []
    for pattern in patterns:
        matches = sorted(glob.glob(expand(pattern, where)))
        if not matches:
            raise TemplateError(f"{where}: no file matches {pattern}")
        found += matches
    return found


def load_template(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such template")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: {error}") from None

    sections = ("boundary", "site", "grid", "tracks", "rails", "layers", "wells", "implants", "taps", "abutment",
                "access")
    unknown = sorted(set(data) - set(SCHEMA[""]) - set(sections))
    if unknown:
        raise TemplateError(f"{path}: unknown key {unknown[0]}")
    for key, default in SCHEMA[""].items():
        if default is None and key not in data:
            raise TemplateError(f"{path}: no key {key}")
    for section in sections:
        if section not in data:
            raise TemplateError(f"{path}: no table [{section}]")
        _check_keys(data[section], SCHEMA[section], f"{path} [{section}]")

    library = data["library"]
    if not isinstance(library, str) or not LIBRARY_NAME.fullmatch(library):
        raise TemplateError(f"{path}: library = {library!r} must be a plain name of letters, digits, '_', '.' "
                            f"and '-', not starting with '.', because it names the reports")

    kit = data["kit"]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TemplateError(f"{path}: $PDK_ROOT is not set")
    if not isinstance(kit, str) or not re.fullmatch(r"[\w.-]+", kit) or not (Path(pdk) / kit).is_dir():
        raise TemplateError(f"{path}: kit {kit!r} is not under $PDK_ROOT on this machine")

    sources = {section: _source(data[section], f"{path} [{section}]")
               for section in ("boundary", "site", "grid", "tracks", "layers", "wells", "implants", "taps",
                               "abutment", "access")}
    sources["abutment.reach"] = _source(data["abutment"], f"{path} [abutment]", "reach_source")
    masks = data["grid"]["mask_layers"]
    if not isinstance(masks, list) or not masks:
        raise TemplateError(f"{path} [grid]: mask_layers must list at least one layer")
    sources["grid.mask_layers"] = _source(data["grid"], f"{path} [grid]", "mask_source")
    boundary = data["boundary"]["layers"]
    if not isinstance(boundary, list) or not boundary:
        raise TemplateError(f"{path} [boundary]: layers must list at least one layer")

    rails = {}
    for metal in RAILS:
        table = data["rails"][metal]
        _check_keys(table, SCHEMA["rails.layer"], f"{path} [rails.{metal}]")
        rails[metal] = _positive(table, "width_um", f"{path} [rails.{metal}]")
        sources[f"rails.{metal}"] = _source(table, f"{path} [rails.{metal}]")

    # LAYERS
    # Every layer that a rule reads must be given: a metal with its pin and label purposes and LEF name,
    # poly with poly.short, and the vias, licon, diff and tap.
    layers = {}
    for name in DEVICE_LAYERS + WELL_LAYERS + METALS + VIAS:
        table = data["layers"][name]
        schema = SCHEMA["layers." + LAYER_KINDS.get(name, "other")]
        where = f"{path} [layers.{name}]"
        _check_keys(table, schema, where)
        if not all(isinstance(table[key], str) and table[key] for key in schema):
            raise TemplateError(f"{where}: {', '.join(schema)} must be strings that are not empty")
        layers[name] = LayerMap(name, _layer(table["drawing"], where),
                                _layer(table["pin"], where) if "pin" in table else None,
                                _layer(table["label"], where) if "label" in table else None,
                                table.get("lef", ""),
                                _layer(table["short"], where) if "short" in table else None)
    lef_names = [layers[name].lef for name in METALS]
    if len(set(lef_names)) != len(lef_names):
        raise TemplateError(f"{path} [layers]: two metals share a LEF layer name")

    row_height = _positive(data["site"], "height_um", f"{path} [site]")
    wells_band = _wells(data["wells"], row_height, f"{path} [wells]")
    profiles = _implant_profiles(data["implants"], row_height, f"{path} [implants]")
    taps = data["taps"]["cells"]
    if not isinstance(taps, list) or not all(isinstance(name, str) and name for name in taps):
        raise TemplateError(f"{path} [taps]: cells must list the names of the library's tap cells")
    abutment = {}
    for name in ABUTMENT_LAYERS:
        table = data["abutment"][name]
        where = f"{path} [abutment.{name}]"
        _check_keys(table, SCHEMA["abutment.layer"], where)
        layer_names = table["layers"]
        if (not isinstance(layer_names, list) or not layer_names
                or not all(isinstance(item, str) and item in layers for item in layer_names)):
            raise TemplateError(f"{where}: layers must list layers of the [layers] table")
        for key in ("width_rule", "space_rule"):
            if not isinstance(table[key], str) or not table[key].strip():
                raise TemplateError(f"{where}.{key} must name the kit rule")
        reach = table["reach_um"]
        if not _number(reach) or reach < 0:
            raise TemplateError(f"{where}.reach_um must be a figure of 0 or more")
        abutment[name] = AbutmentRule(name, tuple(layer_names), _positive(table, "width_um", where),
                                      table["width_rule"], _positive(table, "space_um", where), table["space_rule"],
                                      float(reach))

    access = {}
    where = f"{path} [access]"
    for key in ACCESS_RULES:
        value = data["access"][key]
        if not _number(value) or value < 0 or (value == 0 and key != "li1_enclosure_um"):
            raise TemplateError(f"{where}.{key} must be a positive figure (0 allowed for li1_enclosure_um)")
        rule = key.replace("_um", "_rule")
        if not isinstance(data["access"][rule], str) or not data["access"][rule].strip():
            raise TemplateError(f"{where}.{rule} must name the kit rule")
        access[key], access[rule] = float(value), data["access"][rule]

    # FIGURES IN UM
    # Each is converted to database units by some check; the library refuses the template at once where
    # one is no whole number of them.
    figures = [figure(f"[site] {key}", data["site"][key]) for key in ("width_um", "height_um")]
    figures.append(figure("[grid] manufacturing_um", data["grid"]["manufacturing_um"]))
    figures += [figure(f"[tracks] {key}", data["tracks"][key]) for key in (
        "li1_x_pitch_um", "li1_x_offset_um", "met1_y_pitch_um", "met1_y_offset_um")]
    figures += [figure(f"[rails.{metal}] width_um", data["rails"][metal]["width_um"]) for metal in RAILS]
    figures.append(figure("[wells] band_um", data["wells"]["band_um"]))
    for entry in data["implants"]["profile"]:
        figures += [figure(f"[[implants.profile]] {entry['name']} {implant}", entry[implant])
                    for implant in IMPLANTS if entry[implant]]
    for name in ABUTMENT_LAYERS:
        figures += [figure(f"[abutment.{name}] {key}", data["abutment"][name][key])
                    for key in ("width_um", "space_um", "reach_um")]
    figures += [figure(f"[access] {key}", data["access"][key]) for key in ACCESS_RULES]

    gds = data["gds"] if isinstance(data["gds"], list) else [data["gds"]]
    lef = data["lef"] if isinstance(data["lef"], list) else [data["lef"]]
    if not all(isinstance(item, str) for item in gds + lef):
        raise TemplateError(f"{path}: gds and lef must be paths")
    return Template(
        path=path, library=library, kit=kit, gds=gds, lef=lef, note=str(data.get("note", "")),
        boundary=[_layer(layer, f"{path} [boundary]") for layer in boundary],
        site_name=str(data["site"]["name"]),
        site_width=_positive(data["site"], "width_um", f"{path} [site]"),
        row_height=row_height,
        grid=_positive(data["grid"], "manufacturing_um", f"{path} [grid]"),
        mask_layers=frozenset(_layer(layer, f"{path} [grid] mask_layers") for layer in masks),
        tracks=_tracks(data["tracks"], f"{path} [tracks]"),
        rails=rails, layers=layers, sources=sources, wells_band=wells_band, implant_profiles=profiles,
        tap_cells=tuple(taps), abutment=abutment, access=access, figures=figures)


def _tracks(table, where):
    """Pitches above 0, offsets of 0 or more and less than their pitch."""
    tracks = {}
    for layer in ("li1_x", "met1_y"):
        pitch = _positive(table, f"{layer}_pitch_um", where)
        offset = table[f"{layer}_offset_um"]
        if not _number(offset) or not 0 <= offset < pitch:
            raise TemplateError(f"{where}.{layer}_offset_um must be a figure of 0 or more, less than the pitch")
        tracks[f"{layer}_pitch_um"], tracks[f"{layer}_offset_um"] = pitch, float(offset)
    return tracks


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _wells(table, row_height, where):
    band = table["band_um"]
    if (not isinstance(band, list) or len(band) != 2 or not all(_number(value) for value in band)
            or not 0 <= band[0] < band[1] <= row_height):
        raise TemplateError(f"{where}: band_um must be [bottom, top] within the row, bottom below top")
    return float(band[0]), float(band[1])


def _end(value, where):
    """One end of an implant interval: a figure, or a range [least, most]."""
    if _number(value):
        return float(value), float(value)
    if isinstance(value, list) and len(value) == 2 and all(_number(item) for item in value) and value[0] <= value[1]:
        return float(value[0]), float(value[1])
    raise TemplateError(f"{where}: an end must be a figure in um or a range [least, most]")


def _implant_profiles(table, row_height, where):
    """The allowed side-edge profiles. Each implant lists its intervals along the edge, bottom to top, within
    the row (0 to the row height); an implant that does not reach the edge lists none."""
    entries = table["profile"]
    if not isinstance(entries, list) or not entries:
        raise TemplateError(f"{where}: profile must be a list of at least one [[implants.profile]] table")
    profiles = []
    for number, entry in enumerate(entries, 1):
        here = f"{where} profile {number}"
        _check_keys(entry, SCHEMA["implants.profile"], here)
        if not isinstance(entry["name"], str) or not entry["name"]:
            raise TemplateError(f"{here}: name must be a string that is not empty")
        layers = {}
        for implant in IMPLANTS:
            intervals = entry[implant]
            if not isinstance(intervals, list) or not all(isinstance(item, list) and len(item) == 2
                                                          for item in intervals):
                raise TemplateError(f"{here}.{implant} must be a list of [bottom, top] intervals")
            ends = [(_end(bottom, f"{here}.{implant}"), _end(top, f"{here}.{implant}")) for bottom, top in intervals]
            last = 0.0
            for bottom, top in ends:
                if bottom[0] < last or top[0] <= bottom[1] or top[1] > row_height:
                    raise TemplateError(f"{here}.{implant}: intervals must rise within the row without overlap")
                last = top[1]
            layers[implant] = ends
        profiles.append(ImplantProfile(entry["name"], layers))
    return profiles
