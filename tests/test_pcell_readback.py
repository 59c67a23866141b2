from dataclasses import dataclass

import klayout.db as db
import pytest

from subcell_audit.pcells import LIBRARY_NAME, register, rules

CONTEXT_CELL = b"$$$CONTEXT_INFO$$$"


# GEOMETRY SNAPSHOTS

@dataclass
class Snapshot:
    """A cell's merged geometry per GDS layer and its texts, detached from any PCell library."""

    dbu: float
    name: str
    regions: dict
    texts: set


def snapshot(layout, cell):
    regions = {}
    texts = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[key] = region
        iterator = cell.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.STexts
        for item in iterator.each():
            text = item.shape().text.transformed(item.trans())
            texts.add((key, text.string, text.trans.to_s(), text.size))
    return Snapshot(layout.dbu, cell.name, regions, texts)


def differences(expected, actual):
    """Every way in which two snapshots differ; an empty list means equal geometry and texts."""
    found = []
    if expected.dbu != actual.dbu:
        found.append(f"dbu {actual.dbu} instead of {expected.dbu}")
    if expected.name != actual.name:
        found.append(f"cell {actual.name} instead of {expected.name}")
    for key in sorted(set(expected.regions) | set(actual.regions)):
        xor = expected.regions.get(key, db.Region()) ^ actual.regions.get(key, db.Region())
        if not xor.is_empty():
            found.append(f"layer {key[0]}/{key[1]}: {xor.count()} polygons of XOR within {xor.bbox()}")
    for text in sorted(expected.texts - actual.texts):
        found.append(f"text missing: {text}")
    for text in sorted(actual.texts - expected.texts):
        found.append(f"text added: {text}")
    return found


def read_back(path):
    """Reads a GDS into a new layout while the subcell library is registered, as the GUI would."""
    register()
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} has top cells {[cell.name for cell in tops]}"
    return layout, tops[0]


def proxies(layout):
    return [cell.name for cell in layout.each_cell()
            if cell.is_proxy() or cell.is_pcell_variant() or cell.is_library_cell()]


# WRITTEN CELLS

def test_cell_reads_back_equal(cell_name, build_cell):
    builder, path = build_cell(cell_name)
    written = snapshot(builder.layout, builder.cell)
    assert written.regions, f"{cell_name} wrote no geometry"

    layout, top = read_back(path)

    assert differences(written, snapshot(layout, top)) == []


def test_cell_is_written_flat_without_context(cell_name, build_cell):
    _, path = build_cell(cell_name)

    layout, top = read_back(path)

    assert CONTEXT_CELL not in path.read_bytes()
    assert proxies(layout) == []
    assert [cell.name for cell in layout.each_cell()] == [cell_name]
    assert top.child_instances() == 0


# A PCELL WRITTEN WITH CONTEXT

def write_mos_with_context(path, flavour="nfet_01v8"):
    register()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mos_with_context")
    variant = layout.create_cell("Mos", LIBRARY_NAME, {"flavour": flavour, "w": 0.65, "l": 0.15})
    assert variant is not None and variant.is_pcell_variant()
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans(0, 0)))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = True
    layout.write(str(path), options)
    return snapshot(layout, top)


def test_context_rebuilds_geometry_from_changed_pcell_code(tmp_path, monkeypatch):
    path = tmp_path / "mos_with_context.gds"
    written = write_mos_with_context(path)
    assert CONTEXT_CELL in path.read_bytes()
    library = register()
    assert differences(written, snapshot(*read_back(path))) == []

    # The library keeps the variants it has produced, so a refresh after the patch stands in for
    # a new process that loads changed PCell code.
    try:
        monkeypatch.setattr(rules, "POLY_ENDCAP", rules.POLY_ENDCAP + 100)
        library.refresh()
        layout, top = read_back(path)
        found = differences(written, snapshot(layout, top))
        rebuilt = proxies(layout)
    finally:
        monkeypatch.undo()
        library.refresh()

    poly = "layer {}/{}:".format(*rules.LAYERS["poly"])
    assert rebuilt, "the context cell was not read as a library proxy"
    assert any(line.startswith(poly) for line in found), found


def test_lvt_mos_reads_back_with_its_lvtn(tmp_path):
    path = tmp_path / "lvt_mos.gds"
    written = write_mos_with_context(path, "nfet_01v8_lvt")
    layout, top = read_back(path)
    read = snapshot(layout, top)

    assert differences(written, read) == []
    assert rules.LAYERS["lvtn"] in read.regions
    assert rules.LAYERS["hvtp"] not in read.regions


def test_comparison_reports_a_moved_text(build_cell):
    builder, path = build_cell("subcell__inv_1")
    written = snapshot(builder.layout, builder.cell)
    layout, top = read_back(path)
    label = layout.layer(*rules.LAYERS["li1_label"])
    shape = next(iter(top.shapes(label).each(db.Shapes.STexts)))
    shape.text = shape.text.moved(5, 0)

    found = differences(written, snapshot(layout, top))

    assert len([line for line in found if line.startswith("text")]) == 2, found


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_comparison_reports_a_one_unit_change(build_cell, layer):
    builder, path = build_cell("subcell__inv_1")
    written = snapshot(builder.layout, builder.cell)
    layout, top = read_back(path)
    top.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.Box(-1000, -1000, -999, -999))

    found = differences(written, snapshot(layout, top))

    key = rules.LAYERS[layer]
    assert found == [f"layer {key[0]}/{key[1]}: 1 polygons of XOR within (-1000,-1000;-999,-999)"]
