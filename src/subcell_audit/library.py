from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from subcell_audit.lefheader import LefError, read_macros
from subcell_audit.template import TemplateError, inputs


class AuditError(Exception):
    pass


# Layers that every cell of a row needs, so that some cell of the library must draw each; hvtp, lvtn and the
# metals above met1 may be absent.
REQUIRED_LAYERS = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "nsdm", "psdm")


def database_units(microns, dbu):
    """A figure in um in whole database units, or None where it is no whole number of them."""
    units = Decimal(str(microns)) / Decimal(repr(dbu))
    whole = units.to_integral_value()
    if abs(units - whole) > Decimal("1e-6"):
        return None
    return int(whole)


def drawn_layers(layout):
    """(layer, datatype) of every layer on which some cell of the layout has a shape other than a label."""
    found = set()
    for index in layout.layer_indexes():
        if any(next(iter(cell.shapes(index).each(db.Shapes.SRegions)), None) is not None
               for cell in layout.each_cell()):
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found


@dataclass
class LefPin:
    name: str
    shapes: dict = field(default_factory=dict)     # LEF layer name -> Region in GDS database units


@dataclass
class Cell:
    """One cell's layout, flattened, and its LEF, both in the GDS's database units."""
    name: str
    dbu: float
    layout: db.Layout
    index: int
    macro: object                                  # lefheader.Macro
    pins: dict = field(default_factory=dict)       # name -> LefPin
    obstructions: dict = field(default_factory=dict)   # LEF layer name -> Region
    regions: dict = field(default_factory=dict)    # (layer, own) -> Region, read once a cell

    def region(self, layer, own=False):
        """Every shape of one GDS layer/datatype, flattened and merged, or the cell's own shapes alone. Each
        call gets a copy of its own, which the caller may change."""
        key = (tuple(layer), own)
        if key not in self.regions:
            found = self.layout.find_layer(*layer)
            region = db.Region()
            if found is not None:
                cell = self.layout.cell(self.index)
                region = db.Region(cell.shapes(found) if own else cell.begin_shapes_rec(found))
                region.merge()
            self.regions[key] = region
        return self.regions[key].dup()

    def texts(self, layer, own=False):
        """(text, x, y) of every label on one layer, flattened, or of the cell's own labels alone."""
        found = self.layout.find_layer(*layer)
        if found is None:
            return []
        labels = []
        shapes = self.layout.cell(self.index).begin_shapes_rec(found)
        if own:
            shapes.max_depth = 0
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.append((text.string, text.x, text.y))
            shapes.next()
        return sorted(labels)

    def dbu_of(self, microns):
        """A figure in um in whole database units; one that is not a whole number of them is an error."""
        units = database_units(microns, self.dbu)
        if units is None:
            raise AuditError(f"{microns} um is no whole number of database units ({self.dbu})")
        return units


