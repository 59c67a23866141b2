import klayout.db as db

from . import rules as r


class Shapes:
    """Shapes by layer name, in nm, before they go into a cell."""

    def __init__(self):
        self.boxes = []
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.boxes.append((layer, db.Region(box)))
        return box

    def region(self, layer, region):
        self.boxes.append((layer, region.dup()))

    def text(self, layer, name, x, y):
        self.texts.append((layer, name, r.snap(x), r.snap(y)))

    def extend(self, other, dx=0, dy=0):
        move = db.Trans(dx, dy)
        for layer, region in other.boxes:
            self.boxes.append((layer, region.transformed(move)))
        for layer, name, x, y in other.texts:
            self.texts.append((layer, name, x + dx, y + dy))

    def merged(self):
        by_layer = {}
        for layer, region in self.boxes:
            by_layer.setdefault(layer, db.Region()).insert(region)
        return {layer: region.merged() for layer, region in by_layer.items()}

    def insert(self, layout, cell):
        for layer, region in self.merged().items():
            cell.shapes(layout.layer(*r.LAYERS[layer])).insert(region)
        for layer, name, x, y in self.texts:
            cell.shapes(layout.layer(*r.LAYERS[layer])).insert(db.Text(name, db.Trans(x, y)))


# MOS

def licon_column(y0, y1, end_enc):
    """Licon centres along y inside a diffusion span y0..y1."""
    span = y1 - y0 - 2 * end_enc
    if span < r.LICON:
        raise ValueError(f"a span of {y1 - y0} nm holds no licon with {end_enc} nm at each end")
    count = (span + r.LICON_SPACE) // (r.LICON + r.LICON_SPACE)
    pitch = r.LICON + r.LICON_SPACE
    first = (y0 + y1) // 2 - (count - 1) * pitch // 2
    return [r.snap(first + k * pitch) for k in range(count)]


def mos_plan(w, lengths, contacts):
    """Columns of a diffusion strip: gate spans and contacted regions, x from the diffusion's left edge."""
    fingers = len(lengths)
    if fingers < 1:
        raise ValueError("a strip needs at least one gate")
    if len(contacts) != fingers + 1 or set(contacts) - {"0", "1"}:
        raise ValueError(f"contacts '{contacts}' needs {fingers + 1} characters of 0 and 1")
    short = [length for length in lengths if length < r.POLY_W]
    if short:
        raise ValueError(f"gate length {short[0]} nm is below {r.POLY_W} nm")
    if w < r.DIFF_W_MIN:
        raise ValueError(f"channel width {w} nm is below {r.DIFF_W_MIN} nm")
    x = 0
    regions = []
    gates = []
    for index, flag in enumerate(contacts):
        end = index in (0, fingers)
        if flag == "1":
            left = r.LICON_DIFF_ENC_END if index == 0 else r.LICON_GATE_SPACE
            right = r.LICON_DIFF_ENC_END if index == fingers else r.LICON_GATE_SPACE
            region = (x, x + left + r.LICON + right)
            regions.append({"x0": region[0], "x1": region[1], "licon_x": x + left, "contact": True})
        else:
            width = r.DIFF_PAST_POLY if end else r.POLY_SPACE
            region = (x, x + width)
            regions.append({"x0": region[0], "x1": region[1], "licon_x": None, "contact": False})
        x = region[1]
        if index < fingers:
            gates.append((x, x + lengths[index]))
            x += lengths[index]
    return {"width": x, "w": w, "regions": regions, "gates": gates}


