import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0),
}

# GEOMETRY (nm)
# Heights in a row are taken from the active edge that faces the channel, positive towards
# the channel, so that one set of numbers serves both rows.
FINGER_PITCH = 510      # contact column pitch of the kit's nmos and pmos
DRAIN_BAND = (180, 470)
GATE_BAND = (650, 940)  # Metal1 pad over the gate contact
POLY_PAD = (645, 945)
CHANNEL_EDGE = 1120     # lower edge of the first track
TRACK_PITCH = 400
TRACK_WIDTH = 210
VIA = 190
PAD = 160               # half width of a gate pad
COLUMN = 420            # Metal2 vertical grid
GAP = 300               # between devices
RAIL_CLEARANCE = 220    # M1.e: the rails are wider than 0.3 um
TAP_LENGTH = {"pmos": 1000, "nmos": 500}  # an ntap1 under 1 um gives an nBuLay that fails NBL.a
RAILS = {"pmos": "VDD", "nmos": "VSS"}


def thin(band):
    # A bar of 210 nm takes a via without a pad, so no notch forms beside the columns.
    middle = sum(band) // 2
    return middle - 105, middle + 105


def grid(value, step=10):
    return int(round(value / step)) * step


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name
        self.verticals = []  # (row, net, x, y of the pad, direction of the channel)
        self.track_y, self.track_ends, self.rail_y = {}, {}, {}

    # SHAPES
    def rect(self, layer, x1, y1, x2, y2):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def via(self, x, y):
        half = VIA // 2
        self.rect("Via1", x - half, y - half, x + half, y + half)

    def pcell(self, kind, x, y, **params):
        cell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev: KLAYOUT_PATH must hold the kit's klayout folder")
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

    # ROWS
    def rows(self, pmos, nmos, local, tracks):
        self.tracks = tracks
        for net, index in tracks.items():
            self.track_y[net] = CHANNEL_EDGE + TRACK_WIDTH // 2 + grid(index * TRACK_PITCH)
        pmos_edge = 2 * CHANNEL_EDGE + grid(max(tracks.values()) * TRACK_PITCH) + TRACK_WIDTH

        rows = [Row(self, "pmos", pmos, pmos_edge, -1, local), Row(self, "nmos", nmos, 0, +1, local)]
        left = min(row.left for row in rows) - 400
        right = max(row.right for row in rows) + 400
        for row in rows:
            row.rail(left, right)
        self.bounds = (left, right)
        self.channel()

    # CHANNEL
    def channel(self):
        for net, y in self.track_y.items():
            xs = sorted(x for _, name, x, _, _ in self.verticals if name == net)
            if not xs:
                raise ValueError(f"net {net} has a track but no pin")
            self.track_ends[net] = (xs[0] - 145, xs[-1] + 145)
            self.rect("Metal1", xs[0] - 145, y - TRACK_WIDTH // 2, xs[-1] + 145, y + TRACK_WIDTH // 2)
        for _, net, x, y, toward in self.verticals:
            if net not in self.track_y:
                raise ValueError(f"net {net} has pins in the channel but no track")
            end = self.track_y[net]
            self.via(x, end)
            self.rect("Metal2", x - 100, y - toward * 145, x + 100, end + toward * 145)

        # Nets that share a track must leave 0.18 um between them.
        for index in set(self.tracks.values()):
            spans = sorted(self.track_ends[net] for net, at in self.tracks.items() if at == index)
            for first, second in zip(spans, spans[1:]):
                if second[0] - first[1] < 180:
                    raise ValueError(f"track {index}: nets overlap near x = {first[1] / 1000} um")

    # PORTS
    def label(self, net, x, y):
        self.rect("Metal1.pin", x - 80, y - 80, x + 80, y + 80)
        self.top.shapes(self.layout.layer(*LAYERS["Metal1.label"])).insert(pya.Text(net, pya.Trans(x, y)))

    def label_ports(self, ports):
        for net in ports:
            self.label(net, self.track_ends[net][0] + 100, self.track_y[net])
        for net, y in self.rail_y.items():
            self.label(net, self.bounds[0] + 400, y)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um, written to {path}")


class Row:
    """A row of PMOS over the channel, or of NMOS under it, with its rail and tap."""

    def __init__(self, drawing, kind, devices, edge, toward, local):
        self.drawing, self.kind, self.edge, self.toward, self.local = drawing, kind, edge, toward, local
        self.rail_net = RAILS[kind]
        self.depth = max(grid(width * 1000 / fingers) for _, width, fingers, *_ in devices)
        self.outer_band = (-self.depth - 470, -self.depth - 180)
        self.rail_edge = self.outer_band[0] - RAIL_CLEARANCE
        self.rail_columns, self.straps, self.placed = [], [], []
        x = 0
        for name, width, fingers, outer, inner, gate, at in devices:
            x = grid(at * 1000) if at is not None else x
            previous = self.placed[-1] if self.placed else None
            self.placed.append(self.device(name, width, fingers, outer, inner, gate, x, previous))
            x = self.placed[-1]["right"] + GAP
        self.left = min(device["left"] for device in self.placed)
        self.right = max(device["right"] for device in self.placed)

    def y(self, u):
        return self.edge + self.toward * u

    def rect(self, layer, x1, x2, u1, u2):
        self.drawing.rect(layer, x1, self.y(u1), x2, self.y(u2))

    def pin(self, net, x, u):
        self.drawing.via(x, self.y(u))
        self.drawing.verticals.append((self.kind, net, x, self.y(u), self.toward))

    def column(self, at_least, taken=()):
        # Channel verticals stand on a 420 nm grid, even columns for PMOS and odd ones for
        # NMOS, so that a vertical from one row never meets one from the other.
        offset = 0 if self.kind == "pmos" else COLUMN
        x = offset + 2 * COLUMN * -(-(at_least - offset) // (2 * COLUMN))
        while x in taken:
            x += 2 * COLUMN
        return x

    def device(self, name, width, fingers, outer, inner, gate, x0, previous):
        # The kit draws a finger under 0.3 um that is off the 10 nm grid without contacts, silently.
        finger = grid(width * 1000 / fingers)
        if finger * fingers != grid(width * 1000, 1):
            raise ValueError(f"{name}: {width} um does not split into {fingers} fingers on the 10 nm grid")
        columns = [x0 + 150 + FINGER_PITCH * k for k in range(fingers + 1)]
        outers, inners = columns[0::2], columns[1::2]
        gates = [x0 + 340 + FINGER_PITCH * k for k in range(fingers)]
        self.drawing.pcell(self.kind, x0, self.edge - finger if self.toward > 0 else self.edge,
                           w=f"{width:g}u", l="0.13u", ng=fingers)
        same = previous or {}

        # gate: fingers joined beyond the drain band, one contact
        x_gate = self.column(x0 + 40)
        taken = [x_gate]
        for x in gates:
            self.rect("GatPoly", x, x + 130, 0, POLY_PAD[0])
        self.rect("GatPoly", min(gates[0], x_gate - 150), max(gates[-1] + 130, x_gate + 150), *POLY_PAD)
        contact = sum(GATE_BAND) // 2
        self.rect("Cont", x_gate - 80, x_gate + 80, contact - 80, contact + 80)
        gate_pad = (x_gate - PAD, x_gate + PAD)
        self.rect("Metal1", *gate_pad, *GATE_BAND)
        if same.get("gate") == gate:
            self.rect("Metal1", same["gate_pad"][1], gate_pad[0], *thin(GATE_BAND))
        else:
            self.pin(gate, x_gate, contact)

        # drain band, or Metal2 straps from the columns to the rail when the inner side is the rail
        drain = [inners[0] - PAD, inners[-1] + PAD]
        if inner == self.rail_net:
            for x in inners:
                # 450 nm of landing meets M1.d on a 0.3 um finger.
                self.drawing.via(x, self.y(-finger // 2))
                self.rect("Metal1", x - 105, x + 105, -finger // 2 - 225, -finger // 2 + 225)
            self.straps += [(x, -finger // 2) for x in inners]
        else:
            for x in inners:
                self.rect("Metal1", x - 80, x + 80, 0, thin(DRAIN_BAND)[1])
            if same.get("inner") != inner and inner not in self.local:
                x_drain = self.column(inners[0] - 15, taken)
                drain[1] = max(drain[1], x_drain + 145)
                self.pin(inner, x_drain, sum(DRAIN_BAND) // 2)
            self.rect("Metal1", *drain, *thin(DRAIN_BAND))
            if same.get("inner") == inner:
                self.rect("Metal1", same["drain"][1], drain[0], *thin(DRAIN_BAND))

        # outer side: columns to the rail, or a bar in the outer band
        source = None
        if outer == self.rail_net:
            self.rail_columns += [(x, -finger) for x in outers]
        elif outer not in self.local:
            raise ValueError(f"{name}: the outer side must be the rail or a local net, not {outer}")
        else:
            source = (outers[0] - 80, outers[-1] + 80)
            for x in outers:
                self.rect("Metal1", x - 80, x + 80, -finger, thin(self.outer_band)[0])
            self.rect("Metal1", *source, *thin(self.outer_band))
            if same.get("outer") == outer:
                self.rect("Metal1", same["source"][1], source[0], *thin(self.outer_band))

        right = max(x0 + 300 + FINGER_PITCH * fingers, drain[1], gate_pad[1])
        return {"name": name, "left": min(x0, gate_pad[0]), "right": right, "gate": gate,
                "gate_pad": gate_pad, "inner": inner, "drain": drain, "outer": outer, "source": source}

    def rail(self, left, right):
        height = TAP_LENGTH[self.kind]
        near, far = self.rail_edge, self.rail_edge - height
        for x, u in self.rail_columns:
            self.rect("Metal1", x - 80, x + 80, u, near)
        for x, u in self.straps:
            self.drawing.via(x, self.y((near + far) // 2))
            self.rect("Metal2", x - 100, x + 100, u + 145, (near + far) // 2 - 145)
        self.rect("Metal1", left, right, far, near)
        self.drawing.rail_y[self.rail_net] = self.y((near + far) // 2)
        tap = "ntap1" if self.kind == "pmos" else "ptap1"
        self.drawing.pcell(tap, left, min(self.y(near), self.y(far)), w=f"{(right - left) / 1000:g}u",
                           l=f"{height / 1000:g}u")
        if self.kind == "pmos":
            self.drawing.rect("pSD", self.left - 180, self.y(300), self.right + 180, self.y(-self.depth - 300))
            self.drawing.rect("NWell", left - 240, self.y(310), right + 240, self.y(far - 240))
