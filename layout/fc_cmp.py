import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import (CHANNEL_EDGE, COLUMN, DRAIN_BAND, GAP, GATE_BAND, PAD, POLY_PAD, RAILS,  # noqa: E402
                    TRACK_PITCH, TRACK_WIDTH, Drawing, Row, grid, thin)

# DEVICES
# name, width (um), fingers, length (um), outer net, inner net, gate net, x in um (None: after
# the last). A device with every terminal on the rail is a dummy. A local net on the outer
# side joins its last bar across dummies, whose columns reach the rail in Metal2.
PMOS = [
    ("DP1", 1, 1, 2, "VDD", "VDD", "VDD", None),
    ("MP3", 3, 3, 2, "VDD", "A", "VBP", None),
    ("MPX", 0.5, 1, 2, "VDD", "A", "VBP", None),
    ("MP5", 3.4, 2, 2, "VDD", "C", "VBP", None),
    ("MPO", 1, 1, 2, "VDD", "O", "VBP", None),
    ("DP2", 1, 1, 2, "VDD", "VDD", "VDD", None),
    ("MPR", 0.6, 1, 0.13, "VDD", "O", "ON", None),
    ("I1P", 0.6, 1, 0.13, "VDD", "O2", "O", None),
    ("INP", 0.6, 1, 0.13, "VDD", "OUTB", "O2", None),
    ("ONP", 0.3, 1, 0.13, "VDD", "ON", "OFF", None),
    ("OP1", 0.3, 1, 0.13, "VDD", "OFF", "RSTN", None),
    ("OP2", 0.3, 1, 0.13, "VDD", "OFF", "EN", None),
    ("RIP", 0.3, 1, 0.13, "VDD", "RSTN", "RST", None),
]
NMOS = [
    ("DN1", 1, 1, 2, "VSS", "VSS", "VSS", 1.5),
    ("MN3", 1, 1, 2, "VSS", "A", "VIN", None),
    ("DN2", 1, 1, 2, "VSS", "VSS", "VSS", None),
    ("MND", 0.3, 1, 0.3, "VSS", "A", "A", None),
    ("MN5", 1.2, 4, 0.3, "VSS", "C", "A", None),
    ("MNE", 0.6, 1, 0.13, "VSS", "C", "OFF", None),
    ("MNO", 0.5, 1, 0.13, "VSS", "O", "C", None),
    ("I1N", 0.3, 1, 0.13, "VSS", "O2", "O", 26.5),
    ("INN", 0.6, 1, 0.13, "VSS", "OUTB", "O2", None),
    ("ONN", 0.15, 1, 0.13, "VSS", "ON", "OFF", None),
    ("ON1", 0.6, 1, 0.13, "off1", "OFF", "RSTN", None),
    ("ON2", 0.6, 1, 0.13, "off1", "VSS", "EN", None),
    ("RIN", 0.15, 1, 0.13, "VSS", "RSTN", "RST", None),
]
LOCAL = {"off1"}
FLIPPED = {"MPX", "MPO"}      # drain on the left, next to the last drain of MP3, or towards MNO
# Gates joined by poly on the rail side: contact at x in um with the port's label, or under
# the named device's drain, which joins it in Metal1.
OUTER_GATES = {"VBP": 1.32, "A": "MND"}

# CHANNEL
# Metal1 track of each net in pitches from the NMOS side. A and VIN stay left of every
# switching net. C takes a track above OFF, so that the reset verticals stay short and
# cross it once, and O keeps a free pitch between itself and OFF.
TRACKS = {
    "VIN": 0, "A": 1.5,
    "OFF": 0, "O": 1.5, "C": 2.5, "ON": 2.5,
    "O2": 3.5, "OUTB": 1.5, "RSTN": 1.5, "EN": 2.5, "RST": 3.5,
}
PORTS = ["VIN", "OUTB", "RST", "EN"]


