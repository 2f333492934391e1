#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_rings.py   guard and dummy ring check on a built GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers

LAYERS = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "nwell":  (64, 20),
    "poly":   (66, 20),
    "licon1": (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
}

TEXTS = {
    "li1":    (67, 5),
    "met1":   (68, 5),
    "met2":   (69, 5),
    "met3":   (70, 5),
    "met4":   (71, 5),
    "met5":   (72, 5),
}

# Diffusion and nwell are left out, because a diffusion crossed by a gate
# would join source and drain into one net.
LINKS = (
    ("ptap",   "licon1"),
    ("ntap",   "licon1"),
    ("poly",   "licon1"),
    ("licon1", "li1"),
    ("li1",    "mcon"),
    ("mcon",   "met1"),
    ("met1",   "via"),
    ("via",    "met2"),
    ("met2",   "via2"),
    ("via2",   "met3"),
    ("met3",   "via3"),
    ("via3",   "met4"),
    ("met4",   "via4"),
    ("via4",   "met5"),
)

# ---------------------------------------------------------------- rings

COMMON = ("diff", "poly", "tap", "licon1", "li1", "mcon", "met1")

#   kind           tap      encloses    layers beyond COMMON
KINDS = {
    "substrate":  ("ptap",  "devices",  ("psdm",)),
    "n-well":     ("ntap",  "PMOS",     ("nsdm", "nwell")),
}

#   cell           kind          net
CELLS = {
    "icomp":     (("substrate",  "VSS"),
                  ("n-well",     "VDD")),
}

failures = []
dbu      = None


def fail(message):
    failures.append(message)
    print("FAIL " + message)


# ---------------------------------------------------------------- geometry

def um(value):
    return value * dbu


def point_text(point):
    return f"({um(point.x):.3f}, {um(point.y):.3f})"


def box_text(box):
    return f"({um(box.left):.3f}, {um(box.bottom):.3f}; {um(box.right):.3f}, {um(box.top):.3f})"


def holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(index)))
                      for index in range(polygon.holes())])


def enclosed(devices, polygon):
    return devices.inside(holes(polygon))


def closed_around(layer, ring, devices):
    for piece in (layer & db.Region(ring)).merged().each():
        if piece.holes() and enclosed(devices, piece).count() == devices.count():
            return True
    return False


# bands off the inner edges
def sides(ring):
    body = db.Region(ring)
    reach = max(ring.bbox().width(), ring.bbox().height())
    for contour in range(1, ring.holes() + 1):
        for edge in ring.each_edge(contour):
            edges = db.Edges([edge])
            yield edge, (edges.extended_in(reach) & body).interacting(edges)


def flood(conductors, layer, seed):
    neighbours = {name: [] for name in conductors}
    for first, second in LINKS:
        neighbours[first].append(second)
        neighbours[second].append(first)

    net = {name: db.Region() for name in conductors}
    net[layer] = db.Region(seed)
    count = -1
    while count != sum(region.count() for region in net.values()):
        count = sum(region.count() for region in net.values())
        for name, region in conductors.items():
            touching = db.Region(seed) if name == layer else db.Region()
            for other in neighbours[name]:
                touching += net[other]
            net[name] = region.interacting(touching)
    return net


def labels_on(net, texts):
    names = set()
    for name, layer, point in texts:
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not net[layer].interacting(spot).is_empty():
            names.add(name)
    return names


# ---------------------------------------------------------------- ring check

