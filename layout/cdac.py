# Differential CDAC with its switches

import os
import klayout.db as db

UNIT = 6.5

# Bridge at tt: Cu = 64.42 fF and the extracted C_par,LSB = 50.6 fF give
# Cb = (16 Cu + C_par,LSB) / 15 = (1030.6 + 50.6) / 15 = 72.08 fF. A 6.85 um
# square is 71.48 fF, and 0.63 fF of direct TOP to LSB coupling makes 72.11 fF.
BRIDGE = 6.85
PITCH = 12.0
OUTER = 15.0
X0, Y0 = 27.0, 56.0
AXIS = 122.0
OUT = "build/layout/cdac.gds"

# Core grid of one side, row 0 at the bottom, inside a ring of dummies. Each
# bit's units are placed in pairs about C0 at the centre. C4 is a single unit,
# so it sits on the vertical axis and its mirror place is a dummy. MSB units
# hold the rim so that TOP is wired along rows 0 and 4 only.
GRID = [
    ["7", "6", "7", "4", "7", "6", "7"],
    ["5", "3", "3", "2", "3", "3", "D"],
    ["T", "2", "1", "0", "1", "2", "B"],
    ["D", "3", "3", "2", "3", "3", "5"],
    ["7", "6", "7", "D", "7", "6", "7"],
]
ROWS, COLS = len(GRID), len(GRID[0])

