import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (CHANNEL_EDGE, COLUMN, DRAIN_BAND, GATE_BAND, PAD, POLY_PAD, RAIL_CLEARANCE,  # noqa: E402
                    TAP_LENGTH, TRACK_PITCH, TRACK_WIDTH, Drawing, grid, thin)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
CUT = {"Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190, "TopVia1": 420}
LANDING = {"Metal1": 310, "Metal2": 400, "Metal3": 400, "Metal4": 400, "Metal5": 620, "TopMetal1": 1640}
RAILS = {"pmos": "VDD", "nmos": "VSS"}

# SIZES
# width (um), length (um), fingers
MSW = (64, 0.13, 32)   # XMSW
CT = (4, 2.4, 1)       # XCT

# MOS ROWS
# name, width (um), length (um), fingers, net of the even columns, net of the odd columns, gate net,
# x in um (None: after the last), options. A gate on the rail net is tied to the rail beyond the
# far edge of the active, through contacts on the listed columns. A net in "outer" takes the
# band on the rail side and reaches the channel by a Metal2 strap across the device.
# The ramp source sits in one diffusion between a shorted dummy and the drain dummies, so that
# every MPS finger has a finger beside it and BANK sees the same drains as RAMP. XCT follows
# the drain dummies, its gate on BANK and its channel on VDD.
PMOS = [
    ("XMIP", 0.6, 0.13, 1, "VDD", "ENB", "EN", -16.8, {}),
    ("XMGP", 0.6, 0.13, 1, "VDD", "RNGB", "RANGE", None, {}),
    ("dummy", 8, 2, 4, "VDD", "VDD", "VDD", -9.52, {"ties": (0, 2)}),
    ("XMPS", 8, 2, 4, "VDD", "RAMP", "VBP", 0, {"pin": 5.04, "gate_pin": 3.36}),
    ("XDS1", 8, 2, 4, "VDD", "BANK", "VDD", 9.52, {"ties": (2, 4), "pin": 14.28}),
    ("XDS2", 8, 2, 4, "VDD", "BANK", "VDD", 19.04, {"ties": (0, 2, 4), "pin": 23.52}),
    ("XDS3", 8, 2, 4, "VDD", "BANK", "VDD", 28.56, {"ties": (0, 2, 4), "pin": 33.6}),
    ("XCT", *CT, "VDD", "VDD", "BANK", None, {}),
]
# XMSW keeps RAMP on its inner columns and gives BANK the ends, since RAMP's junction loads the
# ramp in both ranges. An even finger count leaves RAMP one column fewer than BANK.
NMOS = [
    ("XMIN", 0.3, 0.13, 1, "VSS", "ENB", "EN", -16.0, {}),
    ("XMGN", 0.3, 0.13, 1, "VSS", "RNGB", "RANGE", None, {}),
    ("XMBG", 0.3, 0.13, 1, "VSS", "BANK", "RNGB", None, {}),
    ("XDE3", 0.5, 0.13, 1, "VSS", "BANK", "VSS", None, {"ties": (0,)}),
    ("XDR3", 2, 0.13, 1, "VSS", "BANK", "VSS", None, {"ties": (0,)}),
    ("XDE1", 0.5, 0.13, 1, "VSS", "BANK", "VSS", None, {"ties": (0,)}),
    ("XMNE", 0.5, 0.13, 1, "VSS", "RAMP", "ENB", None, {}),
    ("XDE2", 0.5, 0.13, 1, "VSS", "BANK", "VSS", None, {"ties": (0,)}),
    ("XDR1", 2, 0.13, 1, "VSS", "BANK", "VSS", None, {"ties": (0,)}),
    ("XMNR", 2, 0.13, 1, "VSS", "RAMP", "RST", None, {}),
    ("XDR2", 2, 0.13, 1, "VSS", "BANK", "VSS", None, {"ties": (0,)}),
    ("XMSW", *MSW, "BANK", "RAMP", "RANGE", None, {"outer": "BANK"}),
    ("XDG1", 1, 2, 1, "VSS", "VSS", "BANK", None, {}),
    ("XDG2", 1, 2, 1, "VSS", "VSS", "BANK", None, {}),
    ("XDG3", 1, 2, 1, "VSS", "VSS", "BANK", None, {}),
]
PORTS = ["EN", "RST", "RANGE", "VBP", "RAMP"]

# CHANNEL
# Metal1 track of each net, counted from the NMOS side. RAMP and BANK keep a track between them,
# and RAMP runs nearest the PMOS row, so that no BANK line crosses RAMP on its way to its track.
# Their coupling would load RAMP in the 32 MHz range alone.
TRACKS = {"EN": 0, "RANGE": 0, "RNGB": 1, "BANK": 1, "RST": 2, "VBP": 2, "ENB": 3, "RAMP": 3}
GAP = 300

# CAPACITOR ARRAY
# Twelve units of 7 x 6.5 um in four columns of three, inside a ring of dummy units whose plates
# both sit on VSS. Each column is one net with its own TopMetal1 bus in a channel beside it, so
# BANK's three columns repeat RAMP's wiring three times. RAMP takes the first column with its bus
# beside the dummies, and the BANK buses lie on the far side of their columns, so no BANK metal
# runs next to RAMP. The channels hold a bus and its spacing to the plates on both sides.
UNIT = (7000, 6500)
PITCH = (UNIT[0] + 4760, UNIT[1] + 1440)  # plates 0.1 um inside the MIM, 1.64 um apart (TM1.b)
COLUMNS, ROWS = 6, 5
GROUPS = {1: ("RAMP", -1), 2: ("BANK", 1), 3: ("BANK", 1), 4: ("BANK", 1)}  # net, side of the bus
SPREAD = 3000      # wider outer channels, so RAMP's bus sees no more VSS plate than a BANK bus
MARGIN = 2500      # VSS plane beyond the outer units
ISLAND = 1310      # from the plane's edge to the centre of a bus's landing


class Ramp(Drawing):
    def box(self, layer, x1, y1, x2, y2):
        shape = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def stack(self, x, y, low, high):
        layers = STACK[STACK.index(low):STACK.index(high) + 1]
        for layer in layers:
            self.square(layer, x, y, CUT.get(layer) or LANDING[layer])


class Row:
    """MOS of one kind, with its drain and gate bands towards the channel and its rail beyond."""

    def __init__(self, drawing, kind, devices, edge, toward):
        self.drawing, self.kind, self.edge, self.toward = drawing, kind, edge, toward
        self.rail_net = RAILS[kind]
        self.depth = max(grid(width * 1000 / fingers) for _, width, _, fingers, *_ in devices)
        self.outer_band = (-self.depth - 470, -self.depth - 180)
        self.rail_edge = self.outer_band[0] - RAIL_CLEARANCE
        self.taken, self.rail_columns, self.bars, self.placed = set(), [], [], []
        self.pins = []  # (net, x, y)
        x = 0
        for name, width, length, fingers, even, odd, gate, at, options in devices:
            x = grid(at * 1000) if at is not None else x
            self.placed.append(self.device(name, width, length, fingers, even, odd, gate, x, options))
            x = self.placed[-1]["right"] + GAP
        self.left = min(device["left"] for device in self.placed)
        self.right = max(device["right"] for device in self.placed)
        self.check_bars()

    def y(self, u):
        return self.edge + self.toward * u

    def rect(self, layer, x1, x2, u1, u2):
        self.drawing.box(layer, x1, self.y(u1), x2, self.y(u2))

    def column(self, at_least):
        offset = 0 if self.kind == "pmos" else COLUMN
        x = offset + 2 * COLUMN * -(-(at_least - offset) // (2 * COLUMN))
        while x in self.taken:
            x += 2 * COLUMN
        self.taken.add(x)
        return x

    def exact(self, at):
        x = grid(at * 1000)
        offset = 0 if self.kind == "pmos" else COLUMN
        if (x - offset) % (2 * COLUMN) or x in self.taken:
            raise ValueError(f"{self.kind} pin at {at} um is off its grid or taken")
        self.taken.add(x)
        return x

    def pin(self, net, x, u):
        self.drawing.square("Via1", x, self.y(u), 190)
        self.pins.append((net, x, self.y(u)))

    def device(self, name, width, length, fingers, even, odd, gate, x0, options):
        finger = grid(width * 1000 / fingers)
        if finger * fingers != grid(width * 1000, 1):
            raise ValueError(f"{name}: {width} um does not split into {fingers} fingers on the 10 nm grid")
        pitch = grid(length * 1000, 1) + 380
        gate_length = grid(length * 1000, 1)
        columns = [x0 + 150 + pitch * k for k in range(fingers + 1)]
        gates = [x0 + 340 + pitch * k for k in range(fingers)]
        nets = [even if k % 2 == 0 else odd for k in range(fingers + 1)]
        self.drawing.pcell(self.kind, x0, self.edge - finger if self.toward > 0 else self.edge,
                           w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        left, right = x0, x0 + 300 + pitch * fingers

        # gate: fingers joined in the gate band, or tied to the rail beyond the far edge
        if gate == self.rail_net:
            ties = [columns[k] for k in options["ties"]]
            start, end = min(gates[0], ties[0] - 150), max(gates[-1] + gate_length, ties[-1] + 150)
            self.rect("GatPoly", start, end, -finger - 110, -finger - 410)
            for x in ties:
                self.rect("Cont", x - 80, x + 80, -finger - 180, -finger - 340)
            self.bars.append(("GatPoly", start, end, "rail"))
        else:
            x_gate = self.exact(options["gate_pin"]) if "gate_pin" in options else self.column(x0 + 40)
            for x in gates:
                self.rect("GatPoly", x, x + gate_length, 0, POLY_PAD[0])
            start, end = min(gates[0], x_gate - 150), max(gates[-1] + gate_length, x_gate + 150)
            self.rect("GatPoly", start, end, *POLY_PAD)
            contact = sum(GATE_BAND) // 2
            self.rect("Cont", x_gate - 80, x_gate + 80, contact - 80, contact + 80)
            self.rect("Metal1", x_gate - PAD, x_gate + PAD, *GATE_BAND)
            self.pin(gate, x_gate, contact)
            self.bars.append(("GatPoly", start, end, "gate"))
            self.bars.append(("Metal1", x_gate - PAD, x_gate + PAD, "gate"))
            left, right = min(left, start), max(right, end, x_gate + PAD)

        # columns: to the rail, to the drain band, or to the outer band and a strap
        for net in dict.fromkeys(nets):
            xs = [x for x, at in zip(columns, nets) if at == net]
            if net == self.rail_net:
                self.rail_columns += [(x, -finger) for x in xs]
                continue
            outer = net == options.get("outer")
            band = thin(self.outer_band) if outer else thin(DRAIN_BAND)
            for x in xs:
                if outer:
                    self.rect("Metal1", x - 80, x + 80, -finger, band[0])
                else:
                    self.rect("Metal1", x - 80, x + 80, 0, band[1])
            x_pin = self.exact(options["pin"]) if "pin" in options else self.column(xs[0] - 15)
            start, end = min(xs[0] - PAD, x_pin - 145), max(xs[-1] + PAD, x_pin + 145)
            self.rect("Metal1", start, end, *band)
            self.pin(net, x_pin, sum(band) // 2)
            self.bars.append(("outer" if outer else "drain", start, end, net))
            right = max(right, end)
        return {"name": name, "left": left, "right": right}

    def check_bars(self):
        for kind in ("drain", "outer", "GatPoly", "Metal1"):
            spans = sorted(bar[1:] for bar in self.bars if bar[0] == kind)
            for first, second in zip(spans, spans[1:]):
                if second[0] - first[1] < 180 and not (first[2] == second[2] == "rail"):
                    raise ValueError(f"{self.kind} {kind} bars too close near x = {first[1] / 1000} um")

    def rail(self, left, right):
        height = TAP_LENGTH[self.kind]
        near, far = self.rail_edge, self.rail_edge - height
        for x, u in self.rail_columns:
            self.rect("Metal1", x - 80, x + 80, u, near)
        self.rect("Metal1", left, right, far, near)
        self.drawing.rail_y[self.rail_net] = self.y((near + far) // 2)
        tap = "ntap1" if self.kind == "pmos" else "ptap1"
        self.drawing.pcell(tap, left, min(self.y(near), self.y(far)), w=f"{(right - left) / 1000:g}u",
                           l=f"{height / 1000:g}u")
        if self.kind == "pmos":
            self.drawing.box("pSD", self.left - 180, self.y(300), self.right + 180, self.y(-self.depth - 300))
            self.drawing.box("NWell", left - 240, self.y(310), right + 240, self.y(far - 240))


def spans(pins):
    ends = {}
    for net, x, _ in pins:
        low, high = ends.get(net, (x, x))
        ends[net] = (min(low, x), max(high, x))
    return ends


def channel(drawing, rows, index, spans):
    for net, (low, high) in spans.items():
        # A track with one pin is lengthened to the Metal1 minimum area.
        low, high = min(low, (low + high) // 2 - 110), max(high, (low + high) // 2 + 110)
        y = CHANNEL_EDGE + TRACK_WIDTH // 2 + index[net] * TRACK_PITCH
        drawing.track_y[net] = y
        drawing.track_ends[net] = (low - 145, high + 145)
        drawing.box("Metal1", low - 145, y - TRACK_WIDTH // 2, high + 145, y + TRACK_WIDTH // 2)
    for row in rows:
        for net, x, y in row.pins:
            end = drawing.track_y[net]
            drawing.square("Via1", x, end, 190)
            drawing.box("Metal2", x - 100, y - row.toward * 145, x + 100, end + row.toward * 145)


def array(drawing, x0, y0):
    """Unit array with its lower left unit's MIM at (x0, y0); returns the buses' landings."""
    width, height = UNIT
    plates = {}
    for c in range(COLUMNS):
        for r in range(ROWS):
            x, y = x0 + c * PITCH[0] + SPREAD * ((c == COLUMNS - 1) - (c == 0)), y0 + (ROWS - 1 - r) * PITCH[1]
            drawing.pcell("cmim", x, y, w=f"{width / 1000:g}u", l=f"{height / 1000:g}u")
            plates[c, r] = (x, y)

    # dummy ring, top plates tied to the VSS plane outside the array
    outside = {"left": (-1, 0), "right": (1, 0), "up": (0, 1), "down": (0, -1)}
    for (c, r), (x, y) in plates.items():
        if 1 <= c <= COLUMNS - 2 and 1 <= r <= ROWS - 2:
            continue
        side = "left" if c == 0 else "right" if c == COLUMNS - 1 else "up" if r == 0 else "down"
        dx, dy = outside[side]
        cx, cy = x + width // 2, y + height // 2
        reach = (width // 2 + 1410) if dx else (height // 2 + 1410)
        tx, ty = cx + dx * reach, cy + dy * reach
        if dx:
            drawing.box("TopMetal1", cx, cy - 820, tx + dx * 630, cy + 820)
        else:
            drawing.box("TopMetal1", cx - 820, cy, cx + 820, ty + dy * 630)
        drawing.square("TopVia1", tx, ty, 420)

    # buses in the channels, with a stub from each unit to its own
    bottom = y0 - MARGIN - ISLAND
    landings = []
    for c, (net, side) in GROUPS.items():
        cx = x0 + c * PITCH[0] + width // 2
        bx = cx + side * PITCH[0] // 2
        top = y0 + (ROWS - 2) * PITCH[1] + height - 420
        drawing.box("TopMetal1", bx - 820, bottom - 820, bx + 820, top)
        for r in range(1, ROWS - 1):
            cy = plates[c, r][1] + height // 2
            drawing.box("TopMetal1", cx, cy - 1000, bx, cy + 1000)
        landings.append((net, bx, bottom))

    # VSS plane under every unit
    right = x0 + (COLUMNS - 1) * PITCH[0] + SPREAD + width + MARGIN
    top = y0 + (ROWS - 1) * PITCH[1] + height + MARGIN
    drawing.box("Metal5", x0 - SPREAD - MARGIN, y0 - MARGIN, right, top)
    for net, bx, by in landings:
        drawing.stack(bx, by, "Metal3", "TopMetal1")
    return landings, (x0 - SPREAD - MARGIN, y0 - MARGIN, right, top)


drawing = Ramp("fc_ramp")
nmos = Row(drawing, "nmos", NMOS, 0, +1)
# The channel is laid out once the pins are known, so the PMOS row is placed in two passes.
probe = Row(Ramp("probe"), "pmos", PMOS, 10 ** 6, -1)
extent = spans(nmos.pins + [(net, x, 0) for net, x, _ in probe.pins])
for net, (low, high) in extent.items():
    for other, (start, end) in extent.items():
        if net < other and TRACKS[net] == TRACKS[other] and start - high < 470 and low - end < 470:
            raise ValueError(f"{net} and {other} meet on track {TRACKS[net]}")
count = max(TRACKS.values()) + 1
pmos = Row(drawing, "pmos", PMOS, 2 * CHANNEL_EDGE + (count - 1) * TRACK_PITCH + TRACK_WIDTH, -1)
channel(drawing, [nmos, pmos], TRACKS, extent)

# ARRAY
# The RAMP bus lands on the MPS drain pin, the BANK buses on the drain pins of the dummies. The
# BANK drops step down one jog level each, so that no drop crosses another.
ramp_pin = next(x for net, x, _ in pmos.pins if net == "RAMP")
x0 = ramp_pin - PITCH[0] - UNIT[0] // 2 + PITCH[0] // 2
pmos_top = pmos.y(pmos.rail_edge - TAP_LENGTH["pmos"] - 240)
y0 = pmos_top + 2000 + MARGIN + ISLAND + 2400
landings, plane = array(drawing, x0, y0)

left = min(plane[0], nmos.left - 400, pmos.left - 400)
right = max(plane[2], nmos.right + 400, pmos.right + 400)
nmos.rail(left, right)
pmos.rail(left, right)

drain_pins = sorted((x, y) for net, x, y in pmos.pins if net in ("RAMP", "BANK") and y != pmos.y(795))
for step, ((net, bx, by), (px, py)) in enumerate(zip(landings, drain_pins)):
    if next(name for name, x, y in pmos.pins if (x, y) == (px, py)) != net:
        raise ValueError(f"the {net} bus at x = {bx / 1000} um meets a pin of another net")
    jog = by - 600 * (step + 1)
    drawing.box("Metal3", bx - 100, by, bx + 100, jog - 100)
    drawing.box("Metal3", min(bx, px) - 100, jog - 100, max(bx, px) + 100, jog + 100)
    drawing.box("Metal3", px - 100, jog, px + 100, py - 145)
    drawing.square("Via2", px, py, 190)

# VSS PLANE TO THE RAIL
# A Metal4 line at the left edge takes the plane down to the NMOS rail.
x_vss = plane[0] + 600
y_rail = drawing.rail_y["VSS"]
drawing.box("Metal4", x_vss - 200, y_rail - 200, x_vss + 200, plane[1] + 800)
drawing.square("Via4", x_vss, plane[1] + 500, 190)
drawing.stack(x_vss, y_rail, "Metal1", "Metal4")

drawing.bounds = (left, right)
drawing.label_ports(PORTS)
drawing.write("build/gds/fc_ramp.gds")
