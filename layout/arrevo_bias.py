"""Arrevo bias block, drawn from the kit's layers: python arrevo_bias.py OUT.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

# drawing grid
TRACK_WIDTH, TRACK_PITCH = 0.4, 0.9
STRAP_WIDTH, STRAP_PITCH = 0.6, 1.4
RAIL_WIDTH = 2.0
CLEAR = 0.6
SEGMENT_GAP = 0.4
SPAN_GAP = 1.0
ROW_GAP = 3.0
TIER_GAP = 2.0
EDGE = 1.0
RING_REACH = 0.98  # a ring's outer edge beyond the tracks it encloses, nwell included
QUIET = 4.0  # least distance between a strap of a bias line and one of a switching net

SENSITIVE = {"ngate", "pgate", "ibn1", "ibn2", "ibp1", "ibp2", "iref"}
RAILS = {"vdd", "vss"}

# ports on the block's outline: net, x from the centre line, edge
PORTS = [("ibp1", -48.0, "top"), ("ibn1", -41.0, "top"), ("en", 0.0, "top"), ("ibn2", 41.0, "top"), ("ibp2", 48.0, "top"),
         ("vss", -30.0, "bottom"), ("iref", 0.0, "bottom"), ("vdd", 30.0, "bottom")]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("arrevo_bias")


def segment(kind, w, l, strips, gates):
    gates = [gates] * (len(strips) - 1) if isinstance(gates, str) else gates
    return {"kind": kind, "w": w, "l": l, "strips": strips, "gates": gates}


def swap(net):
    return net.translate(str.maketrans("12", "21"))


def mirrored(segments):
    """The other section's half of a row: order and strips reversed, 1 and 2 exchanged."""
    return [dict(item, strips=[swap(net) for net in item["strips"][::-1]], gates=[swap(net) for net in item["gates"][::-1]])
            for item in segments[::-1]]


# mirror rows, the reference and its copies interleaved
# A centroid on the centre line with copy 2 the mirror image of copy 1 takes four fingers a stack at
# least, so the bottom devices are fingers of 5 um (NMOS) and the top devices of 10 um. Each half holds
# two single top fingers of every stack, and the bottom fingers of 1 and 2 sit at 1, 2, n-4, n-1 and
# 0, 3, n-3, n-2 of the n in the middle, around the reference's.

def nmos_mirror():
    top_unit, bottom_unit = ("nfet_01v8", 10, 4), ("nfet_01v8", 5, 8)
    left = [segment(*top_unit, ["vss", "vss"], "vss"),
            segment(*top_unit, ["nrefmid", "ngate", "nrefmid"], "ngate"),
            segment(*top_unit, ["nout1mid", "ibp1"], "ngate"),
            segment(*top_unit, ["nout2mid", "ibp2", "nout2mid"], "ngate"),
            segment(*top_unit, ["ibp1", "nout1mid"], "ngate"),
            segment(*top_unit, ["nfeedmid", "pgate", "nfeedmid"], "ngate"),
            segment(*bottom_unit, ["nout2mid", "vss", "nout1mid", "vss", "nout2mid"], "ngate")]
    middle = segment(*bottom_unit, ["vss", "nrefmid", "vss", "nfeedmid", "vss", "nfeedmid", "vss", "nrefmid", "vss"], "ngate")
    return left + [middle] + mirrored(left)


def pmos_mirror():
    top_unit, bottom_unit = ("pfet_01v8", 10, 1), ("pfet_01v8", 10, 4)
    left = [segment("pfet_01v8", 10, 20, ["vdd", "vdd"], "pgate"),
            segment(*top_unit, ["vdd", "vdd"], "vdd"),
            segment(*top_unit, ["pout1mid", "ibn1"], "pgate"),
            segment(*top_unit, ["pout2mid", "ibn2", "pout2mid"], "pgate"),
            segment(*top_unit, ["ibn1", "pout1mid"], "pgate"),
            segment(*top_unit, ["prefmid", "pgate", "prefmid"], "pgate"),
            segment(*bottom_unit, ["pout2mid", "vdd", "pout1mid", "vdd", "pout2mid"], "pgate")]
    middle = segment(*bottom_unit, ["vdd", "prefmid", "vdd", "prefmid", "vdd"], "pgate")
    return left + [middle] + mirrored(left)


