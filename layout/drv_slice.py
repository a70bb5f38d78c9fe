import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# KIT LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET5: (72, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET5: (72, 5)}

# CUTS: size, spacing, and the metal enclosure that the next layer up needs
LICON_SIZE, LICON_PITCH = 0.17, 0.34
MCON_SIZE, MCON_PITCH = 0.17, 0.36
VIA_SIZE, VIA_PITCH = 0.15, 0.32
VIA2_SIZE, VIA2_PITCH = 0.20, 0.40
VIA3_SIZE, VIA3_PITCH = 0.20, 0.40
VIA4_SIZE, VIA4_PITCH = 0.80, 1.60

# MOS GEOMETRY
# Contact 0.17, 0.08 to the gate, gate 0.15, 0.08 to the next contact
FINGER_PITCH = 0.48
DIFF_END = 0.06       # diffusion beyond the end contacts
GATE_END = 0.13       # poly beyond the diffusion
BAR_GAP = {"n": 0.11, "p": 0.155}   # diffusion to the gate bar; a pfet's bar contact keeps 0.11 off its p+ implant
BAR_HEIGHT = 0.33
STRIP = 0.26          # first metal over each source and drain, wide enough for a via

# RESISTOR HEADS, as the kit draws them
HEAD = 2.08           # poly beyond the body at each end
SLOT_WIDTH, SLOT_LENGTH, SLOT_PITCH = 0.19, 2.0, 0.71
RPM_MIN_WIDTH = 1.27

# The slice's legs, as in circuits/drv_slice.sp (pfet and nfet finger width and count, resistor width and length)
LEGS = [
    # name   pfet (w, nf)  nfet (w, nf)  resistor (w, l)
    ("base", (3.56, 10), (2.09, 4), (2.85, 4.96)),
    ("3", (3.49, 4), (1.64, 2), (1.41, 6.64)),
    ("2", (3.49, 2), (1.64, 1), (0.69, 6.56)),
    ("1", (3.49, 1), (0.90, 1), (0.69, 14.23)),
    ("0", (1.70, 1), (0.50, 1), (0.35, 13.86)),
]

# FLOORPLAN (um)
EDGE_TAP_X = 0.30     # tap stripes at both ends of the slice
TAP_WIDTH = 0.41
FIRST_COLUMN = 1.50
COLUMN_GAP = 0.80
NFET_Y = 0.60         # bottom of every nfet; its gate bar and strap sit below
LEG_STRAP = (2.90, 3.30)
PFET_Y = 3.50
NWELL_Y = 3.32
PTAP = (NFET_Y, 2.60)
NTAP = (3.60, 6.80)
VSS_RAIL = (0.60, 1.60)
VDD_RAIL = (3.50, 4.50)
LEG_ROUTE = 0.80      # third-metal width from each leg strap up to its resistor
RESISTOR_TOP = 27.00  # every resistor's pad end is level, under the pad bus

# The pad bus is 3 um of fifth metal: the kit's technology LEF allows 10.17 mA/um average at 90 C there, so it
# carries 30 mA against the 9 mA that a whole side passes at its pad end.
PAD_BUS_HEIGHT = 3.0
PAD_LANDING = 1.2     # a via4 needs 0.19 um of fourth metal round it


def snap(value):
    return round(value / GRID) * GRID


def diffusion_width(fingers):
    return 2 * DIFF_END + LICON_SIZE + fingers * FINGER_PITCH


