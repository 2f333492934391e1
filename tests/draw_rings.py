#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_rings.py   small ring layouts for the ring check tests
# ----------------------------------------------------------------------------

import os
import random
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
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "label":  (68, 5),
}

# ---------------------------------------------------------------- sizes

GRID     = 0.005
WIDTH    = 0.50    # ring tap, li1 and metal1
CONTACT  = 0.17    # licon and mcon
PITCH    = 0.34
IMPLANT  = 0.125   # implant beyond tap or diffusion
STEP     = 0.005   # gap of one grid step

SUBSTRATE = (0.0, 0.0, 18.0, 7.0)
WELL      = (9.0, 1.0, 16.5, 6.0)
WELL_RING = (9.5, 1.5, 16.0, 5.5)
NMOS      = ((2.0, 2.0), (4.0, 2.0), (6.0, 2.0))
PMOS      = (12.0, 3.0)


def nm(value):
    return round(value / GRID) * 5


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def grown(corners, margin):
    x1, y1, x2, y2 = corners
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


# ---------------------------------------------------------------- drawing

class Sketch:
    def __init__(self, top="icomp"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def put(self, layer, shape):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, text, x, y):
        self.put("label", db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))

    def save(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))

    # 1 um diffusion, gate across
    def mos(self, x, y, implant):
        self.put("diff", box(x, y, x + 1.0, y + 1.0))
        self.put("poly", box(x + 0.4, y - 0.3, x + 0.6, y + 1.3))
        self.put(implant, box(*grown((x, y, x + 1.0, y + 1.0), IMPLANT)))

    def nmos(self, x, y):
        self.mos(x, y, "nsdm")

    def pmos(self, x, y, well=False):
        self.mos(x, y, "psdm")
        if well:
            self.put("nwell", box(x - 0.5, y - 0.5, x + 1.5, y + 1.5))

    def ring(self, corners, implant, label=None, gap=(), bare=()):
        inner = grown(corners, -WIDTH)
        loop = db.Region(box(*corners)) - db.Region(box(*inner))

        # gap across the middle of the right side
        x2, y1, y2 = corners[2], corners[1], corners[3]
        middle = round((y1 + y2) / 2, 3)
        slot = db.Region(box(x2 - WIDTH, middle, x2, middle + STEP))

        for layer in ("tap", "li1", "met1"):
            self.put(layer, loop - slot if layer in gap else loop)
        self.put(implant, db.Region(box(*grown(corners, IMPLANT)))
                 - db.Region(box(*grown(inner, -IMPLANT))))

        half = CONTACT / 2
        for side, centres in self.rows(corners).items():
            for layer in ("licon1", "mcon"):
                if (layer, side) in bare:
                    continue
                for x, y in centres:
                    self.put(layer, box(x - half, y - half, x + half, y + half))

        if label:
            self.label(label, (corners[0] + corners[2]) / 2, corners[1] + WIDTH / 2)

    # contact centres clear of corners
    def rows(self, corners):
        x1, y1, x2, y2 = corners
        centre = WIDTH / 2
        rows = {}
        for side, start, end, place in (
                ("bottom", x1 + WIDTH, x2 - WIDTH, lambda t: (t, y1 + centre)),
                ("top",    x1 + WIDTH, x2 - WIDTH, lambda t: (t, y2 - centre)),
                ("left",   y1 + WIDTH, y2 - WIDTH, lambda t: (x1 + centre, t)),
                ("right",  y1 + WIDTH, y2 - WIDTH, lambda t: (x2 - centre, t))):
            count = int((end - start - CONTACT) / PITCH) + 1
            first = start + (end - start - (count - 1) * PITCH) / 2
            rows[side] = [place(round(first + index * PITCH, 3)) for index in range(count)]
        return rows


# ---------------------------------------------------------------- layouts