# start-up and power-down devices: section 1's kickers on the left, 2's mirrored on the right,
# the gate lines' kickers, the enable inverter, the reference switch and the clamps in the middle

def pmos_logic():
    side = [segment("pfet_01v8_lvt", 4.8, 8, ["vdd", "p1det", "vdd"], "ibp1"),  # xp1det
            segment("pfet_01v8", 0.42, 0.5, ["vdd", "p1det"], "en"),  # xp1clamp
            segment("pfet_01v8", 1, 1, ["vdd", "p1kick"], "p1det"),  # xp1ip
            segment("pfet_01v8", 2, 4, ["vdd", "n1det"], "pgate"),  # xn1pu
            segment("pfet_01v8", 1, 1, ["vdd", "n1kick"], "n1det"),  # xn1ip
            segment("pfet_01v8", 2, 1, ["vdd", "ibn1"], "n1kick")]  # xn1kick
    middle = [segment("pfet_01v8", 0.42, 16, ["vdd", "ngdet"], "sleep"),  # xngpu
              segment("pfet_01v8", 1, 1, ["vdd", "ngkick"], "ngdet"),  # xngip
              segment("pfet_01v8", 4, 1, ["vdd", "ngate"], "ngkick"),  # xngkick
              segment("pfet_01v8", 1, 0.5, ["vdd", "sleep"], "en"),  # xinvp
              segment("pfet_01v8", 1, 0.5, ["vdd", "pgate"], "en"),  # xclampp
              segment("pfet_01v8", 5, 4, ["vdd", "pgdet", "vdd", "pgdet", "vdd"], "pgate"),  # xpgdet
              segment("pfet_01v8", 0.42, 0.5, ["vdd", "pgdet"], "en"),  # xpgclamp
              segment("pfet_01v8", 1, 1, ["vdd", "pgkick"], "pgdet")]  # xpgip
    return side + middle + mirrored(side)


def nmos_logic():
    side = [segment("nfet_01v8", 1, 1, ["vss", "ibp1"], "p1kick"),  # xp1kick
            segment("nfet_01v8", 0.5, 1, ["vss", "p1kick"], "p1det"),  # xp1in
            segment("nfet_01v8", 1, 8, ["vss", "p1det"], "ngate"),  # xp1pd
            segment("nfet_01v8", 6, 10, ["vss", "n1det"], "ibn1"),  # xn1det
            segment("nfet_01v8", 0.42, 0.5, ["vss", "n1det"], "sleep"),  # xn1clamp
            segment("nfet_01v8", 0.5, 1, ["vss", "n1kick"], "n1det")]  # xn1in
    middle = [segment("nfet_01v8", 5, 4, ["vss", "ngdet", "vss", "ngdet", "vss"], "ngate"),  # xngdet
              segment("nfet_01v8", 0.42, 0.5, ["vss", "ngdet"], "sleep"),  # xngclamp
              segment("nfet_01v8", 0.5, 1, ["vss", "ngkick"], "ngdet"),  # xngin
              segment("nfet_01v8", 1, 0.5, ["vss", "sleep"], "en"),  # xinvn
              segment("nfet_01v8", 4, 0.5, ["ngate", "iref"], "en"),  # xsw
              segment("nfet_01v8", 1, 0.5, ["vss", "ngate"], "sleep"),  # xclampn
              segment("nfet_01v8", 1, 8, ["vss", "pgdet"], "ngate"),  # xpgpd
              segment("nfet_01v8", 0.5, 1, ["vss", "pgkick"], "pgdet"),  # xpgin
              segment("nfet_01v8", 1, 1, ["vss", "pgate"], "pgkick")]  # xpgkick
    return side + middle + mirrored(side)


def decap_n():
    return [segment("nfet_01v8", 10, 20, ["vss", "vss"], "ngate")]


made = {}


def device(kind, w, l, nf):
    if (kind, w, l, nf) not in made:
        made[kind, w, l, nf] = devices.mos(layout, kind, w, l, nf)
    return made[kind, w, l, nf]