class Library:
    """The GDS and LEF files of one library, as a template names them or as given; options are the names of
    the command line options that give them, for the messages."""

    def __init__(self, template, gds=None, lef=None, options=("--gds", "--lef")):
        self.template = template
        try:
            self.gds_files = inputs(gds or template.gds, options[0] if gds else f"{template.path} gds")
            self.lef_files = inputs(lef or template.lef, options[1] if lef else f"{template.path} lef")
        except TemplateError as error:
            raise AuditError(str(error)) from None
        self.undrawn = []                              # optional template layers that no cell draws
        self.layouts = {}
        self.gds_layouts = []                          # (path, db.Layout) of each GDS file
        for path in self.gds_files:
            # KLayout reads LEF, DEF and other formats through the same call, so the stream header is tested
            # first to keep a LEF given as GDS from passing as a GDS with no layers.
            option = f"{options[0]} " if gds else ""
            if not Path(path).is_file():
                raise AuditError(f"{option}{path}: no file")
            with open(path, "rb") as stream:
                if stream.read(4)[2:4] != b"\x00\x02":
                    raise AuditError(f"{option}{path}: no GDS file, because it does not start with a GDS HEADER "
                                     "record")
            layout = db.Layout()
            try:
                layout.read(path)
            except RuntimeError as error:
                raise AuditError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}") from None
            if layout.cells() == 0:
                raise AuditError(f"{path}: no cell in the GDS")
            self.gds_layouts.append((path, layout))
            for cell in layout.each_cell():
                self.layouts.setdefault(cell.name, (layout, cell.cell_index(), path))
        self.macros = {}
        for path in self.lef_files:
            try:
                for name, macro in read_macros(path).items():
                    self.macros.setdefault(name, macro)
            except LefError as error:
                raise AuditError(str(error)) from None
        self.geometry = {}
        for path in self.lef_files:
            self._read_lef_geometry(path)

    def _read_lef_geometry(self, path):
        options = db.LoadLayoutOptions()
        config = options.lefdef_config
        config.pin_property_name = 1
        config.produce_obstructions = True
        layout = db.Layout()
        try:
            layout.read(path, options)
        except RuntimeError as error:
            raise AuditError(f"{path}: unreadable LEF: {str(error).splitlines()[0]}") from None
        for cell in layout.each_cell():
            if cell.name in self.macros:
                self.geometry.setdefault(cell.name, (layout, cell.cell_index()))

    def check_template(self):
        """Refuses, before any cell, a template that does not fit the GDS and LEF: a layer that every row cell
        needs and no cell draws, a figure in um that is no whole number of the GDS's database units, or an li1
        or met1 LEF name on which no macro has a shape. Notes the optional layers that no cell draws."""
        template = self.template
        drawn = set().union(*(drawn_layers(layout) for _, layout in self.gds_layouts))
        missing = []
        if not drawn & set(template.boundary):
            shown = ", ".join(f'"{layer}/{datatype}"' for layer, datatype in template.boundary)
            missing.append(f"[boundary] layers = [{shown}]")
        for name in REQUIRED_LAYERS:
            layer, datatype = template.layers[name].drawing
            if (layer, datatype) not in drawn:
                missing.append(f'[layers.{name}] drawing = "{layer}/{datatype}"')
        if missing:
            raise AuditError(f"{template.path}: no cell of the GDS draws " + ", nor ".join(missing))
        for dbu in sorted({layout.dbu for _, layout in self.gds_layouts}):
            off = [item.line() for item in template.figures
                   if any(database_units(value, dbu) is None for value in item.values)]
            if off:
                raise AuditError(f"{template.path}: no whole number of database units ({dbu} um): "
                                 + ", ".join(off))
        used = {lef_layout.get_info(index).name.rsplit(".", 1)[0] for lef_layout, _ in self.geometry.values()
                for index in lef_layout.layer_indexes()}
        unused = [f'[layers.{name}] lef = "{template.layers[name].lef}"' for name in ("li1", "met1")
                  if template.layers[name].lef not in used]
        if unused:
            raise AuditError(f"{template.path}: no macro of the LEF has a shape on " + ", nor on ".join(unused))
        self.undrawn = [f"{name} {'/'.join(map(str, template.layers[name].drawing))}" for name in template.layers
                        if name not in REQUIRED_LAYERS and tuple(template.layers[name].drawing) not in drawn]

    @property
    def cells(self):
        """Every LEF macro, in name order."""
        return sorted(self.macros)

    @property
    def unmatched(self):
        """GDS cells with no LEF macro, which are not audited."""
        return sorted(name for name in self.layouts if name not in self.macros)

    def lacks(self, name):
        """What the library lacks of a cell: its LEF macro, its GDS cell, both or neither."""
        return [what for what, found in (("LEF macro", self.macros), ("GDS cell", self.layouts)) if name not in found]

    def require(self, name):
        """Refuses a cell that is not in both the LEF and the GDS."""
        if name not in self.macros:
            raise AuditError(f"unknown cell {name}: no LEF macro of that name")
        if name not in self.layouts:
            raise AuditError(f"{name}: a LEF macro with no GDS cell")
        if name not in self.geometry:
            raise AuditError(f"{name}: KLayout's LEF reader gave no geometry")

    def cell(self, name):
        self.require(name)
        layout, index, _ = self.layouts[name]
        cell = Cell(name, layout.dbu, layout, index, self.macros[name])
        lef_layout, lef_index = self.geometry[name]
        scale = lef_layout.dbu / layout.dbu
        if abs(scale - round(scale)) > 1e-9:
            raise AuditError(f"{name}: LEF database unit {lef_layout.dbu} is no whole multiple of the GDS's")
        scaling = db.ICplxTrans(int(round(scale)), 0, False, 0, 0)
        for layer_index in lef_layout.layer_indexes():
            info = lef_layout.get_info(layer_index)
            if "." not in info.name:
                continue
            layer, purpose = info.name.rsplit(".", 1)
            for shape in lef_layout.cell(lef_index).shapes(layer_index).each():
                if shape.is_text() or not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                    continue
                polygon = shape.polygon.transformed(scaling)
                if purpose == "PIN":
                    pin = shape.property(1)
                    if pin is None:
                        raise AuditError(f"{name}: a {layer} pin shape with no pin name")
                    cell.pins.setdefault(pin, LefPin(pin)).shapes.setdefault(layer, db.Region()).insert(polygon)
                elif purpose == "OBS":
                    cell.obstructions.setdefault(layer, db.Region()).insert(polygon)
        for pin in cell.pins.values():
            for region in pin.shapes.values():
                region.merge()
        for region in cell.obstructions.values():
            region.merge()
        for pin in cell.macro.pins:
            cell.pins.setdefault(pin.name, LefPin(pin.name))
        return cell
