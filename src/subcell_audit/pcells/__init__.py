import klayout.db as db

from . import rules
from .geometry import Shapes, contact_shapes, frame_shapes, mos_plan, mos_shapes, parse_holes, tap_shapes

LIBRARY_NAME = "subcell"


def _lengths(text, fingers, default):
    if not text.strip():
        return [rules.um(default)] * fingers
    values = [rules.um(float(v)) for v in text.replace(",", " ").split()]
    if len(values) != fingers:
        raise ValueError(f"lengths '{text}' give {len(values)} gates for {fingers} fingers")
    return values


class Mos(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("flavour", self.TypeString, "Flavour", default="nfet_01v8",
                   choices=[(name, name) for name in rules.FLAVOURS])
        self.param("w", self.TypeDouble, "Width (um)", default=0.42)
        self.param("l", self.TypeDouble, "Length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "Gates", default=1)
        self.param("lengths", self.TypeString, "Length of each gate (um)", default="")
        self.param("contacts", self.TypeString, "Contacted regions (1 or 0, left to right)", default="")
        self.param("poly_top", self.TypeDouble, "Poly past the top endcap (um)", default=0.0)
        self.param("poly_bottom", self.TypeDouble, "Poly past the bottom endcap (um)", default=0.0)

    def display_text_impl(self):
        return f"Mos({self.flavour} W={self.w} L={self.l} x{self.fingers})"

    def produce_impl(self):
        shapes, _ = mos_shapes(**mos_arguments(self.flavour, self.w, self.l, self.fingers, self.lengths,
                                               self.contacts, self.poly_top, self.poly_bottom))
        shapes.insert(self.layout, self.cell)


def mos_arguments(flavour, w, l, fingers=1, lengths="", contacts="", poly_top=0.0, poly_bottom=0.0):
    return {
        "flavour": flavour,
        "w": rules.um(w),
        "lengths": _lengths(lengths, fingers, l),
        "contacts": contacts or "1" * (fingers + 1),
        "poly_top": rules.um(poly_top),
        "poly_bottom": rules.um(poly_bottom),
    }


class Contact(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Stack", default="poly",
                   choices=[("poly-licon-li1", "poly"), ("li1-mcon-met1", "mcon")])
        self.param("columns", self.TypeInt, "Columns", default=1)
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("horizontal", self.TypeBoolean, "Wide enclosure left and right", default=True)

    def display_text_impl(self):
        return f"Contact({self.kind} {self.columns}x{self.rows})"

    def produce_impl(self):
        contact_shapes(self.kind, self.columns, self.rows, self.horizontal).insert(self.layout, self.cell)


class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Tap", default="ptap", choices=[("ptap", "ptap"), ("ntap", "ntap")])
        self.param("length", self.TypeDouble, "Length (um)", default=0.84)

    def display_text_impl(self):
        return f"Tap({self.kind} {self.length})"

    def produce_impl(self):
        tap_shapes(self.kind, rules.um(self.length)).insert(self.layout, self.cell)


class Frame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("hvtp_holes", self.TypeString, "hvtp holes 'x0 x1; ...' (um)", default="")
        self.param("tap", self.TypeBoolean, "Tap cell implants", default=False)
        self.param("body_labels", self.TypeBoolean, "VPB and VNB labels", default=True)

    def display_text_impl(self):
        return f"Frame({self.sites} sites)"

    def produce_impl(self):
        frame_shapes(self.sites, parse_holes(self.hvtp_holes), self.tap, self.body_labels).insert(self.layout, self.cell)


class SubcellLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "subcell PCells for SKY130"
        for name, declaration in (("Mos", Mos), ("Contact", Contact), ("Tap", Tap), ("Frame", Frame)):
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_library = None


def register():
    """Registers the `subcell` Library once per process and returns it."""
    global _library
    if _library is None:
        _library = SubcellLibrary()
    return _library