class Row:
    """One row of devices in its own guard ring, with tracks on met2 under it (source and drain strips)
    and over it (gates). Each side lists its track groups from the devices outward: the rail, the bias
    lines or the other nets, packed into as few tracks as their spans allow, or a list of nets in order."""

    def __init__(self, name, ring, segments, below, above):
        self.name, self.ring, self.rail = name, ring, "vss" if ring == "p" else "vdd"
        self.groups = {"below": below, "above": above}
        self.cells, self.pins, self.fingers, self.body = [], [], [], db.DBox()
        x = 0.0
        for item in segments:
            cell, pins = device(item["kind"], item["w"], item["l"], len(item["gates"]))
            dx = x - pins["bbox"].left
            self.cells.append((cell, dx))
            strips = [box.center().x + dx for _, box in pins["sd"]]
            self.fingers += [(item["l"], frozenset(item["strips"][n:n + 2]), (strips[n] + strips[n + 1]) / 2) for n in range(len(strips) - 1)]
            self.pins += [["below", net, box.moved(dx, 0)] for net, (_, box) in zip(item["strips"], pins["sd"])]
            self.pins += [["above", net, box.moved(dx, 0)] for net, (_, box) in zip(item["gates"], pins["g"])]
            self.body += pins["bbox"].moved(dx, 0)
            x = self.body.right + SEGMENT_GAP
        self.reach = {}

    def move(self, dx):
        self.cells = [(cell, x + dx) for cell, x in self.cells]
        for pin in self.pins:
            pin[2] = pin[2].moved(dx, 0)
        self.body = self.body.moved(dx, 0)
        self.fingers = [(length, nets, x + dx) for length, nets, x in self.fingers]

    def span(self, side, net):
        """From the net's first pin to its last, and out to every strap that reaches it."""
        xs = [x for pin_side, name, box in self.pins if (pin_side, name) == (side, net) for x in (box.left, box.right)]
        xs += [x + sign * RAIL_WIDTH / 2 for x in self.reach.get((side, net), []) for sign in (-1, 1)]
        return min(xs), max(xs)

    def check_centroids(self):
        """Every stack's fingers centre on the row's middle, and copy 2 lies where copy 1 is mirrored."""
        places = {}
        for length, nets, x in self.fingers:
            places.setdefault((length, nets), []).append(x - self.body.center().x)
        for (length, nets), xs in places.items():
            twin = places[length, frozenset(swap(net) for net in nets)]
            assert abs(sum(xs)) < 0.01 and all(abs(a + b) < 0.01 for a, b in zip(sorted(xs), sorted(twin)[::-1])), f"{self.name}: {sorted(nets)} off centre"

    def pack(self):
        """Tracks for every net from its pins and the straps that reach it: {(side, net): (index, x0, x1)}."""
        self.tracks, self.depth = {}, {}
        for side, groups in self.groups.items():
            index = 0
            for group in groups:
                if group == "rail":
                    self.tracks[side, self.rail] = (index, self.body.left, self.body.right)
                    index += 1
                    continue
                if isinstance(group, list):
                    for net in group:
                        self.tracks[side, net] = (index, *self.span(side, net))
                        index += 1
                    continue
                spans = {net: self.span(side, net) for pin_side, net, _ in self.pins
                         if pin_side == side and net != self.rail and (net in SENSITIVE) == (group == "sensitive")}
                ends = []
                for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
                    track = next((number for number, end in enumerate(ends) if end + SPAN_GAP < low), len(ends))
                    ends[track:track + 1] = [high]
                    self.tracks[side, net] = (index + track, low, high)
                index += len(ends)
            self.depth[side] = index

        self.base = self.depth["below"] * TRACK_PITCH + CLEAR - self.body.bottom

    def track(self, side, net, y):
        """The track's box with the row's bottom at y."""
        index, low, high = self.tracks[side, net]
        if side == "below":
            bottom = y + (self.depth["below"] - 1 - index) * TRACK_PITCH
        else:
            bottom = y + self.base + self.body.top + CLEAR + index * TRACK_PITCH
        return db.DBox(low, bottom, high, bottom + TRACK_WIDTH)

    def draw(self, y, shapes):
        """Devices, wiring to the tracks, the tracks and the guard ring, with the row's bottom at y."""
        for cell, x in self.cells:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y + self.base)))
        for side, net, box in self.pins:
            box = box.moved(0, y + self.base)
            track = self.track(side, net, y)
            if side == "above":
                half = min(0.3, box.width() / 2)
                box = db.DBox(box.center().x - half, box.bottom, box.center().x + half, box.top)
                shapes["met1"].insert(db.DBox(box.left, box.top - 0.01, box.right, track.top).to_itype(layout.dbu))
            else:
                shapes["met1"].insert(db.DBox(box.left, track.bottom, box.right, box.bottom + 0.01).to_itype(layout.dbu))
            devices.via_stack(layout, top, "met1", "met2", db.DBox(box.left, track.bottom, box.right, track.top))

        inner = db.DBox()
        for side, net in self.tracks:
            inner += self.track(side, net, y)
        inner += self.body.moved(0, y + self.base)
        cell, pins = devices.tap_ring(layout, inner, self.ring)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        self.box = pins["bbox"]

        # rail tracks cross the ring's sides and are tied to them there
        sides = [box for _, box in pins["ring"] if box.height() > box.width()]
        for (side, net) in self.tracks:
            track = self.track(side, net, y)
            if net == self.rail:
                track = db.DBox(min(box.left for box in sides) - 0.3, track.bottom, max(box.right for box in sides) + 0.3, track.top)
                for box in sides:
                    devices.via_stack(layout, top, "met1", "met2", db.DBox(box.left, track.bottom, box.right, track.top))
            shapes["met2"].insert(track.to_itype(layout.dbu))