def mos_shapes(flavour, w, lengths, contacts, poly_top=0, poly_bottom=0):
    """One diffusion strip with its gates; origin at the diffusion's lower left corner."""
    if flavour not in r.FLAVOURS:
        raise ValueError(f"unknown device flavour '{flavour}'")
    info = r.FLAVOURS[flavour]
    plan = mos_plan(w, lengths, contacts)
    shapes = Shapes()
    shapes.box("diff", 0, 0, plan["width"], w)

    for x0, x1 in plan["gates"]:
        shapes.box("poly", x0, -r.POLY_ENDCAP - poly_bottom, x1, w + r.POLY_ENDCAP + poly_top)

    for region in plan["regions"]:
        if not region["contact"]:
            continue
        x = region["licon_x"]
        ys = licon_column(0, w, r.LICON_DIFF_ENC)
        for y in ys:
            shapes.box("licon", x, y - r.LICON // 2, x + r.LICON, y + r.LICON // 2)
        shapes.box("li1", x, ys[0] - r.LICON // 2 - r.LI_ENC_END, x + r.LI_W, ys[-1] + r.LICON // 2 + r.LI_ENC_END)

    enc = r.IMPLANT_ENC_DIFF
    shapes.box(info["implant"], -enc, -enc, plan["width"] + enc, w + enc)
    if info["well"]:
        enc = r.NWELL_ENC_PDIFF
        shapes.box("nwell", -enc, -enc, plan["width"] + enc, w + enc)
    if info["marker"]:
        enc = r.HVTP_ENC_GATE if info["marker"] == "hvtp" else r.LVTN_ENC_GATE
        x0 = plan["gates"][0][0]
        x1 = plan["gates"][-1][1]
        shapes.box(info["marker"], x0 - enc, -enc, x1 + enc, w + enc)
    return shapes, plan


# CONTACTS

def contact_shapes(kind, columns=1, rows=1, horizontal=True):
    """A via array centred on the origin: 'poly' is poly-licon-li1, 'mcon' is li1-mcon-met1."""
    if kind == "poly":
        cut, space = r.LICON, r.LICON_SPACE
    elif kind == "mcon":
        cut, space = r.MCON, r.MCON_SPACE
    else:
        raise ValueError(f"unknown contact kind '{kind}'")
    pitch = cut + space
    width = columns * cut + (columns - 1) * space
    height = rows * cut + (rows - 1) * space
    x0 = -(width // 2)
    y0 = -(height // 2)
    shapes = Shapes()
    cut_layer = "licon" if kind == "poly" else "mcon"
    for i in range(columns):
        for j in range(rows):
            shapes.box(cut_layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + cut, y0 + j * pitch + cut)
    if kind == "poly":
        ex, ey = (r.LICON_POLY_ENC_END, r.LICON_POLY_ENC) if horizontal else (r.LICON_POLY_ENC, r.LICON_POLY_ENC_END)
        shapes.box("poly", x0 - ex, y0 - ey, x0 + width + ex, y0 + height + ey)
        shapes.box("npc", x0 - r.NPC_ENC, y0 - r.NPC_ENC, x0 + width + r.NPC_ENC, y0 + height + r.NPC_ENC)
        ex, ey = (r.LI_ENC_END, 0) if horizontal else (0, r.LI_ENC_END)
        shapes.box("li1", x0 - ex, y0 - ey, x0 + width + ex, y0 + height + ey)
    else:
        shapes.box("li1", x0, y0, x0 + width, y0 + height)
        pad = max(r.M1_ENC_END, (r.M1_PAD - cut) // 2)
        shapes.box("met1", x0 - pad, y0 - pad, x0 + width + pad, y0 + height + pad)
    return shapes


# TAP

def tap_shapes(kind, length):
    """A vertical tap strip of one licon column; origin at the tap's lower left corner."""
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"unknown tap kind '{kind}'")
    width = r.LICON  # licon.7 asks for the tap's enclosure at the ends only
    shapes = Shapes()
    shapes.box("tap", 0, 0, width, length)
    x = (width - r.LICON) // 2
    ys = licon_column(0, length, r.LICON_TAP_ENC_END)
    for y in ys:
        shapes.box("licon", x, y - r.LICON // 2, x + r.LICON, y + r.LICON // 2)
    shapes.box("li1", x, ys[0] - r.LICON // 2 - r.LI_ENC_END, x + r.LI_W, ys[-1] + r.LICON // 2 + r.LI_ENC_END)
    enc = r.IMPLANT_ENC_DIFF
    shapes.box("nsdm" if kind == "ntap" else "psdm", -enc, -enc, width + enc, length + enc)
    if kind == "ntap":
        enc = r.NWELL_ENC_PDIFF
        shapes.box("nwell", -enc, -enc, width + enc, length + enc)
    return shapes


# FRAME

def parse_holes(text):
    holes = []
    for part in text.split(";"):
        part = part.strip()
        if not part:
            continue
        fields = part.split()
        if len(fields) != 2:
            raise ValueError(f"hvtp hole '{part}' is not 'x0 x1'")
        holes.append((r.um(float(fields[0])), r.um(float(fields[1]))))
    return holes


def frame_shapes(sites, hvtp_holes=(), tap=False, body_labels=True):
    """Boundary, rails, wells, implants and hvtp of a cell that is a number of sites wide."""
    if sites < 1:
        raise ValueError("a frame is at least one site wide")
    width = sites * r.SITE_W
    height = r.ROW_H
    ext = r.WELL_EXT
    shapes = Shapes()
    shapes.box("boundary", 0, 0, width, height)
    shapes.box("areaid_sc", 0, 0, width, height)

    # RAILS
    for y, name in ((0, "VGND"), (height, "VPWR")):
        shapes.box("met1", 0, y - r.RAIL_M1_W // 2, width, y + r.RAIL_M1_W // 2)
        shapes.box("met1_pin", 0, y - r.RAIL_M1_W // 2, width, y + r.RAIL_M1_W // 2)
        shapes.text("met1_label", name, width // 2, y)
        shapes.box("li1", 0, y - r.RAIL_LI_W // 2, width, y + r.RAIL_LI_W // 2)
        for index in range(sites):
            x = r.track_x(index)
            shapes.box("mcon", x - r.MCON // 2, y - r.MCON // 2, x + r.MCON // 2, y + r.MCON // 2)

    # WELLS
    shapes.box("nwell", -ext, r.NWELL_Y0, width + ext, height + ext)
    if body_labels:
        shapes.box("nwell_pin", 0, r.NWELL_Y0, width, height)
        shapes.text("nwell_label", "VPB", width // 2, (r.NWELL_Y0 + height) // 2)
        shapes.box("pwell_pin", 0, 0, width, r.NWELL_Y0 // 4)
        shapes.text("pwell_label", "VNB", width // 2, r.NWELL_Y0 // 8)

    # IMPLANTS
    if tap:
        shapes.box("nsdm", 0, -ext, width, ext)
        shapes.box("psdm", 0, ext, width, r.TAP_PSDM_Y1)
        shapes.box("nsdm", 0, r.TAP_NSDM_Y0, width, height - ext)
        shapes.box("psdm", 0, height - ext, width, height + ext)
    else:
        shapes.box("nsdm", 0, -ext, width, r.NWELL_Y0)
        shapes.box("psdm", 0, r.NWELL_Y0, width, height + ext)

    # THRESHOLD MARKER
    band = db.Region(db.Box(0, r.NWELL_Y0, width, r.HVTP_Y1))
    for x0, x1 in hvtp_holes:
        band -= db.Region(db.Box(x0, r.NWELL_Y0, x1, r.HVTP_Y1))
    shapes.region("hvtp", band)
    return shapes
