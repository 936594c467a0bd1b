"""Arrevo output buffer, drawn from the kit's layers: python arrevo_buffer.py OUT.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

# device sizes, as in the schematic (W and L in um), and the fingers each is drawn in
PAIR_LOWER_W, PAIR_UPPER_W, PAIR_L = 96, 64, 0.5  # XMinp1 and XMfbp1, XMinp2 and XMfbp2
PAIR_LOWER_FINGERS, PAIR_UPPER_FINGERS = 6, 4
TAIL_W, TAIL_L = 12, 2  # XMtailp
MIRROR_LOWER_W, MIRROR_LOWER_L, MIRROR_LOWER_FINGERS = 8, 1.5, 2  # XMdp1, XMop1
MIRROR_UPPER_W, MIRROR_UPPER_L, MIRROR_UPPER_FINGERS = 16, 0.75, 4  # XMdp2, XMop2
MIM_W, MIM_L = 11, 11  # XCcp

# drawing grid
TRACK_WIDTH, TRACK_PITCH = 0.4, 0.7
STRAP_WIDTH = 0.6
CLEAR = 0.5
SEGMENT_GAP = 0.4
TIER_GAP = 0.4
EDGE = 0.3
AXIS_GAP = 0.4
RING_REACH = {"p": 0.925, "n": 0.98}  # a ring's bbox beyond the box it encloses
UNDER, OVER = 0.18, 0.51  # device bbox beyond its diffusion, on its strip side and on its gate side
CENTRE_WIDTH = 1.0
VSS_STRAP = 1.3  # height of the bottom vss strap, over the pairs' ring sides

# met3 lines of the p side, x from the axis; the n side is the mirror image
X = {"in": 1.4, "shield": 2.6, "dtop": 3.0, "otop": 4.4, "mir": 5.8, "sen": 8.2, "out": 9.6}
IBN_X = -14.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("arrevo_buffer")


def segment(kind, w, l, strips, gates):
    return {"kind": kind, "w": w, "l": l, "strips": strips, "gates": gates}


def diffusions(kind, l, fingers):
    """Fingers (w, left strip, gate, right strip) in order. Neighbours of one width share a diffusion."""
    segments = []
    for w, left, gate, right in fingers:
        last = segments[-1] if segments else None
        if last and last["w"] == w and last["strips"][-1] == left:
            last["strips"].append(right)
            last["gates"].append(gate)
        else:
            segments.append(segment(kind, w, l, [left, right], [gate]))
    return segments


def turned(fingers):
    return [(w, right, gate, left) for w, left, gate, right in fingers[::-1]]


made = {}


def device(item, gate):
    key = (item["kind"], item["w"], item["l"], len(item["gates"]), gate)
    if key not in made:
        made[key] = devices.mos(layout, item["kind"], item["w"], item["l"], len(item["gates"]), gate=gate)
    return made[key]


def line_up(segments, left, gate):
    """Segments side by side from left: [(segment, x offset)]."""
    items, x = [], left
    for item in segments:
        _, pins = device(item, gate)
        items.append((item, x - pins["bbox"].left))
        x += pins["bbox"].width() + SEGMENT_GAP
    return items


def mirrored(items):
    return [(item, dx, True) for item, dx in items]


# device groups, named as in the schematic with the side's letter

def stack(lower, upper, bottom, middle, top, gate):
    """Half of a stack in fingers, from its middle node: the upper device's fingers, then the lower's ending on
    the bottom node, so that two halves of different stacks share that node."""
    lower_w, upper_w, lower_count, upper_count = lower[0], upper[0], lower[1], upper[1]
    assert upper_count % 2 == 0 and lower_count % 2 == 1, "each half needs an even upper and odd lower count"
    fingers = []
    for index in range(upper_count):
        fingers.append((upper_w, middle, gate, top) if index % 2 == 0 else (upper_w, top, gate, middle))
    for index in range(lower_count):
        fingers.append((lower_w, middle, gate, bottom) if index % 2 == 0 else (lower_w, bottom, gate, middle))
    return fingers


def pair(side):
    """Input and feedback stacks as ABBA halves, with a dummy finger on each end strip of the row. A dummy has
    all three terminals on that strip's net, so it draws no current and the LVS drops it."""
    kind = "nfet_01v8_lvt"
    lower = (PAIR_LOWER_W / PAIR_LOWER_FINGERS, PAIR_LOWER_FINGERS // 2)
    upper = (PAIR_UPPER_W / PAIR_UPPER_FINGERS, PAIR_UPPER_FINGERS // 2)
    fin, ffb, dn, mir, out, inp, sen = (stem + side for stem in ("fin", "ffb", "dn", "mir", "out", "in", "sen"))
    inputs = stack(lower, upper, dn, fin, mir, inp)
    feedback = turned(stack(lower, upper, dn, ffb, out, sen))
    fingers = inputs + feedback + turned(feedback) + turned(inputs)
    end = (fingers[0][0], fingers[0][1], fingers[0][1], fingers[0][1])
    return diffusions(kind, PAIR_L, [end] + fingers + turned([end]))


def tail(side):
    return [segment("nfet_01v8", TAIL_W, TAIL_L, ["dn" + side, "vss"], ["ibn"])]


def mirror_lower(side):
    """Lower mirror devices as ABBA fingers around vdd."""
    dtop, otop, mir = (stem + side for stem in ("dtop", "otop", "mir"))
    count = MIRROR_LOWER_FINGERS
    strips = [dtop] + ["vdd", otop, "vdd", dtop] * (count // 2)
    return [segment("pfet_01v8_lvt", MIRROR_LOWER_W / count, MIRROR_LOWER_L, strips, [mir] * 2 * count)]


def mirror_upper(side):
    dtop, otop, mir, out = (stem + side for stem in ("dtop", "otop", "mir", "out"))
    count = MIRROR_UPPER_FINGERS
    w = MIRROR_UPPER_W / count
    return [segment("pfet_01v8_lvt", w, MIRROR_UPPER_L, [mir, dtop] * (count // 2) + [mir], [mir] * count),
            segment("pfet_01v8_lvt", w, MIRROR_UPPER_L, [out, otop] * (count // 2) + [out], [mir] * count)]


# drawing

class Canvas:
    """Shapes, vias and instances of one side, drawn as the p side and mirrored about x = 0 for the n side."""

    def __init__(self):
        self.boxes, self.vias, self.cells = [], [], []

    def box(self, name, box):
        self.boxes.append((name, box))

    def via(self, lower, upper, box):
        self.vias.append((lower, upper, box))

    def place(self, cell, trans):
        self.cells.append((cell, trans))

    def draw(self, mirror=False):
        flip = db.DTrans(db.DTrans.M90) if mirror else db.DTrans()
        for name, box in self.boxes:
            top.shapes(devices.layer(layout, name)).insert(box.transformed(flip))
        for lower, upper, box in self.vias:
            devices.via_stack(layout, top, lower, upper, box.transformed(flip))
        for cell, trans in self.cells:
            top.insert(db.DCellInstArray(cell.cell_index(), flip * trans))


def block(canvas, kind, layers, bottom, reach):
    """Device rows and met2 tracks from the bottom up in one guard ring. A layer is ("tracks", entries) or
    ("devices", items, gate side, diffusion height); an entry is a net or a tuple of nets that share the track.
    Strips go to the tracks on the far side from their gates and gates to the near side. A rail strip or gate
    with no track of its own is tied straight to the ring."""
    rail = "vss" if kind == "p" else "vdd"
    spans, y = [], bottom
    for layer in layers:
        height = (len(layer[1]) - 1) * TRACK_PITCH + TRACK_WIDTH if layer[0] == "tracks" else layer[3] + UNDER + OVER
        spans.append((y, y + height))
        y += height + CLEAR
    ceiling = y - CLEAR

    # devices and their pins
    pins, body = [], db.DBox()
    for index, layer in enumerate(layers):
        if layer[0] != "devices":
            continue
        _, items, gate, _ = layer
        lift = spans[index][0] + (OVER if gate == "bottom" else UNDER)
        toward = {"g": index - 1 if gate == "bottom" else index + 1, "sd": index + 1 if gate == "bottom" else index - 1}
        for item in items:
            entry, dx, flipped = item if len(item) == 3 else (*item, False)
            cell, cell_pins = device(entry, gate)
            trans = db.DTrans(dx, lift)
            if flipped:
                trans = db.DTrans(db.DTrans.M90) * trans
            canvas.place(cell, trans)
            body += cell_pins["bbox"].transformed(trans)
            for kind_of, nets in (("sd", entry["strips"]), ("g", entry["gates"])):
                for net, (_, box) in zip(nets, cell_pins[kind_of]):
                    pins.append((kind_of, toward[kind_of], net, box.transformed(trans)))
    inner = db.DBox(body.left, bottom, body.right, ceiling)
    ring, ring_pins = devices.tap_ring(layout, inner, kind)
    canvas.place(ring, db.DTrans())
    sides = [box for _, box in ring_pins["ring"]]

    # tracks, each from its first pin to its last and out to the straps that reach it
    tracks = {}
    for index, layer in enumerate(layers):
        if layer[0] != "tracks":
            continue
        for number, entry in enumerate(layer[1]):
            for net in entry if isinstance(entry, tuple) else (entry,):
                xs = [x for _, place, name, box in pins if (place, name) == (index, net) for x in (box.left, box.right)]
                xs += [x for at in reach.get(net, []) for x in (at - STRAP_WIDTH / 2, at + STRAP_WIDTH / 2)]
                if net == rail:
                    xs += [sides[2].left, sides[3].right]
                if xs:
                    low = spans[index][0] + number * TRACK_PITCH
                    tracks[index, net] = db.DBox(min(xs), low, max(xs), low + TRACK_WIDTH)
                    canvas.box("met2", tracks[index, net])
                    if net == rail:
                        for side in sides[2:]:
                            canvas.via("met1", "met2", db.DBox(side.left, low, side.right, low + TRACK_WIDTH))

    # pins down or up to their tracks; vias closer than their spacing on one track become one
    placed = {}
    for kind_of, place, net, box in pins:
        if kind_of == "g":
            half = min(0.3, box.width() / 2)
            box = db.DBox(box.center().x - half, box.bottom, box.center().x + half, box.top)
        track = tracks.get((place, net))
        above = spans[place][0] > box.top
        if track is None and net != rail:
            # a dummy's gate on its outer strip
            strips = [other for sort, _, name, other in pins if sort == "sd" and name == net and abs(other.center().x - box.center().x) < 0.8]
            strip = max(strips, key=lambda other: abs(other.center().x - body.center().x))
            canvas.box("met1", db.DBox(min(strip.left, box.left), box.bottom, max(strip.right, box.right), box.top))
            canvas.box("met1", db.DBox(strip.left, min(strip.bottom, box.bottom), strip.right, max(strip.top, box.top)))
            continue
        if track is None:
            edge = sides[1] if above else sides[0]
            track = db.DBox(box.left, edge.bottom, box.right, edge.top)
        else:
            near = next((other for other in placed.get((place, net), []) if abs(other.center().x - box.center().x) < 0.6), None)
            if near:
                canvas.box("met1", db.DBox(min(near.left, box.left), track.bottom, max(near.right, box.right), track.top))
            else:
                canvas.via("met1", "met2", db.DBox(box.left, track.bottom, box.right, track.top))
                placed.setdefault((place, net), []).append(box)
        if above:
            canvas.box("met1", db.DBox(box.left, box.top - 0.01, box.right, track.top))
        else:
            canvas.box("met1", db.DBox(box.left, track.bottom, box.right, box.bottom + 0.01))
    return {"tracks": tracks, "sides": sides, "bbox": ring_pins["bbox"]}


def track_of(result, net):
    return next(box for (_, name), box in result["tracks"].items() if name == net)


def strap(canvas, x, tracks, low=None, high=None):
    """A met3 line at x joining tracks, down or up to low and high where given."""
    bottom = min([box.bottom for box in tracks] + ([low] if low is not None else []))
    ceiling = max([box.top for box in tracks] + ([high] if high is not None else []))
    line = db.DBox(x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, ceiling)
    canvas.box("met3", line)
    for box in tracks:
        canvas.via("met2", "met3", db.DBox(line.left, box.bottom, line.right, box.top))
    return line


def ties(canvas, side, upper, spans):
    """Via stacks from a ring side up to a met4 strap, only where no met3 line of another net passes."""
    for low, high in spans:
        low, high = max(low, side.left + 0.2), min(high, side.right - 0.2)
        if high - low > 0.5:
            canvas.via("met1", upper, db.DBox(low, side.bottom, high, side.top))


def frame():
    """Bottoms of the pair's and the loads' ring contents, shared by both sides whatever their sizes."""
    pair_height = 2 * TRACK_PITCH + TRACK_WIDTH + 4 * TRACK_PITCH + TRACK_WIDTH + 2 * CLEAR
    pair_height += max(PAIR_LOWER_W / PAIR_LOWER_FINGERS, PAIR_UPPER_W / PAIR_UPPER_FINGERS) + UNDER + OVER
    first = EDGE + RING_REACH["p"]
    second = first + pair_height + RING_REACH["p"] + TIER_GAP + RING_REACH["n"]
    return first, second


def side(name, loads_block, ceiling):
    """One side's pair, tail, MIM and straps, drawn as the p side."""
    canvas = Canvas()
    first, _ = frame()
    net = {stem: stem + name for stem in ("in", "sen", "fin", "ffb", "dn", "mir", "out", "dtop", "otop")}
    left = AXIS_GAP / 2 + RING_REACH["p"]

    # pair, gates down to the input lines
    pair_items = line_up(pair(name), left, "bottom")
    _, pins = device(pair(name)[-1], "bottom")
    tail_left = pair_items[-1][1] + pins["bbox"].right + 2 * RING_REACH["p"] + TIER_GAP
    _, pins = device(tail(name)[0], "bottom")
    tail_drain = tail_left - pins["bbox"].left + pins["sd"][0][1].center().x
    tail_gate = tail_left - pins["bbox"].left + pins["g"][0][1].center().x
    reach = {net["in"]: [X["in"]], net["sen"]: [X["sen"]], net["mir"]: [X["mir"]], net["out"]: [X["out"]],
             net["dn"]: [tail_drain], "ibn": [0.0, tail_gate]}
    height = max(PAIR_LOWER_W / PAIR_LOWER_FINGERS, PAIR_UPPER_W / PAIR_UPPER_FINGERS)
    layers = [("tracks", ["ibn", net["sen"], net["in"]]),
              ("devices", pair_items, "bottom", height),
              ("tracks", [net["fin"], net["ffb"], net["dn"], net["mir"], net["out"]])]
    inputs = block(canvas, "p", layers, first, reach)

    # tail beside it, its drain line level with the pair's
    dn = track_of(inputs, net["dn"])
    bottom = dn.bottom - CLEAR - TAIL_W - UNDER - OVER - CLEAR - TRACK_WIDTH
    layers = [("tracks", ["ibn"]), ("devices", line_up(tail(name), tail_left, "bottom"), "bottom", TAIL_W), ("tracks", [net["dn"]])]
    tails = block(canvas, "p", layers, bottom, {})
    strap(canvas, tail_gate, [track_of(inputs, "ibn"), track_of(tails, "ibn")])

    # output MIM beside the loads, its bottom plate down to both rings
    mim, mim_pins = devices.mim(layout, MIM_W, MIM_L)
    corner = db.DVector(loads_block["bbox"].right + TIER_GAP - mim_pins["bbox"].left, loads_block["bbox"].bottom - mim_pins["bbox"].bottom)
    canvas.place(mim, db.DTrans(corner))
    plate = mim_pins["top"][0][1].moved(corner)
    outline = mim_pins["bbox"].moved(corner)
    skirt = db.DBox(outline.left, tails["sides"][1].bottom, outline.right, outline.bottom + 1.0)
    canvas.box("met3", skirt)
    for ring in (inputs, tails):
        top_side = ring["sides"][1]
        canvas.via("met1", "met3", db.DBox(max(top_side.left, skirt.left) + 0.2, top_side.bottom, min(top_side.right, skirt.right) - 0.2, top_side.top))

    # straps
    def loads_tracks(stem):
        return [box for (_, name_of), box in loads_block["tracks"].items() if name_of == stem + "p"]

    strap(canvas, X["in"], [track_of(inputs, net["in"])], low=0.0)
    strap(canvas, X["shield"], [], low=0.0, high=track_of(inputs, net["in"]).top)
    strap(canvas, X["dtop"], loads_tracks("dtop"))
    strap(canvas, X["otop"], loads_tracks("otop"))
    strap(canvas, X["mir"], [track_of(inputs, net["mir"])] + loads_tracks("mir"))
    strap(canvas, X["sen"], [track_of(inputs, net["sen"])], high=ceiling)
    out = strap(canvas, X["out"], [track_of(inputs, net["out"])] + loads_tracks("out"), high=ceiling)

    # top plate over to the output line
    canvas.box("met4", db.DBox(out.left, plate.bottom, plate.left + 0.5, plate.top))
    canvas.via("met3", "met4", db.DBox(out.left, plate.bottom, out.right, plate.top))

    # pair's ring down to the vss strap, clear of the input and ibn lines
    ties(canvas, inputs["sides"][0], "met4", [(X["shield"] + STRAP_WIDTH / 2 + 0.4, -IBN_X - 1.2), (-IBN_X + 1.2, 99)])
    canvas.via("met3", "met4", db.DBox(X["shield"] - STRAP_WIDTH / 2, 0.0, X["shield"] + STRAP_WIDTH / 2, VSS_STRAP))
    return canvas, inputs, tails, outline


def build(path):
    _, second = frame()
    shared = Canvas()

    # loads of both sides in one ring, the lower mirror devices under the upper ones
    lower = line_up(mirror_lower("p"), AXIS_GAP / 2, "top") + mirrored(line_up(mirror_lower("n"), AXIS_GAP / 2, "top"))
    upper = line_up(mirror_upper("p"), AXIS_GAP / 2, "top") + mirrored(line_up(mirror_upper("n"), AXIS_GAP / 2, "top"))
    layers = [("tracks", [("dtopn", "dtopp"), ("otopn", "otopp")]),
              ("devices", lower, "top", MIRROR_LOWER_W / MIRROR_LOWER_FINGERS),
              ("tracks", [("mirn", "mirp"), ("dtopn", "dtopp"), ("otopn", "otopp"), ("outn", "outp")]),
              ("devices", upper, "top", MIRROR_UPPER_W / MIRROR_UPPER_FINGERS),
              ("tracks", [("mirn", "mirp")])]
    reach = {}
    for stem in ("dtop", "otop", "mir", "out"):
        reach[stem + "p"], reach[stem + "n"] = [X[stem]], [-X[stem]]
    loads_block = block(shared, "n", layers, second, reach)

    ceiling = loads_block["bbox"].top + EDGE

    # both sides; the n side's canvas is drawn mirrored
    drawn = {name: side(name, loads_block, ceiling) for name in ("p", "n")}
    for name, (canvas, *_) in drawn.items():
        canvas.draw(mirror=name == "n")
    _, inputs, tails, mim_box = drawn["p"]
    half = max(mim_box.right, tails["bbox"].right, loads_block["bbox"].right) + EDGE
    outline = db.DBox(-half, 0.0, half, ceiling)

    # vss between the input lines
    centre = db.DBox(-CENTRE_WIDTH / 2, 0.0, CENTRE_WIDTH / 2, track_of(inputs, "inp").top)
    shared.box("met3", centre)
    shared.via("met3", "met4", db.DBox(centre.left, 0.0, centre.right, VSS_STRAP))

    # ibn from its pin up to the n side's bias line
    strap(shared, IBN_X, [track_of(inputs, "ibn")], low=0.0)

    # the loads' ring up to the vdd strap, clear of the sense and output lines
    gaps = [(0.0, X["sen"] - STRAP_WIDTH / 2 - 0.4), (X["out"] + STRAP_WIDTH / 2 + 0.4, 99)]
    ring_top = loads_block["sides"][1]
    ties(shared, ring_top, "met4", gaps[1:] + [(-high, -low) for low, high in gaps[1:]] + [(-gaps[0][1], gaps[0][1])])

    # supply straps and ports
    vss = db.DBox(outline.left, 0.0, outline.right, VSS_STRAP)
    vdd = db.DBox(outline.left, ring_top.bottom - 0.15, outline.right, ceiling)
    for name, box in (("vss", vss), ("vdd", vdd)):
        shared.box("met4", box)
        devices.pin(layout, top, "met4", name, box)
        devices.label(layout, top, "met4", name, box.center())
    stubs = [("inp", X["in"], 0.0), ("inn", -X["in"], 0.0), ("ibn", IBN_X, 0.0),
             ("outp", X["out"], ceiling - 0.6), ("outn", -X["out"], ceiling - 0.6), ("senp", X["sen"], ceiling - 0.6), ("senn", -X["sen"], ceiling - 0.6)]
    for name, x, bottom in stubs:
        box = db.DBox(x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, bottom + 0.6)
        shared.box("met3", box)
        devices.pin(layout, top, "met3", name, box)
        devices.label(layout, top, "met3", name, box.center())
    shared.draw()

    layout.write(path)
    print(f"arrevo_buffer {outline.width():.2f} x {outline.height():.2f} um")


if __name__ == "__main__":
    build(sys.argv[1])