# Floorplan, from the bottom up. In the logic rows a rail track lies between the bias lines and en,
# sleep and the kicker nodes. Under the mirrors the output lines of 1 and 2 have neighbours of the same
# kinds, where ngate counts as vss and pgate as vdd.
TIERS = [[Row("nmos_mirror", "p", nmos_mirror(), ["other", "rail", ["ibp1", "pgate", "ibp2", "ngate"]], ["sensitive", "rail"])],
         [Row("decap_left", "p", decap_n(), ["rail"], ["sensitive"]),
          Row("pmos_mirror", "n", pmos_mirror(), ["other", "rail", ["ibn1", "pgate", "ibn2"]], ["sensitive", "rail"]),
          Row("decap_right", "p", decap_n(), ["rail"], ["sensitive"])],
         [Row("nmos_logic", "p", nmos_logic(), ["other", "rail", "sensitive"], ["sensitive", "rail", "other"])],
         [Row("pmos_logic", "n", pmos_logic(), ["sensitive", "rail", "other"], ["other", "rail", "sensitive"])]]
ROWS = {row.name: row for tier in TIERS for row in tier}

# Straps that the floorplan fixes: ports, rails, and the gate lines' decaps beside the PMOS mirror.
# Every other net that sits on more than one track gets a strap near its pins.
FIXED = [("ibp1", [("nmos_mirror", "below"), ("nmos_logic", "below"), ("pmos_logic", "above")]),
         ("ibn1", [("pmos_mirror", "below"), ("nmos_logic", "above"), ("pmos_logic", "below")]),
         ("en", [("nmos_logic", "above"), ("pmos_logic", "above")]),
         ("iref", [("nmos_logic", "below")]),
         ("vss", [("nmos_mirror", "below"), ("nmos_logic", "below")]),
         ("vdd", [("pmos_mirror", "below"), ("pmos_logic", "below")])]
FIXED += [(swap(net), reach) for net, reach in FIXED if swap(net) != net]


def level(row, side):
    """Height order of a row's track groups, for telling which straps overlap."""
    tier = next(number for number, rows in enumerate(TIERS) if row in [item.name for item in rows])
    return 3 * tier + (0 if side == "below" else 2)


class Strap:
    """A met3 line that joins one net's tracks in several rows, or takes a port out to the outline."""

    def __init__(self, net, reach, x=None, edge=None):
        self.net, self.reach, self.x, self.edge = net, reach, x, edge
        self.width = RAIL_WIDTH if net in RAILS else STRAP_WIDTH
        levels = [level(row, side) for row, side in reach]
        self.low = -1 if edge == "bottom" else min(levels)
        self.high = 99 if edge == "top" else max(levels)

    def clashes(self, other):
        if self.high < other.low or other.high < self.low:
            return False
        space = QUIET if (self.net in SENSITIVE) != (other.net in SENSITIVE) and not {self.net, other.net} & RAILS else 0.8
        return abs(self.x - other.x) < (self.width + other.width) / 2 + space