# switch widths in um per bit: VREFP PMOS, VREFN NMOS, VCM NMOS
SWITCH = {bit: (u, u / 2, u) for bit, u in zip(range(8), (1, 2, 4, 8, 1, 2, 4, 8))}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cdac")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Side:
    def __init__(self, mirror):
        self.trans = db.DTrans(db.DTrans.M90, db.DVector(2 * AXIS, 0)) if mirror else db.DTrans()

    def rect(self, name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(self.trans * box(x1, y1, x2, y2))

    def place(self, cell, x, y):
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans * db.DTrans(db.DVector(x, y))))

    def label(self, name, text, x1, y1, x2, y2):
        number = LAYERS[name][0]
        shape = self.trans * box(x1, y1, x2, y2)
        top.shapes(layout.layer(number, 2)).insert(shape)
        for purpose in (2, 25):
            top.shapes(layout.layer(number, purpose)).insert(db.DText(text, db.DTrans(shape.center() - db.DPoint())))

    def via(self, lower, upper, x, y):
        """Stack of single vias from Metal<lower> to Metal<upper> centred at x, y."""
        for level in range(lower, upper):
            self.rect(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in range(lower, upper + 1):
            half = 0.145 if metal in (lower, upper) else 0.2
            self.rect(f"Metal{metal}", x - half, y - half, x + half, y + half)

    def topvia2(self, x, y):
        self.rect("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
        self.rect("TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
        self.rect("TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    def topvia(self, x, y):
        self.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.rect("Metal5", x - 0.41, y - 0.41, x + 0.41, y + 0.41)
        self.rect("TopMetal1", x - 0.67, y - 0.67, x + 0.67, y + 0.67)


def grid_x(column):
    if column < 0:
        return X0 - OUTER
    if column >= COLS:
        return X0 + PITCH * (COLS - 1) + OUTER
    return X0 + PITCH * column


def grid_y(row):
    if row < 0:
        return Y0 - OUTER
    if row >= ROWS:
        return Y0 + PITCH * (ROWS - 1) + OUTER
    return Y0 + PITCH * row


def top_net(kind):
    return {"D": "VCM", "T": "LSB", "B": "LSB", "0": "LSB", "1": "LSB", "2": "LSB", "3": "LSB"}.get(kind, "TOP")


unit_cell = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
bridge_cell = pcell("cmim", w=f"{BRIDGE}u", l=f"{BRIDGE}u")
mos_cells = {}


def mos(kind, width):
    key = (kind, width)
    if key not in mos_cells:
        mos_cells[key] = pcell(kind, w=f"{width}u", l="0.13u", ng=1)
    return mos_cells[key]


ntap = pcell("ntap1", w="1u", l="1u")
ptap = pcell("ptap1", w="1u", l="1u")

# vertical plan of the switch row and the buses
GATE_END = 0.0
CMG_BASE, CMG_STEP = 1.0, 0.8
DEVICE_Y = 9.0
RAILS = {"VSS": 18.0, "VDD": 19.6, "VREFN": 21.2, "VCM": 22.8, "VREFP": 24.4}
BAR_Y = 26.5
BUS_BASE, BUS_STEP = 28.0, 0.9
LEFT, RIGHT = 0.5, 2 * AXIS - 0.5
TOP_EDGE = grid_y(ROWS) + 7.0

# bit order of the switch groups, one per channel beside a core column
CHANNELS = [X0 - OUTER / 2] + [grid_x(c) + PITCH / 2 for c in range(COLS - 1)] + [grid_x(COLS - 1) + OUTER / 2]
GROUP_BITS = [7, 6, 5, 4, 3, 2, 1, 0]


def draw_side(mirror, top_name, gate_names):
    side = Side(mirror)
    positions = [(r, c) for r in range(-1, ROWS + 1) for c in range(-1, COLS + 1)]
    kind_at = {(r, c): GRID[r][c] if 0 <= r < ROWS and 0 <= c < COLS else "D" for r, c in positions}

    # Place the units, bridge and dummies
    for (r, c), kind in kind_at.items():
        size = BRIDGE if kind == "B" else UNIT
        side.place(bridge_cell if kind == "B" else unit_cell, grid_x(c) - size / 2, grid_y(r) - size / 2)

    # Tie each dummy's top plate to the VCM plane through an ear
    for (r, c), kind in kind_at.items():
        if kind != "D":
            continue
        x, y = grid_x(c), grid_y(r)
        if 0 <= r < ROWS and 0 <= c < COLS:
            dx, dy = {(1, 6): (-1, 0), (3, 0): (1, 0), (4, 3): (0, -1)}[(r, c)]
        else:
            dx = -1 if c < 0 else 1 if c >= COLS else 0
            dy = -1 if r < 0 else 1 if r >= ROWS else 0
            if dx and dy:
                dy = 0
        side.rect("TopMetal1", x - 0.82 + min(dx, 0) * 5.0, y - 0.82 + min(dy, 0) * 5.0,
                  x + 0.82 + max(dx, 0) * 5.0, y + 0.82 + max(dy, 0) * 5.0)
        side.topvia(x + dx * 4.3, y + dy * 4.3)

    # Join neighbouring LSB plates, shield TOP plates from LSB plates
    core = [(r, c) for r in range(ROWS) for c in range(COLS)]
    for r, c in core:
        for nr, nc in ((r, c + 1), (r + 1, c)):
            if nr >= ROWS or nc >= COLS:
                continue
            nets = {top_net(GRID[r][c]), top_net(GRID[nr][nc])}
            x, y, nx, ny = grid_x(c), grid_y(r), grid_x(nc), grid_y(nr)
            if nets == {"LSB"}:
                side.rect("TopMetal1", x - 1.0 * (nr != r), y - 1.0 * (nc != c), nx + 1.0 * (nr != r), ny + 1.0 * (nc != c))
            elif nets == {"TOP", "LSB"}:
                mx, my = (x + nx) / 2, (y + ny) / 2
                reach = PITCH / 2 + 0.82
                if nr == r:
                    side.rect("TopMetal1", mx - 0.82, my - reach, mx + 0.82, my + reach)
                else:
                    side.rect("TopMetal1", mx - reach, my - 0.82, mx + reach, my + 0.82)
                side.topvia(mx, my)

    # TOP in TopMetal2: along rows 0 and 4, up the right outer channel
    for r, c in core:
        if top_net(GRID[r][c]) == "TOP":
            side.topvia2(grid_x(c), grid_y(r))
    left, right = grid_x(0), grid_x(COLS - 1)
    bottom, upper = grid_y(0), grid_y(ROWS - 1)
    link_x = right + 9.07
    middle = grid_y(2)
    paths = [(left, bottom, right, bottom), (left, upper, right, upper), (left, bottom, left, grid_y(1)),
             (right, grid_y(3), right, upper), (right, bottom, link_x, bottom), (link_x, bottom, link_x, grid_y(3)),
             (right, grid_y(3), link_x, grid_y(3))]
    for px1, py1, px2, py2 in paths:
        side.rect("TopMetal2", px1 - 1.0, py1 - 1.0, px2 + 1.0, py2 + 1.0)

    # Shield the bridge from the link
    shield_x = right + 5.61
    side.rect("TopMetal1", shield_x - 0.82, middle - PITCH / 2 - 0.82, shield_x + 0.82, middle + PITCH / 2 + 0.82)
    side.topvia(shield_x, middle + 4.0)

    # Bridge bottom plate to the link
    side.rect("Metal5", right, middle - 1.0, link_x + 1.0, middle + 1.0)
    side.rect("TopVia1", link_x - 0.21, middle - 0.21, link_x + 0.21, middle + 0.21)
    side.topvia2(link_x, middle)

    # TOP out through the top dummy row
    exit_x = grid_x(3) + PITCH / 2
    side.rect("TopMetal2", exit_x - 1.0, upper, exit_x + 1.0, TOP_EDGE)
    side.label("TopMetal2", top_name, exit_x - 1.0, TOP_EDGE - 2.0, exit_x + 1.0, TOP_EDGE)

    # VCM shield plane in Metal5 around the active units
    frame = db.Region(box(grid_x(-1) - 7.0, grid_y(-1) - 5.0, grid_x(COLS) + 5.0, grid_y(ROWS) + 5.0).to_itype(layout.dbu))
    keep_out = db.Region()
    for (r, c), kind in kind_at.items():
        if kind in "DT":
            continue
        half = (BRIDGE if kind == "B" else UNIT) / 2 + 0.6 + 0.7
        keep_out.insert(box(grid_x(c) - half, grid_y(r) - half, grid_x(c) + half, grid_y(r) + half).to_itype(layout.dbu))
    keep_out.insert(box(right, middle - 1.7, link_x + 1.7, middle + 1.7).to_itype(layout.dbu))
    # No track runs under the link, so the plane is cut away there
    keep_out.insert(box(link_x - 3.0, bottom + 1.0, link_x + 3.0, grid_y(3) - 1.0).to_itype(layout.dbu))
    plane = frame - keep_out
    top.shapes(layer["Metal5"]).insert(plane.transformed(side.trans.to_itype(layout.dbu)))

    # Bottom plates: Metal4 tracks down each column to the bit buses
    bus_y = {bit: BUS_BASE + BUS_STEP * index for index, bit in enumerate(GROUP_BITS)}
    bus_ends = {bit: [CHANNELS[GROUP_BITS.index(bit)]] for bit in range(8)}
    for c in range(COLS):
        bits = sorted({int(GRID[r][c]) for r in range(ROWS) if GRID[r][c].isdigit()})
        x = grid_x(c)
        for index, bit in enumerate(bits):
            tx = x + (-2.8, 2.8, -1.9)[index]
            rows = [r for r in range(ROWS) if GRID[r][c] == str(bit)]
            high = grid_y(max(rows)) - 3.35
            bridge_rows = [r for r in range(max(rows)) if GRID[r][c] == "B"]
            if bridge_rows:
                # Step aside into the channel, because the bridge's bottom plate is TOP
                cx = x - PITCH / 2 + (0.39, -0.51)[index]
                upper_jog = grid_y(bridge_rows[0] + 1) - (5.3, 6.5)[index]
                lower_jog = grid_y(bridge_rows[0]) - (5.3, 6.5)[index]
                for y in (upper_jog, lower_jog):
                    side.rect("Metal3", cx - 0.2, y - 0.2, tx + 0.2, y + 0.2)
                    side.via(3, 4, tx, y)
                    side.via(3, 4, cx, y)
                side.rect("Metal4", tx - 0.2, upper_jog, tx + 0.2, high)
                side.rect("Metal4", cx - 0.2, lower_jog, cx + 0.2, upper_jog)
                high = lower_jog
            side.rect("Metal4", tx - 0.2, bus_y[bit] - 0.2, tx + 0.2, high)
            for r in rows:
                side.rect("Via4", tx - 0.095, grid_y(r) - 3.645, tx + 0.095, grid_y(r) - 3.455)
            side.via(3, 4, tx, bus_y[bit])
            bus_ends[bit].append(tx)
    for bit, xs in bus_ends.items():
        side.rect("Metal3", min(xs) - 0.2, bus_y[bit] - 0.2, max(xs) + 0.2, bus_y[bit] + 0.2)

    # Switch groups: ntap, VREFP PMOS, VREFN NMOS, ptap, VCM NMOS
    for channel_x, bit in zip(CHANNELS, GROUP_BITS):
        gx = channel_x - 4.0
        wp, wn, wc = SWITCH[bit]
        devices = [("pmos", gx + 1.5, wp, "VREFP", gate_names["P"] + str(bit)),
                   ("nmos", gx + 3.6, wn, "VREFN", gate_names["N"] + str(bit)),
                   ("nmos", gx + 6.5, wc, "VCM", "CMG" + str(bit))]
        side.place(ntap, gx, DEVICE_Y)
        side.place(ptap, gx + 5.0, DEVICE_Y)
        side.rect("NWell", gx - 0.31, DEVICE_Y - 0.31, gx + 2.62, DEVICE_Y + max(wp, 1.0) + 0.31)
        for tap_x, rail in ((gx + 0.5, "VDD"), (gx + 5.5, "VSS")):
            side.via(1, 2, tap_x, DEVICE_Y + 0.5)
            side.rect("Metal2", tap_x - 0.145, DEVICE_Y + 0.5, tap_x + 0.145, RAILS[rail] + 0.5)
            side.via(2, 3, tap_x, RAILS[rail] + 0.5)
        drains = []
        for kind, dx, width, rail, gate in devices:
            side.place(mos(kind, width), dx, DEVICE_Y)
            mid = DEVICE_Y + width / 2
            for strip in (0.15, 0.66):
                side.rect("Metal1", dx + strip - 0.145, mid - 0.195, dx + strip + 0.145, mid + 0.195)
                side.via(1, 2, dx + strip, mid)
            source, drain = dx + 0.15, dx + 0.66
            side.rect("Metal2", source - 0.145, mid, source + 0.145, RAILS[rail] + 0.5)
            side.via(2, 3, source, RAILS[rail] + 0.5)
            side.rect("Metal2", drain - 0.145, mid, drain + 0.145, BAR_Y)
            side.via(2, 4, drain, BAR_Y)
            drains.append(drain)

            # gate contact below the device
            gate_x = dx + 0.405
            side.rect("GatPoly", gate_x - 0.065, DEVICE_Y - 0.62, gate_x + 0.065, DEVICE_Y - 0.1)
            side.rect("GatPoly", gate_x - 0.15, DEVICE_Y - 0.62, gate_x + 0.15, DEVICE_Y - 0.32)
            side.rect("Cont", gate_x - 0.08, DEVICE_Y - 0.55, gate_x + 0.08, DEVICE_Y - 0.39)
            side.rect("Metal1", gate_x - 0.18, DEVICE_Y - 0.65, gate_x + 0.18, DEVICE_Y - 0.29)
            side.via(1, 2, gate_x, DEVICE_Y - 0.47)
            if gate.startswith("CMG"):
                line_y = CMG_BASE + CMG_STEP * bit
                side.rect("Metal2", gate_x - 0.145, line_y - 0.145, gate_x + 0.145, DEVICE_Y - 0.47)
                side.via(2, 3, gate_x, line_y)
            else:
                side.rect("Metal2", gate_x - 0.145, GATE_END, gate_x + 0.145, DEVICE_Y - 0.47)
                side.label("Metal2", gate, gate_x - 0.145, GATE_END, gate_x + 0.145, GATE_END + 0.6)
        side.rect("Metal4", min(drains) - 0.25, BAR_Y - 0.25, max(drains) + 0.25, BAR_Y + 0.25)
        side.rect("Metal4", channel_x - 0.2, BAR_Y, channel_x + 0.2, bus_y[bit])
        side.via(3, 4, channel_x, bus_y[bit])

    # VCM rail up to the shield plane
    strap_x = grid_x(-1) - 6.0
    side.rect("Metal4", strap_x - 0.5, RAILS["VCM"], strap_x + 0.5, grid_y(-1))
    for dy in (0.25, 0.75):
        side.via(3, 4, strap_x, RAILS["VCM"] + dy)
        side.rect("Via4", strap_x - 0.095, grid_y(-1) - 0.6 - dy, strap_x + 0.095, grid_y(-1) - 0.41 - dy)


draw_side(False, "TOPP", {"P": "UPB", "N": "DN"})
draw_side(True, "TOPN", {"P": "DNB", "N": "UP"})

# Rails and CMG lines across both sides
whole = Side(False)
for name, y in RAILS.items():
    whole.rect("Metal3", LEFT, y, RIGHT, y + 1.0)
    whole.label("Metal3", name, LEFT, y, LEFT + 1.0, y + 1.0)
for bit in range(8):
    y = CMG_BASE + CMG_STEP * bit
    x1 = CHANNELS[GROUP_BITS.index(bit)] - 4.0 + 6.5 + 0.405
    whole.rect("Metal3", x1 - 0.2, y - 0.2, 2 * AXIS - x1 + 0.2, y + 0.2)
    whole.label("Metal3", f"CMG{bit}", x1 - 0.2, y - 0.2, x1 + 0.4, y + 0.2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}")
