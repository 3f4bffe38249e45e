# Core layout plot with its blocks outlined and a scale bar:
# klayout -zz -r layout/plot.py -rd gds=... -rd png=... -rd lyp=...
import re

import pya

# block of each instance, by the instance name without its number
BLOCKS = {
    "xsab": "folding sinks",
    "xdn": "folding sinks",
    "xnca": "cascodes, bias, switch",
    "xncb": "cascodes, bias, switch",
    "xdc": "cascodes, bias, switch",
    "xds": "cascodes, bias, switch",
    "xsw": "cascodes, bias, switch",
    "xswd": "cascodes, bias, switch",
    "xcsw": "cascodes, bias, switch",
    "xinpa": "input pair",
    "xinpb": "input pair",
    "xtailc": "PMOS cascodes",
    "xlca": "PMOS cascodes",
    "xlcb": "PMOS cascodes",
    "xbnc": "PMOS cascodes",
    "xbcc": "PMOS cascodes",
    "xtail": "PMOS tail and loads",
    "xlda": "PMOS tail and loads",
    "xldb": "PMOS tail and loads",
    "xbn": "PMOS tail and loads",
    "xbc": "PMOS tail and loads",
    "xcc": "auto-zero load",
    "xcd": "capacitor array",
    "xcin": "capacitor array",
    "xcf": "capacitor array",
}
PIXEL = {"xpair", "xsf", "xrs"}
METALS = [(68, 20), (69, 20), (70, 20)]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#000000")
view.max_hier()
layout = view.cellview(0).layout()
top = view.cellview(0).cell
core = top.dbbox()

# blocks from the instance names that Magic writes (GDS property 61)
boxes = {}
cells = []
for inst in top.each_inst():
    match = re.fullmatch(r"(x[a-z]+?)(\d*)", str(inst.property(61)))
    if not match:
        cells.append(inst.dbbox())
        continue
    stem, number = match.groups()
    block = f"pixel {number}" if stem in PIXEL else BLOCKS.get(stem)
    if block:
        boxes[block] = boxes.get(block, pya.DBox()) + inst.dbbox()

# standard cells join the row they stand in
for box in cells:
    for block, row in boxes.items():
        if box.bottom < row.top and box.top > row.bottom and not block.startswith("pixel"):
            boxes[block] = row + box
            break

# A pixel also holds its FD plates: top-cell metal beside its devices that is no narrow wire.
for block in [b for b in boxes if b.startswith("pixel")]:
    band = boxes[block]
    for layer, datatype in METALS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            box = shape.dbbox()
            if box.width() >= 0.5 and box.height() >= 0.5 and box.bottom < band.top and box.top > band.bottom:
                boxes[block] += box

# outlines with their names to the right of the core
label_x = core.right + 4
for block, box in sorted(boxes.items(), key=lambda item: item[1].bottom):
    outline = pya.Annotation()
    outline.style = pya.Annotation.StyleLine
    outline.outline = pya.Annotation.OutlineBox
    outline.fmt = ""
    outline.fmt_x = ""
    outline.fmt_y = ""
    outline.p1 = box.p1
    outline.p2 = box.p2
    view.insert_annotation(outline)
    pointer = pya.Annotation()
    pointer.style = pya.Annotation.StyleArrowStart
    pointer.outline = pya.Annotation.OutlineDiag
    pointer.fmt = block
    pointer.main_position = pya.Annotation.PositionP2
    pointer.main_xalign = pya.Annotation.AlignLeft
    pointer.p1 = pya.DPoint(box.right, box.center().y)
    pointer.p2 = pya.DPoint(label_x, box.center().y)
    view.insert_annotation(pointer)

# scale bar below the core
bar = pya.Annotation()
bar.style = pya.Annotation.StyleRuler
bar.outline = pya.Annotation.OutlineDiag
bar.fmt = "10 um"
bar.p1 = pya.DPoint(core.left, core.bottom - 6)
bar.p2 = pya.DPoint(core.left + 10, core.bottom - 6)
view.insert_annotation(bar)

view.zoom_box(pya.DBox(core.left - 2, core.bottom - 10, core.right + 36, core.top + 2))
view.save_image_with_options(png, 1300, 1400, 0, 0, 0.6, pya.DBox(), False)