def plan():
    """Rows placed along x, then every strap given its column."""
    for tier in TIERS:
        width = sum(row.body.width() for row in tier) + ROW_GAP * (len(tier) - 1)
        x = -width / 2
        for row in tier:
            row.move(x - row.body.left)
            x = row.body.right + ROW_GAP

    straps = []
    for net, position, edge in PORTS:
        reach = next(reach for name, reach in FIXED if name == net)
        straps.append(Strap(net, reach, position, edge))
    for row, sign in (("decap_left", 1), ("decap_right", -1)):
        middle = ROWS[row].body.center().x
        straps.append(Strap("ngate", [(row, "above"), ("nmos_mirror", "above")], middle + sign * 2.5))
        straps.append(Strap("vss", [(row, "below"), ("nmos_mirror", "below")], middle - sign * 2.5))

    # Every other net on more than one track gets the free column nearest the middle of its pins. The
    # decaps beside the PMOS mirror have their own straps.
    wanted = {}
    for row in ROWS.values():
        for side, net, box in row.pins:
            if net != row.rail:
                wanted.setdefault(net, {}).setdefault((row.name, side), []).append(box.center().x)
    fixed = {net for net, _ in FIXED}
    for net, places in sorted(wanted.items()):
        places = {place: xs for place, xs in places.items() if not place[0].startswith("decap")}
        if net in fixed or len(places) < 2:
            continue
        xs = sorted(x for values in places.values() for x in values)
        strap = Strap(net, sorted(places), None)
        middle = xs[len(xs) // 2]
        for step in range(400):
            strap.x = round(middle + (step + 1) // 2 * STRAP_PITCH * (1 if step % 2 else -1), 3)
            if not any(strap.clashes(other) for other in straps):
                break
        straps.append(strap)
    for strap in straps:
        others = [other for other in straps if other is not strap and other.x is not None]
        assert strap.x is not None and not any(strap.clashes(other) for other in others), f"strap of {strap.net} has no column"
        for row, side in strap.reach:
            ROWS[row].reach.setdefault((side, strap.net), []).append(strap.x)
    return straps


def build(path):
    straps = plan()
    for name in ("nmos_mirror", "pmos_mirror"):
        ROWS[name].check_centroids()
    for row in ROWS.values():
        row.pack()

    # tiers from the bottom up; the rows of a tier share their bottom edge
    shapes = {name: db.Region() for name in ("met1", "met2", "met3")}
    y, bottoms = 0.0, {}
    for tier in TIERS:
        for row in tier:
            bottoms[row.name] = y
            row.draw(y, shapes)
        y = max(row.box.top for row in tier) + TIER_GAP + RING_REACH
    outline = db.DBox()
    for row in ROWS.values():
        outline += row.box
    outline = db.DBox(outline.left, outline.bottom - EDGE, outline.right, outline.top + EDGE)

    # straps on met3, from track to track or out to the outline; a port of one section reaches as far in
    # as its twin of the other
    ends = {}
    for strap in straps:
        boxes = [ROWS[row].track(side, strap.net, bottoms[row]) for row, side in strap.reach]
        low = outline.bottom if strap.edge == "bottom" else min(box.bottom for box in boxes)
        high = outline.top if strap.edge == "top" else max(box.top for box in boxes)
        ends[strap] = boxes, low, high
    twins = {strap.net: strap for strap in straps if strap.edge}
    for strap in straps:
        boxes, low, high = ends[strap]
        if strap.edge and swap(strap.net) != strap.net:
            low = min(low, ends[twins[swap(strap.net)]][1])
        line = db.DBox(strap.x - strap.width / 2, low, strap.x + strap.width / 2, high)
        shapes["met3"].insert(line.to_itype(layout.dbu))
        for box in boxes:
            devices.via_stack(layout, top, "met2", "met3", db.DBox(line.left, box.bottom, line.right, box.top))
        if strap.edge:
            y = outline.top - 0.5 if strap.edge == "top" else outline.bottom + 0.5
            devices.label(layout, top, "met3", strap.net, (strap.x, y))

    for name, region in shapes.items():
        top.shapes(devices.layer(layout, name)).insert(region.merged())
    layout.write(path)
    print(f"arrevo_bias {outline.width():.2f} x {outline.height():.2f} um")


if __name__ == "__main__":
    build(sys.argv[1])
