from pathlib import Path

import klayout.db as db

from . import LIBRARY_NAME, mos_arguments, mos_plan, register, rules as r
from .geometry import Shapes, licon_column
from ..spice import read_cell


def flavour_of(device):
    prefix = "sky130_fd_pr__"
    if not device.model.startswith(prefix):
        raise ValueError(f"{device.name}: {device.model} is not a sky130_fd_pr device")
    return device.model[len(prefix):]


def plan_of(device, **options):
    """Columns of the strip that Mos draws for a schematic device, before it is placed."""
    arguments = mos_arguments(flavour_of(device), device.w, device.l, **options)
    return mos_plan(arguments["w"], arguments["lengths"], arguments["contacts"])


class CellBuilder:
    """One library cell: PCell instances plus wiring, written flat and without PCell context."""

    def __init__(self, name, sites, hvtp_holes="", tap=False, body_labels=True):
        register()
        self.name = name
        self.sites = sites
        self.width = sites * r.SITE_W
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.wiring = Shapes()
        self.place("Frame", {"sites": sites, "hvtp_holes": hvtp_holes, "tap": tap, "body_labels": body_labels}, 0, 0)

    def place(self, pcell, params, x, y):
        variant = self.layout.create_cell(pcell, LIBRARY_NAME, params)
        if variant is None:
            raise ValueError(f"PCell {pcell} is not in the {LIBRARY_NAME} library")
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(x, y)))

    def mos(self, device, x, y, **options):
        """Places a schematic device with its diffusion's lower left corner at (x, y); returns its plan."""
        plan = plan_of(device, **options)
        self.place("Mos", {"flavour": flavour_of(device), "w": device.w, "l": device.l, **options}, x, y)
        return Placed(plan, x, y)

    def lower(self, device, x, **options):
        """An nfet strip on the template's nfet row."""
        return self.mos(device, x, r.N_DIFF_Y0, **options)

    def upper(self, device, x, **options):
        """A pfet strip on the template's pfet row, top aligned."""
        return self.mos(device, x, r.P_DIFF_Y1 - r.um(device.w), **options)

    def box(self, layer, x0, y0, x1, y1):
        return self.wiring.box(layer, x0, y0, x1, y1)

    def pin(self, name, x0, y0, x1, y1, layer="li1"):
        self.wiring.box(layer, x0, y0, x1, y1)
        self.wiring.box(f"{layer}_pin", x0, y0, x1, y1)
        self.wiring.text(f"{layer}_label", name, (x0 + x1) // 2, (y0 + y1) // 2)

    def finish(self):
        self.wiring.insert(self.layout, self.cell)
        self.cell.flatten(-1, True)
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)
        for index in list(self.layout.each_cell_top_down()):
            if index != self.cell.cell_index() and self.layout.is_valid_cell_index(index):
                self.layout.delete_cell(index)
        return self.cell

    def write(self, path):
        self.finish()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


class Placed:
    """A placed diffusion strip: absolute coordinates of its gates and contacted regions."""

    def __init__(self, plan, x, y):
        self.plan = plan
        self.x = x
        self.y = y
        self.w = plan["w"]
        self.top = y + plan["w"]

    def gate(self, index):
        x0, x1 = self.plan["gates"][index]
        return self.x + x0, self.x + x1

    def contact(self, index):
        """li1 column over a contacted region: x0, x1 of the licons."""
        region = self.plan["regions"][index]
        if not region["contact"]:
            raise ValueError(f"region {index} has no contact")
        return self.x + region["licon_x"], self.x + region["licon_x"] + r.LICON

    def contact_li(self, index):
        """The li1 box over a contacted region, as the Mos PCell draws it."""
        x0, x1 = self.contact(index)
        ys = licon_column(0, self.w, r.LICON_DIFF_ENC)
        return (x0, self.y + ys[0] - r.LICON // 2 - r.LI_ENC_END,
                x1, self.y + ys[-1] + r.LICON // 2 + r.LI_ENC_END)

    @property
    def right(self):
        return self.x + self.plan["width"]


def schematic(cell_dir):
    cell_dir = Path(cell_dir)
    return read_cell(cell_dir / f"{cell_dir.name}.spice")