# Ring options go to Sketch.ring, None draws the labelled ring, and False
# leaves the ring out.
def core(sketch, substrate=None, well=None):
    for x, y in NMOS:
        sketch.nmos(x, y)
    sketch.pmos(*PMOS)
    sketch.put("nwell", box(*WELL))
    for corners, implant, options, label in ((SUBSTRATE, "psdm", substrate, "VSS"),
                                             (WELL_RING, "nsdm", well,      "VDD")):
        if options is None:
            options = {"label": label}
        if options is not False:
            sketch.ring(corners, implant, **options)
    return sketch


def draw(folder):
    layouts = {
        "clean":        core(Sketch()),
        "tap_gap":      core(Sketch(), substrate={"label": "VSS", "gap": ("tap",)}),
        "well_gap":     core(Sketch(), well={"label": "VDD", "gap": ("tap",)}),
        "metal_gap":    core(Sketch(), substrate={"label": "VSS", "gap": ("met1",)}),
        "li1_gap":      core(Sketch(), substrate={"label": "VSS", "gap": ("li1",)}),
        "no_licon":     core(Sketch(), substrate={"label": "VSS", "bare": (("licon1", "top"),)}),
        "no_mcon":      core(Sketch(), substrate={"label": "VSS", "bare": (("mcon", "left"),)}),
        "unlabelled":   core(Sketch(), substrate={}),
        "wrong_label":  core(Sketch(), substrate={"label": "VDD"}),
        "other_top":    core(Sketch("other")),
    }

    # one nMOS outside the substrate ring
    sketch = core(Sketch())
    sketch.nmos(-3.0, 2.0)
    layouts["nmos_out"] = sketch

    # one PMOS in its own well inside the substrate ring only
    sketch = core(Sketch())
    sketch.pmos(2.0, 4.5, well=True)
    layouts["pmos_out"] = sketch

    # two devices outside, near and far, in both drawing orders
    for name, places in (("two_out_near_first", ((-3.0, 2.0), (-8.0, 2.0))),
                         ("two_out_far_first",  ((-8.0, 2.0), (-3.0, 2.0)))):
        sketch = Sketch()
        for x, y in places:
            sketch.nmos(x, y)
        layouts[name] = core(sketch)

    # The larger loop holds fewer devices, so neither area nor order gives the pick.
    def wide(sketch):
        sketch.ring((20.0, 0.0, 40.0, 10.0), "psdm", label="VSS")
        sketch.nmos(30.0, 4.5)

    for name, steps in (("loops_wide_first", (wide, core)),
                        ("loops_core_first", (core, wide))):
        sketch = Sketch()
        for step in steps:
            step(sketch)
        layouts[name] = sketch

    # plain p-tap strip, no substrate loop
    sketch = core(Sketch(), substrate=False)
    strip = (1.0, 0.5, 8.0, 1.0)
    for layer in ("tap", "li1", "met1"):
        sketch.put(layer, box(*strip))
    sketch.put("psdm", box(*grown(strip, IMPLANT)))
    for x in (2.0, 3.0, 4.0):
        for layer in ("licon1", "mcon"):
            sketch.put(layer, box(x, 0.665, x + CONTACT, 0.835))
    sketch.label("VSS", 4.5, 0.75)
    layouts["strip"] = sketch

    # metal1 strap from the substrate ring to the n-well ring
    sketch = core(Sketch())
    sketch.put("met1", box(15.5, 3.0, 17.75, 3.5))
    layouts["strap"] = sketch

    # both rings drawn, then the tap layer removed
    sketch = core(Sketch())
    sketch.layout.delete_layer(sketch.layout.find_layer(*LAYERS["tap"]))
    layouts["no_tap"] = sketch

    for name, sketch in layouts.items():
        sketch.save(folder, name)

    with open(os.path.join(folder, "garbled.gds"), "wb") as handle:
        handle.write(random.Random(7).randbytes(4096))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: draw_rings.py OUTDIR", file=sys.stderr)
        sys.exit(2)
    os.makedirs(sys.argv[1], exist_ok=True)
    draw(sys.argv[1])