class Slice:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("drv_slice")

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """As many cuts as fit in the box (x0, y0)-(x1, y1), centred in it; at least one."""
        columns = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-9)) + 1)
        rows = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        left, bottom = snap(left), snap(bottom)
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))

    def port(self, layer, name, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        text = TEXT[layer]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text[0], texttype=text[1]))

    # DEVICES
    def mos(self, kind, x0, y0, width, fingers, gate_bar):
        """Multi-finger MOS, diffusion from (x0, y0); sources on the even columns. Returns column centres and the strap."""
        x1 = x0 + diffusion_width(fingers)
        y1 = y0 + width
        self.box(DIFF, x0, y0, x1, y1)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

        # Sources and drains
        centres = [x0 + DIFF_END + LICON_SIZE / 2 + k * FINGER_PITCH for k in range(fingers + 1)]
        for cx in centres:
            self.cuts(LICON, LICON_SIZE, LICON_PITCH, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06)
            self.box(LI, cx - 0.085, y0 - 0.02, cx + 0.085, y1 + 0.02)
            self.cuts(MCON, MCON_SIZE, MCON_PITCH, cx - 0.085, y0 + 0.06, cx + 0.085, y1 - 0.06)

        # Gates, joined by a contacted poly bar on one side
        gates = [x0 + DIFF_END + LICON_SIZE + 0.08 + k * FINGER_PITCH for k in range(fingers)]
        if gate_bar == "below":
            bar = (y0 - BAR_GAP[kind] - BAR_HEIGHT, y0 - BAR_GAP[kind])
            poly = (bar[0], y1 + GATE_END)
        else:
            bar = (y1 + BAR_GAP[kind], y1 + BAR_GAP[kind] + BAR_HEIGHT)
            poly = (y0 - GATE_END, bar[1])
        for gx in gates:
            self.box(POLY, gx, poly[0], gx + 0.15, poly[1])
        bar_x = (gates[0] - 0.09, gates[-1] + 0.15 + 0.09)
        self.box(POLY, bar_x[0], bar[0], bar_x[1], bar[1])
        contact = (bar[0] + 0.08, bar[1] - 0.08)
        for gx in gates:
            cx = gx + 0.075
            self.box(LICON, cx - 0.085, contact[0], cx + 0.085, contact[1])
            self.box(MCON, cx - 0.085, contact[0], cx + 0.085, contact[1])
        self.box(LI, bar_x[0], contact[0], bar_x[1], contact[1])
        self.box(NPC, bar_x[0] - 0.02, bar[0] - 0.02, bar_x[1] + 0.02, bar[1] + 0.02)
        # A single finger's strap is widened to the first metal's minimum area
        reach = max(0, (0.5 - (bar_x[1] - bar_x[0])) / 2)
        strap = (bar_x[0] - reach, contact[0] - 0.03, bar_x[1] + reach, contact[1] + 0.03)
        self.box(MET1, *strap)
        return centres, strap

    def resistor(self, cx, top, width, length):
        """Kit poly resistor, body centred on cx, pad end of its poly at top. Returns the head boxes in first metal."""
        half = width / 2
        poly = (top - length - 2 * HEAD, top)
        body = (poly[0] + HEAD, top - HEAD)
        self.box(POLY, cx - half, poly[0], cx + half, poly[1])
        self.box(POLY_RES, cx - half, body[0], cx + half, body[1])
        self.box(PSDM, cx - half - 0.11, poly[0] - 0.11, cx + half + 0.11, poly[1] + 0.11)
        self.box(NPC, cx - half - 0.095, poly[0] - 0.095, cx + half + 0.095, poly[1] + 0.095)

        heads = []
        slots = max(1, round(width / SLOT_PITCH))
        for inner, outer in ((body[1], poly[1]), (body[0], poly[0])):
            sign = 1 if outer > inner else -1
            for k in range(slots):
                sx = cx + (k - (slots - 1) / 2) * SLOT_PITCH
                self.box(LICON, sx - SLOT_WIDTH / 2, inner, sx + SLOT_WIDTH / 2, inner + sign * SLOT_LENGTH)
            self.box(LI, cx - half, inner - sign * 0.08, cx + half, outer)
            metal = (cx - half + 0.05, inner - sign * 0.025, cx + half - 0.05, outer - sign * 0.06)
            self.box(MET1, *metal)
            self.cuts(MCON, MCON_SIZE, MCON_PITCH, metal[0] + 0.03, min(metal[1], metal[3]) + 0.06,
                      metal[2] - 0.03, max(metal[1], metal[3]) - 0.06)
            heads.append(metal)
        return heads

    def tap(self, kind, x0, y0, y1):
        x1 = x0 + TAP_WIDTH
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        cx = (x0 + x1) / 2
        self.cuts(LICON, LICON_SIZE, LICON_PITCH, cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1)
        self.box(LI, cx - 0.085, y0, cx + 0.085, y1)
        self.cuts(MCON, MCON_SIZE, MCON_PITCH, cx - 0.085, y0 + 0.1, cx + 0.085, y1 - 0.1)
        self.box(MET1, cx - STRIP / 2, y0, cx + STRIP / 2, y1)
        return cx

    # WIRING
    def vias_on_strip(self, cx, strip, rail):
        """First-to-second metal vias where a source strip crosses its supply rail."""
        y0, y1 = max(strip[0], rail[0]) + 0.09, min(strip[1], rail[1]) - 0.09
        self.cuts(VIA, VIA_SIZE, VIA_PITCH, cx - VIA_SIZE / 2, y0, cx + VIA_SIZE / 2, y1)

    def stack(self, cx, cy, lowest, highest, width=0.8, height=0.8):
        """Landing from metal `lowest` up to metal `highest` (1 to 4), each via filling the landing."""
        metals = {1: MET1, 2: MET2, 3: MET3, 4: MET4}
        cuts = {
            1: (VIA, VIA_SIZE, VIA_PITCH, 0.09),
            2: (VIA2, VIA2_SIZE, VIA2_PITCH, 0.1),
            3: (VIA3, VIA3_SIZE, VIA3_PITCH, 0.1),
        }
        x0, y0, x1, y1 = cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2
        for level in range(lowest, highest + 1):
            self.box(metals[level], x0, y0, x1, y1)
        for level in range(lowest, highest):
            layer, size, pitch, margin = cuts[level]
            self.cuts(layer, size, pitch, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def column_width(leg):
    _, (pw, pnf), (nw, nnf), (rw, _) = leg
    device = max(diffusion_width(pnf), diffusion_width(nnf))
    return max(device, rw + 0.4, RPM_MIN_WIDTH)


def build():
    layout = Slice()
    x = FIRST_COLUMN
    columns = []
    for leg in LEGS:
        width = column_width(leg)
        columns.append((leg, x, width))
        x += width + COLUMN_GAP
    right_tap = x - COLUMN_GAP + FIRST_COLUMN - EDGE_TAP_X - TAP_WIDTH
    cell_width = right_tap + TAP_WIDTH + EDGE_TAP_X

    # SUPPLY RAILS AND TAPS
    for tap_x in (EDGE_TAP_X, right_tap):
        layout.vias_on_strip(layout.tap("p", tap_x, *PTAP), PTAP, VSS_RAIL)
        layout.vias_on_strip(layout.tap("n", tap_x, *NTAP), NTAP, VDD_RAIL)
    layout.box(MET2, 0, VSS_RAIL[0], cell_width, VSS_RAIL[1])
    layout.box(MET2, 0, VDD_RAIL[0], cell_width, VDD_RAIL[1])
    layout.port(MET2, "vss", 0, VSS_RAIL[0], 0.6, VSS_RAIL[1])
    layout.port(MET2, "vdd", 0, VDD_RAIL[0], 0.6, VDD_RAIL[1])

    # LEGS
    pfet_top = 0
    pad_heads = []
    bodies = []
    for (name, (pw, pnf), (nw, nnf), (rw, rl)), x0, width in columns:
        cx = x0 + width / 2
        suffix = "_base" if name == "base" else name

        # Pull-down and pull-up switches, centred in the column
        n_columns, n_strap = layout.mos("n", cx - diffusion_width(nnf) / 2, NFET_Y, nw, nnf, "below")
        p_columns, p_strap = layout.mos("p", cx - diffusion_width(pnf) / 2, PFET_Y, pw, pnf, "above")
        pfet_top = max(pfet_top, PFET_Y + pw)
        layout.port(MET1, f"ngate{suffix}", *n_strap)
        layout.port(MET1, f"pgate{suffix}", *p_strap)

        # Sources to the rails, drains to the leg strap
        for k, sx in enumerate(n_columns):
            if k % 2 == 0:
                layout.box(MET1, sx - STRIP / 2, NFET_Y, sx + STRIP / 2, NFET_Y + nw)
                layout.vias_on_strip(sx, (NFET_Y, NFET_Y + nw), VSS_RAIL)
            else:
                layout.box(MET1, sx - STRIP / 2, NFET_Y, sx + STRIP / 2, LEG_STRAP[1])
        for k, sx in enumerate(p_columns):
            if k % 2 == 0:
                layout.box(MET1, sx - STRIP / 2, PFET_Y, sx + STRIP / 2, PFET_Y + pw)
                layout.vias_on_strip(sx, (PFET_Y, PFET_Y + pw), VDD_RAIL)
            else:
                layout.box(MET1, sx - STRIP / 2, LEG_STRAP[0], sx + STRIP / 2, PFET_Y + pw)
        drains = [sx for k, sx in enumerate(n_columns) if k % 2] + [sx for k, sx in enumerate(p_columns) if k % 2]
        strap_x = (min(drains + [cx - LEG_ROUTE / 2]) - STRIP / 2, max(drains + [cx + LEG_ROUTE / 2]) + STRIP / 2)
        layout.box(MET1, strap_x[0], LEG_STRAP[0], strap_x[1], LEG_STRAP[1])

        # Resistor, and the leg's third-metal route from its strap up to the resistor's lower head
        pad_head, leg_head = layout.resistor(cx, RESISTOR_TOP, rw, rl)
        leg_y = (leg_head[1] + leg_head[3]) / 2
        layout.stack(cx, (LEG_STRAP[0] + LEG_STRAP[1]) / 2, 1, 3, height=LEG_STRAP[1] - LEG_STRAP[0])
        layout.stack(cx, leg_y, 1, 3)
        layout.box(MET3, cx - LEG_ROUTE / 2, (LEG_STRAP[0] + LEG_STRAP[1]) / 2, cx + LEG_ROUTE / 2, leg_y)
        pad_heads.append((cx, pad_head))
        bodies.append((cx - rw / 2, RESISTOR_TOP - rl - 2 * HEAD, cx + rw / 2))

    # One p+ poly implant over every resistor, since separate ones would sit closer than their 0.84 um spacing
    layout.box(RPM, bodies[0][0] - 0.2, min(body[1] for body in bodies) - 0.2, bodies[-1][2] + 0.2, RESISTOR_TOP + 0.2)

    # PAD BUS
    # Each pad head climbs alone to the bus. Full-width bars on the lower metals under the bus added 2.5 fF of
    # pad capacitance per slice.
    pad_y = (pad_heads[0][1][1] + pad_heads[0][1][3]) / 2
    for cx, _ in pad_heads:
        layout.stack(cx, pad_y, 1, 4, width=PAD_LANDING, height=PAD_LANDING)
        layout.cuts(VIA4, VIA4_SIZE, VIA4_PITCH, cx - 0.4, pad_y - 0.4, cx + 0.4, pad_y + 0.4)
    layout.box(MET5, 0, pad_y - PAD_BUS_HEIGHT / 2, cell_width, pad_y + PAD_BUS_HEIGHT / 2)
    layout.port(MET5, "pad", 0, pad_y - PAD_BUS_HEIGHT / 2, 1.6, pad_y + PAD_BUS_HEIGHT / 2)

    # N-WELL over the pull-up row and its taps
    layout.box(NWELL, EDGE_TAP_X - 0.18, NWELL_Y, right_tap + TAP_WIDTH + 0.18, max(pfet_top, NTAP[1]) + 0.18)
    return layout


# PICTURE
SHOWN = [
    (NWELL, "#b8d8b8", "nwell"),
    (DIFF, "#6fbf73", "diffusion"),
    (TAP, "#2e7d32", "tap"),
    (POLY, "#d9534f", "poly"),
    (POLY_RES, "#8b1a1a", "resistor body"),
    (LI, "#8e7cc3", "local interconnect"),
    (MET1, "#4a90d9", "metal 1"),
    (MET2, "#e6a23c", "metal 2"),
    (MET3, "#17a2b8", "metal 3"),
    (MET5, "#7f7f7f", "metal 5 pad bus"),
]


def draw(cell, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(4.6, 5.6), dpi=110)
    for layer, colour, _ in SHOWN:
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor=colour, alpha=0.45, lw=0.3))
    for label in cell.get_labels(depth=0):
        axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"drv_slice, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for _, colour, name in SHOWN],
                fontsize=5, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the SST slice drv_slice.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "drv_slice.gds"))
    parser.add_argument("--png", help="also write a picture of the layout here")
    args = parser.parse_args(argv)

    layout = build()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(args.gds)
    if args.png:
        draw(layout.cell, args.png)


if __name__ == "__main__":
    main()
