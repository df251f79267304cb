"""Floorplan picture of the flash slice from its GDS, for the kit's KLayout Python ($PYTHON_EXE)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# METAL STACK
# Layer and datatype of drawing and of Magic's labels, and the cuts that join them
CONDUCTORS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
DIFF = (65, 20)
HIGHLIGHT = (1000, 0)

# KINDS OF DEVICE
# Comparator and latch devices are told apart by type and width: the latch alone has
# 0.7 um PMOS and 1 um NMOS.
LATCH_WIDTHS = {"nfet": 1.0, "pfet": 0.7}


class LayoutError(Exception):
    pass


def device_kind(cell_name):
    for kind in ("res_high_po", "cap_mim", "nfet", "pfet"):
        if kind in cell_name:
            return kind
    return None


def diffusion_width(layout, cell):
    """Width of a transistor cell's channel: the height of its widest diffusion box."""
    index = layout.find_layer(*DIFF)
    if index is None:
        raise LayoutError("the layout has no diffusion layer")
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise LayoutError(f"transistor cell {cell.name} holds no diffusion")
    return max(box.height() for box in (polygon.bbox() for polygon in region.each())) * layout.dbu


def device_boxes(layout, top):
    """Placed devices of the top cell as (kind, box in um), latches apart from comparators."""
    found = []
    for instance in top.each_inst():
        kind = device_kind(instance.cell.name)
        if kind is None:
            continue
        box = instance.dbbox()
        if kind in LATCH_WIDTHS:
            width = diffusion_width(layout, instance.cell)
            kind = "latch" if abs(width - LATCH_WIDTHS[kind]) < 0.01 else "comparator"
        found.append((kind, box))
    return found


def tiles(boxes, count=7):
    """Comparator and latch devices grouped into count tiles by their x position."""
    devices = sorted((box.center().x, kind, box) for kind, box in boxes if kind in ("comparator", "latch"))
    if len(devices) < count:
        raise LayoutError(f"{len(devices)} transistors found, fewer than {count} tiles")
    gaps = sorted(range(1, len(devices)), key=lambda i: devices[i][0] - devices[i - 1][0])[-(count - 1):]
    edges = [0] + sorted(gaps) + [len(devices)]
    return [devices[edges[i]:edges[i + 1]] for i in range(count)]


def union(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def clock_net(layout, top, name):
    """Every conductor shape of the named net, traced through the metal stack from its label."""
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for key, (layer, datatype) in {**CONDUCTORS, **CUTS}.items():
        layers[key] = trace.make_layer(layout.layer(layer, datatype), key)
    for key, (layer, datatype) in LABELS.items():
        label = trace.make_text_layer(layout.layer(layer, datatype), key + "_label")
        trace.connect(layers[key])
        trace.connect(layers[key], label)
    for lower, cut, upper in STACK:
        trace.connect(layers[cut])
        trace.connect(layers[lower], layers[cut])
        trace.connect(layers[cut], layers[upper])
    trace.extract_netlist()
    circuit = trace.netlist().circuit_by_name(top.name)
    net = circuit.net_by_name(name) if circuit else None
    if net is None:
        raise LayoutError(f"no net {name} in the traced layout")
    shapes = db.Region()
    for key in CONDUCTORS:
        shapes += trace.shapes_of_net(net, layers[key], True)
    if shapes.is_empty():
        raise LayoutError(f"net {name} has no shapes")
    return shapes


def annotate(view, box, text):
    note = lay.Annotation()
    note.p1 = box.p1
    note.p2 = box.p2
    note.outline = lay.Annotation.OutlineBox
    note.style = lay.Annotation.StyleLine
    note.fmt = text
    note.fmt_x = ""
    note.fmt_y = ""
    view.insert_annotation(note)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--clock", default="ckc")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        raise LayoutError(f"no layout {args.gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        raise LayoutError(f"no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("ruler-color", "#000000")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    view.max_hier()

    # CLOCK TREE
    highlight = layout.layer(*HIGHLIGHT)
    top.shapes(highlight).insert(clock_net(layout, top, args.clock))
    clock_layer = lay.LayerPropertiesNode()
    clock_layer.source = f"{HIGHLIGHT[0]}/{HIGHLIGHT[1]}@1"
    clock_layer.fill_color = 0xE00000
    clock_layer.frame_color = 0xE00000
    clock_layer.dither_pattern = 0
    clock_layer.name = "clock tree"
    view.insert_layer(view.end_layers(), clock_layer)

    # REGIONS
    boxes = device_boxes(layout, top)
    for kind, title in (("res_high_po", "ladder"), ("cap_mim", "MIM decoupling")):
        chosen = [box for found, box in boxes if found == kind]
        if not chosen:
            raise LayoutError(f"no {title} devices in the layout")
        annotate(view, union(chosen), title)
    for index, tile in enumerate(tiles(boxes)):
        for kind, prefix in (("comparator", "xc"), ("latch", "xl")):
            chosen = [box for _, found, box in tile if found == kind]
            if not chosen:
                raise LayoutError(f"tile {index} has no {kind} devices")
            annotate(view, union(chosen), f"{prefix}{index}")

    view.zoom_box(top.dbbox().enlarged(2, 2))
    bbox = top.dbbox()
    height = int(args.width * bbox.height() / bbox.width()) + 40
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