def check_ring(kind, label, conductors, groups, texts):
    tap, group, _ = KINDS[kind]
    devices = groups[group]
    total = devices.count()
    candidates = [polygon for polygon in conductors[tap].each() if polygon.holes()]
    if not candidates:
        fail(f"no closed {kind} ring ({conductors[tap].count()} {tap} polygons, none with a hole)")
        return

    # Most devices first, then the larger hole, then position, so the pick
    # does not depend on drawing order.
    def rank(polygon):
        box = polygon.bbox()
        return (-enclosed(devices, polygon).count(), -holes(polygon).area(),
                box.left, box.bottom)

    candidates.sort(key=rank)
    ring = candidates[0]
    problems = []

    # devices
    inside = enclosed(devices, ring)
    outside = sorted((polygon.bbox().center() for polygon in devices.not_inside(holes(ring))),
                     key=lambda point: (point.x, point.y))
    if outside:
        positions = " ".join(point_text(point) for point in outside)
        problems.append(f"{len(outside)} of {total} {group} outside the {kind} ring: {positions}")

    # loops
    for layer, title in (("li1", "li1"), ("met1", "metal1")):
        if not closed_around(conductors[layer], ring, inside):
            problems.append(f"{kind} ring: {title} not closed around its {inside.count()} {group}")

    # contacts
    bands = list(sides(ring))
    contacted = 0
    for edge, band in bands:
        bare = [layer for layer in ("licon1", "mcon") if conductors[layer].inside(band).is_empty()]
        for layer in bare:
            name = "licon" if layer == "licon1" else layer
            problems.append(f"{kind} ring: side without {name} from {point_text(edge.p1)} "
                            f"to {point_text(edge.p2)}")
        if not bare:
            contacted += 1

    # net
    net = flood(conductors, tap, ring)
    names = labels_on(net, texts)
    if label not in names:
        found = ", ".join(sorted(names)) or "none"
        problems.append(f"{kind} ring: not connected to {label} (labels on its net: {found})")
    if names - {label}:
        problems.append(f"{kind} ring: shorted to {', '.join(sorted(names - {label}))}")

    # report
    side_text = f"{contacted}" if contacted == len(bands) else f"{contacted} of {len(bands)}"
    verdict = "pass" if names == {label} else "fail"
    print(f"{kind} ring: closed, encloses {inside.count()} of {total} {group}, "
          f"{side_text} sides contacted, net {label}: {verdict}")
    for other in candidates[1:]:
        print(f"{kind} ring: other {tap} loop at {box_text(other.bbox())} encloses "
              f"{enclosed(devices, other).count()} of {total} {group}, not used")
    for problem in problems:
        fail(problem)


# ---------------------------------------------------------------- cell check

def check(path, name):
    global dbu
    if name not in CELLS:
        return fail(f"no ring table entry for cell {name} (known: {', '.join(CELLS)})")
    if not os.path.isfile(path):
        return fail(f"no GDS file {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return fail(f"cannot read {path}: {error}")
    dbu = layout.dbu
    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        return fail(f"no top cell {name} in {path} (top cells: {' '.join(tops) or 'none'})")

    flat = layout.cell(name).dup()
    flat.flatten(False)

    # layers
    shapes = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[layer] = db.Region() if index is None else db.Region(flat.shapes(index)).merged()
    required = set(COMMON)
    for kind, _ in CELLS[name]:
        required.update(KINDS[kind][2])
    missing = [layer for layer in LAYERS if layer in required and shapes[layer].is_empty()]
    for layer in missing:
        fail(f"layer {layer} ({LAYERS[layer][0]}/{LAYERS[layer][1]}) missing from {path}")
    if missing:
        return

    texts = []
    for layer, (number, datatype) in TEXTS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            for shape in flat.shapes(index).each(db.Shapes.STexts):
                texts.append((shape.text.string, layer, shape.text.position()))

    # devices
    poly = shapes["poly"]
    devices = db.Region([piece for piece in shapes["diff"].each()
                         if (db.Region(piece) - poly).count() > 1])
    pmos = devices.inside(shapes["nwell"])
    print(f"rings: {name} in {path}, {devices.count()} devices, {pmos.count()} PMOS")
    if devices.is_empty():
        return fail(f"no devices in {name} (no diffusion is crossed by poly)")

    # rings
    conductors = {layer: shapes[layer] for layer in LAYERS
                  if layer not in ("diff", "tap", "nwell", "nsdm", "psdm")}
    conductors["ptap"] = ((shapes["tap"] & shapes["psdm"]) - shapes["nwell"]).merged()
    conductors["ntap"] = (shapes["tap"] & shapes["nsdm"] & shapes["nwell"]).merged()
    groups = {"devices": devices, "PMOS": pmos}
    for kind, label in CELLS[name]:
        check_ring(kind, label, conductors, groups, texts)
    return True


def main():
    if len(sys.argv) != 3:
        print("usage: check_rings.py GDS CELL", file=sys.stderr)
        return 2

    try:
        completed = check(*sys.argv[1:])
    except Exception as error:
        completed = False
        fail(f"{type(error).__name__}: {error}")

    passed = completed is True and not failures
    print("RINGS PASS" if passed else "RINGS FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