class SizedRow(Row):
    """A row of devices with their own gate length, and dummies tied to the rail."""

    def __init__(self, drawing, kind, devices, edge, toward, local):
        self.drawing, self.kind, self.edge, self.toward, self.local = drawing, kind, edge, toward, local
        self.rail_net = RAILS[kind]
        self.depth = max(300, *(grid(width * 1000 / fingers) for _, width, fingers, *_ in devices))
        # A gate bar on the rail side starts at the end caps of its deepest fingers. Its pad
        # pushes the rail out by 50 nm.
        self.outer_gates, self.gate_bars, self.contacts = {}, {}, {}
        for net in OUTER_GATES:
            fingers = [max(300, grid(d[1] * 1000 / d[2])) for d in devices if d[6] == net]
            if fingers:
                self.outer_gates[net] = []
                self.gate_bars[net] = (-max(fingers) - 480, -max(fingers) - 180)
        shift = 50 if self.outer_gates else 0
        self.outer_band = (-self.depth - 470 - shift, -self.depth - 180 - shift)
        self.rail_edge = self.outer_band[0] - 220
        self.rail_columns, self.straps, self.placed, self.bars = [], [], [], {}
        x = 0
        for name, width, fingers, length, outer, inner, gate, at in devices:
            x = grid(at * 1000) if at is not None else x
            if outer == inner == gate == self.rail_net:
                self.placed.append(self.dummy(name, width, fingers, length, x))
            else:
                # Neighbours are joined only when they stand at the usual gap.
                previous = self.placed[-1] if self.placed and at is None else None
                self.placed.append(self.device(name, width, fingers, length, outer, inner, gate, x, previous))
            x = self.placed[-1]["right"] + GAP
        self.left = min(device["left"] for device in self.placed)
        self.right = max(device["right"] for device in self.placed)
        for net, ends in self.outer_gates.items():
            self.outer_contact(net, ends)

    def shape(self, name, width, fingers, length, x0, bar=None):
        # The kit draws a finger under 0.3 um that is off the 10 nm grid without contacts, silently.
        finger = grid(width * 1000 / fingers)
        if finger * fingers != grid(width * 1000, 1):
            raise ValueError(f"{name}: {width} um does not split into {fingers} fingers on the 10 nm grid")
        # A finger under 0.3 um gets contact squares of 0.3 um at its ends, further apart.
        narrow = finger < 300
        finger = max(finger, 300)
        gate = grid(length * 1000)
        pitch = gate + (440 if narrow else 380)
        columns = [x0 + 150 + pitch * k for k in range(fingers + 1)]
        gates = [x0 + (370 if narrow else 340) + pitch * k for k in range(fingers)]
        self.drawing.pcell(self.kind, x0, self.edge - finger if self.toward > 0 else self.edge,
                           w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        for x in gates:
            if bar is None:
                self.rect("GatPoly", x, x + gate, 0, POLY_PAD[0])
            else:
                self.rect("GatPoly", x, x + gate, -finger, bar[1])
        return finger, gate, columns, gates, x0 + 300 + pitch * fingers

    def gate_contact(self, x_gate, gates, gate):
        self.rect("GatPoly", min(gates[0], x_gate - 150), max(gates[-1] + gate, x_gate + 150), *POLY_PAD)
        contact = sum(GATE_BAND) // 2
        self.rect("Cont", x_gate - 80, x_gate + 80, contact - 80, contact + 80)
        self.rect("Metal1", x_gate - PAD, x_gate + PAD, *GATE_BAND)
        return contact

    def outer_contact(self, net, ends):
        bar, at = self.gate_bars[net], OUTER_GATES[net]
        x = self.contacts[net] if isinstance(at, str) else grid(at * 1000)
        self.rect("GatPoly", min(x - 150, *ends), max(x + 150, *ends), *bar)
        middle = sum(bar) // 2
        self.rect("Cont", x - 80, x + 80, middle - 80, middle + 80)
        self.rect("Metal1", x - 170, x + 170, middle - 140, middle + 140)
        if not isinstance(at, str):
            self.drawing.label(net, x, self.y(middle))

    def dummy(self, name, width, fingers, length, x0):
        finger, gate, columns, gates, right = self.shape(name, width, fingers, length, x0)

        # columns strapped in Metal2, so that an outer bar may pass under the dummy
        for x in columns:
            self.drawing.via(x, self.y(-finger // 2))
            self.rect("Metal1", x - 105, x + 105, -finger // 2 - 225, -finger // 2 + 225)
        self.straps += [(x, -finger // 2) for x in columns]

        # gate strapped back across the device to the rail
        x_gate = self.column(x0 + 340 + gate // 2 - COLUMN)
        if min(abs(x_gate - x) for x in columns) < 410:
            raise ValueError(f"{name}: the gate strap is too close to a column strap")
        contact = self.gate_contact(x_gate, gates, gate)
        self.drawing.via(x_gate, self.y(contact))
        self.straps.append((x_gate, contact))
        return {"name": name, "left": x0, "right": right, "gate": None, "inner": None, "outer": None,
                "dummy": True}

    def device(self, name, width, fingers, length, outer, inner, gate, x0, previous):
        outside = gate in self.outer_gates
        finger, length, columns, gates, right = self.shape(name, width, fingers, length, x0, self.gate_bars.get(gate))
        outers, inners = columns[0::2], columns[1::2]
        if name in FLIPPED:
            outers, inners = inners, outers
        same = previous or {}
        taken, left = [], x0

        # gate: fingers joined beyond the drain band by one contact, or by the bar on the rail side
        gate_pad = None
        if outside:
            self.outer_gates[gate] += [gates[0], gates[-1] + length]
            if OUTER_GATES[gate] == name:
                x = self.contacts[gate] = inners[0]
                self.rect("Metal1", x - 80, x + 80, -finger // 2, sum(self.gate_bars[gate]) // 2)
        else:
            x_gate = self.column(x0 + 40)
            taken.append(x_gate)
            contact = self.gate_contact(x_gate, gates, length)
            gate_pad = (x_gate - PAD, x_gate + PAD)
            left = min(left, gate_pad[0])
            right = max(right, gate_pad[1])
            if same.get("gate") == gate:
                self.rect("Metal1", same["gate_pad"][1], gate_pad[0], *thin(GATE_BAND))
            elif gate != inner:
                self.pin(gate, x_gate, contact)

        # drain band, or Metal2 straps from the columns to the rail when the inner side is the rail
        drain = [min(inners) - PAD, max(inners) + PAD]
        if inner == self.rail_net:
            for x in inners:
                self.drawing.via(x, self.y(-finger // 2))
                self.rect("Metal1", x - 105, x + 105, -finger // 2 - 225, -finger // 2 + 225)
            self.straps += [(x, -finger // 2) for x in inners]
        else:
            for x in inners:
                self.rect("Metal1", x - 80, x + 80, -finger // 2, thin(DRAIN_BAND)[1])
            if gate == inner and not outside:
                # diode: the gate pad drops onto the drain band, and one pin serves both
                drain[0] = min(drain[0], gate_pad[0])
                self.rect("Metal1", x_gate - 105, x_gate + 105, thin(DRAIN_BAND)[0], GATE_BAND[1])
                self.pin(inner, x_gate, contact)
            elif same.get("inner") != inner and inner not in self.local:
                x_drain = self.column(min(inners) - 15, taken)
                drain[1] = max(drain[1], x_drain + 145)
                self.pin(inner, x_drain, sum(DRAIN_BAND) // 2)
            self.rect("Metal1", *drain, *thin(DRAIN_BAND))
            if same.get("inner") == inner:
                self.rect("Metal1", same["drain"][1], drain[0], *thin(DRAIN_BAND))

        # outer side: columns to the rail, or a bar in the outer band
        source = None
        if outer == self.rail_net:
            self.rail_columns += [(x, -finger // 2) for x in outers]
        elif outer not in self.local:
            raise ValueError(f"{name}: the outer side must be the rail or a local net, not {outer}")
        else:
            source = (min(outers) - 80, max(outers) + 80)
            for x in outers:
                self.rect("Metal1", x - 80, x + 80, -finger // 2, thin(self.outer_band)[0])
            self.rect("Metal1", *source, *thin(self.outer_band))
            if outer in self.bars:
                end, index = self.bars[outer]
                if not all(device.get("dummy") for device in self.placed[index + 1:]):
                    raise ValueError(f"{name}: {outer} would cross a device that uses the outer band")
                self.rect("Metal1", end, source[0], *thin(self.outer_band))
            self.bars[outer] = (source[1], len(self.placed))

        right = max(right, drain[1])
        return {"name": name, "left": left, "right": right, "gate": gate,
                "gate_pad": gate_pad, "inner": inner, "drain": drain, "outer": outer, "source": source}


class Comparator(Drawing):
    def rows(self, pmos, nmos, local, tracks):
        self.tracks = tracks
        for net, index in tracks.items():
            self.track_y[net] = CHANNEL_EDGE + TRACK_WIDTH // 2 + grid(index * TRACK_PITCH)
        pmos_edge = 2 * CHANNEL_EDGE + grid(max(tracks.values()) * TRACK_PITCH) + TRACK_WIDTH

        rows = [SizedRow(self, "pmos", pmos, pmos_edge, -1, local), SizedRow(self, "nmos", nmos, 0, +1, local)]
        left = min(row.left for row in rows) - 400
        right = max(row.right for row in rows) + 400
        for row in rows:
            row.rail(left, right)
        self.bounds = (left, right)
        self.channel()
        self.lengthen()

    def lengthen(self):
        # A track with one pin is too short for M1.d: widen it to 0.69 um.
        for net, (start, end) in self.track_ends.items():
            if end - start < 500:
                start, end = start - 200, end + 200
                y = self.track_y[net]
                for other, (first, last) in self.track_ends.items():
                    if other != net and self.tracks[other] == self.tracks[net] and first < end + 180 and last > start - 180:
                        raise ValueError(f"track of {net}: too close to {other}")
                self.track_ends[net] = (start, end)
                self.rect("Metal1", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)


drawing = Comparator("fc_cmp")
drawing.rows(PMOS, NMOS, LOCAL, TRACKS)
drawing.label_ports(PORTS)
drawing.write("build/gds/fc_cmp.gds")
