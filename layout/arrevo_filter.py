"""Arrevo top level, drawn from the section, bias and buffer GDS: python arrevo_filter.py SECTION.gds BIAS.gds BUFFER.gds OUT.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

# floorplan
GAP = 10.0
RING_WIDTH, RING_SPACE = 3.0, 1.6
RING = 2 * RING_WIDTH + RING_SPACE
SIDE_CLEAR, TOP_CLEAR, CHANNEL_CLEAR = 1.4, 0.6, 0.6
OPENING = (-45.0, 33.0)
TAB = 10.0
VIA4_PITCH = 4.0

# met3 and met4 lines, met5 lines
LINE_WIDTH, LINE_PITCH = 0.6, 1.4
WIDE_WIDTH, WIDE_PITCH = 1.6, 3.2
MIM_CLEAR = 0.92

# balance MIMs for the buffer's inputs and their wiring, left of the buffer over section 1's corner
BALANCE_SIZE = 7.0
BALANCE_RIGHT = -20.0
BALANCE_BOTTOM = -30.0
BALANCE_LINES = {"n": -33.0, "p": -35.0}

# output buffer over section 2's output trunks, clear of the section's metal below it
BUFFER_BOTTOM = -47.0

# section ports in its own coordinates, checked against its GDS
TRUNKS = {"ibp": (-163.165, -346.405), "pre": (-158.965, -354.41), "full": (-157.565, -356.21),
          "en": (-156.165, -356.21), "vcm": (-154.765, -358.01), "ibn": (-151.965, -379.6)}
VDD_TRUNK, VDD_TOP = -160.365, -2.78
LEFT_VSS, LEFT_VSS_SPAN = [-147.765, -144.965, -142.165, -139.365, -136.565], (-386.54, -0.98)
RIGHT_VSS, RIGHT_VSS_SPAN = [137.965, 140.765, 143.565, 146.365, 149.165], (-386.54, -47.97)
OUTPUTS, OUTPUT_SPAN = {"p": 139.365, "n": 142.165}, (-246.675, -55.95)
GATE_BUSES = {"a": (-133.075, -109.695), "b": (109.695, 133.075), "sense": (-15.4, 15.4)}
INPUT_Y = {"p": -88.685, "n": -87.785}
SENSE_Y = {"p": -256.28, "n": -254.48}
BUS_HALF = 0.2

# bw driver: minimum inverters, and their clearances
DRIVER_N_W, DRIVER_N_L, DRIVER_P_W, DRIVER_P_L = 0.5, 0.15, 1.0, 0.5
DRIVER_SPACE, DRIVER_RING_GAP, DRIVER_CLEAR = 1.0, 2.0, 1.5

# channel under the sections from the top down, and the bottom pins from the bias block outward
CHANNEL = ["vss", "ibp", "ibn", "vss", "vcm", "vss", "pre", "en", "full", "vss"]
BOTTOM_PINS = ["vss", "vcm", "vss", "pre", "en", "vss"]

# p/n bundles from the top down, the nets named by pole
BUNDLE = [("vss", 2), ("n", 1), ("vss", 0), ("p", -1), ("vss", -2)]

layout = db.Layout()
layout.dbu = 0.001
shapes = {}
rings = {}


def box(metal, left, bottom, right, top):
    shape = db.DBox(devices.snap(left), devices.snap(bottom), devices.snap(right), devices.snap(top))
    shapes.setdefault(metal, db.Region()).insert(shape.to_itype(layout.dbu))
    return shape


def vline(metal, x, bottom, top, width=LINE_WIDTH):
    return box(metal, x - width / 2, bottom, x + width / 2, top)


def hline(metal, y, left, right, width=LINE_WIDTH):
    return box(metal, min(left, right), y - width / 2, max(left, right), y + width / 2)


def via(cell, lower, upper, left, bottom, right, top):
    devices.via_stack(layout, cell, lower, upper, db.DBox(left, bottom, right, top))


def tap(cell, lower, upper, x, y, width=LINE_WIDTH):
    via(cell, lower, upper, x - width / 2, y - 0.3, x + width / 2, y + 0.3)


def via4(x, y):
    """One via4 under a met5 line, which encloses it: the kit's least met5 area would make a pad stick out."""
    box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    box("met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)


def land(cell, x, track, bus):
    """A met4 line from its track down or up onto a met2 gate bus."""
    if track > bus:
        box("met4", x - 0.3, bus - BUS_HALF, x + 0.3, track + 0.3)
    else:
        box("met4", x - 0.3, track - 0.3, x + 0.3, bus + BUS_HALF)
    via(cell, "met2", "met4", x - 0.3, bus - BUS_HALF, x + 0.3, bus + BUS_HALF)


def band(net, edge):
    """Span of one side of a ring: y for top and bottom, x for left and right."""
    outer = rings[net]
    return {"top": (outer.top - RING_WIDTH, outer.top), "bottom": (outer.bottom, outer.bottom + RING_WIDTH),
            "left": (outer.left, outer.left + RING_WIDTH), "right": (outer.right - RING_WIDTH, outer.right)}[edge]


# section and bias cells

def read_section(path):
    layout.read(path)
    section = layout.cell("arrevo_section")
    metal = {name: db.Region(section.begin_shapes_rec(devices.layer(layout, name))).merged() for name in ("met2", "met3")}
    wanted = [("met3", db.DBox(x - 0.3, bottom, x + 0.3, bottom + 1)) for x, bottom in TRUNKS.values()]
    wanted += [("met3", db.DBox(VDD_TRUNK - 0.3, VDD_TOP - 1, VDD_TRUNK + 0.3, VDD_TOP))]
    wanted += [("met3", db.DBox(x - 0.3, LEFT_VSS_SPAN[0], x + 0.3, LEFT_VSS_SPAN[1])) for x in LEFT_VSS]
    wanted += [("met3", db.DBox(x - 0.3, RIGHT_VSS_SPAN[0], x + 0.3, RIGHT_VSS_SPAN[1])) for x in RIGHT_VSS]
    wanted += [("met3", db.DBox(x - 0.3, OUTPUT_SPAN[0], x + 0.3, OUTPUT_SPAN[1])) for x in OUTPUTS.values()]
    for name, (left, right) in GATE_BUSES.items():
        for y in (SENSE_Y if name == "sense" else INPUT_Y).values():
            wanted.append(("met2", db.DBox(left, y - BUS_HALF, right, y + BUS_HALF)))
    for name, shape in wanted:
        missing = db.Region(shape.to_itype(layout.dbu)) - metal[name]
        assert missing.is_empty(), f"the section has no {name} at {shape}"
    return section


def copy_block(path, name):
    """A drawn block's cells copied in, renamed where a block read before uses the same name."""
    source = db.Layout()
    source.read(path)
    taken = {cell.name for cell in layout.each_cell()}
    for cell in source.each_cell():
        if cell.name != name and cell.name in taken:
            cell.name = f"{name}_{cell.name}"
    block = layout.create_cell(name)
    block.copy_tree(source.cell(name))
    return block


def read_bias(path):
    """The bias block and its ports found from its labels: {port: (x, width)} of the met3 stub where it reaches
    the block's edge."""
    bias = copy_block(path, "arrevo_bias")

    outline = bias.dbbox()
    metal = db.Region(bias.begin_shapes_rec(devices.layer(layout, "met3"))).merged()
    ports = {}
    for shape in bias.shapes(devices.layer(layout, "met3.label")).each(db.Shapes.STexts):
        text = shape.dtext
        edge = outline.top if text.y > outline.center().y else outline.bottom
        point = db.DBox(text.x - 0.001, text.y - 0.001, text.x + 0.001, text.y + 0.001)
        stub = metal.interacting(db.Region(point.to_itype(layout.dbu)))
        end = (stub & db.Region(db.DBox(outline.left, edge - 0.01, outline.right, edge + 0.01).to_itype(layout.dbu))).bbox()
        assert not end.empty(), f"the bias port {text.string} does not reach the block's edge"
        end = end.to_dtype(layout.dbu)
        ports[text.string] = (end.center().x, end.width())
    assert set(ports) == {"ibp1", "ibn1", "en", "ibn2", "ibp2", "vss", "iref", "vdd"}, f"bias ports {sorted(ports)}"
    return bias, outline, ports


def read_buffer(path):
    """The buffer and its met3 ports: {port: point}."""
    buffer = copy_block(path, "arrevo_buffer")
    ports = {shape.dtext.string: db.DPoint(shape.dtext.x, shape.dtext.y)
             for shape in buffer.shapes(devices.layer(layout, "met3.label")).each(db.Shapes.STexts)}
    assert set(ports) == {"inp", "inn", "ibn", "outp", "outn", "senp", "senn"}, f"buffer ports {sorted(ports)}"
    assert abs(ports["inp"].x - (OUTPUTS["n"] - OUTPUTS["p"]) / 2) < 0.001, "the buffer's inputs do not meet section 2's trunks"
    return buffer, ports


def build(section_path, bias_path, buffer_path, out_path):
    section = read_section(section_path)
    bias, bias_box, bias_ports = read_bias(bias_path)
    buffer, buffer_ports = read_buffer(buffer_path)
    top = layout.create_cell("arrevo_filter")
    outline = section.dbbox()

    # Section 1 as drawn on the left, section 2 mirrored on the right, so that their B sides face each other.
    shift = GAP / 2 + outline.right

    def at(side, x):
        """Macro x of a section's x: side -1 is section 1, +1 section 2."""
        return -side * (x - shift)

    top.insert(db.DCellInstArray(section.cell_index(), db.DTrans(db.DVector(-shift, 0))))
    top.insert(db.DCellInstArray(section.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(shift, 0))))

    # The buffer's axis is the vss trunk between section 2's output trunks, so its input stubs land on them.
    buffer_at = db.DVector(at(1, RIGHT_VSS[1]), BUFFER_BOTTOM)
    top.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(buffer_at)))
    buffer_ports = {name: point + buffer_at for name, point in buffer_ports.items()}

    # channel tracks under the sections, then the bias block, centred
    first = outline.bottom - CHANNEL_CLEAR - LINE_WIDTH / 2
    tracks = [(net, first - index * LINE_PITCH) for index, net in enumerate(CHANNEL)]
    bias_top = tracks[-1][1] - LINE_WIDTH / 2 - CHANNEL_CLEAR
    moved = db.DVector(-bias_box.center().x, bias_top - bias_box.top)
    top.insert(db.DCellInstArray(bias.cell_index(), db.DTrans(moved)))
    bias_box = bias_box.moved(moved)
    ports = {name: (x + moved.x, width) for name, (x, width) in bias_ports.items()}

    # rings round everything
    left = at(-1, outline.left) - SIDE_CLEAR - RING
    floor = bias_box.bottom - CHANNEL_CLEAR - RING
    ceiling = outline.top + TOP_CLEAR + RING
    draw_rings(top, db.DBox(left, floor, -left, ceiling))

    draw_channel(top, at, tracks, ports, bias_top, buffer_ports["ibn"])
    draw_bottom_pins(top, tracks, bias_box.left)
    draw_bw_driver(top, at, tracks, bias_box.left)
    draw_bias_supply(top, ports, bias_box.bottom)
    draw_top_straps(top, at)
    draw_buffer(top, at, buffer_ports)
    draw_inputs(top, at)
    draw_balance(top, at)
    shield = draw_b_inputs(top, at)
    draw_mid_to_section2(top, at, shield)
    for side in (-1, 1):
        draw_sense(top, at, side)

    for metal, region in shapes.items():
        top.shapes(devices.layer(layout, metal)).insert(region.merged())

    # the outline's lower-left corner is the origin
    top.transform(db.DTrans(db.DVector(-left, -floor)))
    layout.write(out_path)


# rings

def draw_rings(top, outline):
    """vss outside, vdd inside, each on met4 and met5. The vdd ring opens over the output pins and the balance MIMs,
    so that no vdd runs beside them, and reaches the right edge through a gap in the vss ring."""
    tab = (outline.center().y - TAB / 2, outline.center().y + TAB / 2)
    for net, inset in (("vss", 0.0), ("vdd", RING_WIDTH + RING_SPACE)):
        outer = outline.enlarged(-inset, -inset)
        rings[net] = outer
        inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
        sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.DBox(outer.left, inner.bottom, inner.left, inner.top)]
        if net == "vdd":
            sides += [db.DBox(inner.right, inner.bottom, outer.right, inner.top),
                      db.DBox(outer.left, inner.top, OPENING[0], outer.top), db.DBox(OPENING[1], inner.top, outer.right, outer.top),
                      db.DBox(outer.right, tab[0], outline.right, tab[1])]
        else:
            gap = (tab[0] - RING_SPACE, tab[1] + RING_SPACE)
            sides += [db.DBox(inner.right, inner.bottom, outer.right, gap[0]), db.DBox(inner.right, gap[1], outer.right, inner.top),
                      db.DBox(outer.left, inner.top, outer.right, outer.top)]
        for side in sides:
            for metal in ("met4", "met5"):
                box(metal, side.left, side.bottom, side.right, side.top)
                devices.pin(layout, top, metal, net, side)

        # via4 along the middle of each side, the corners taken by the upright sides
        middle = RING_WIDTH / 2
        for y, opened in ((outer.bottom + middle, False), (outer.top - middle, net == "vdd")):
            x = inner.left + 1.0
            while x + 0.8 < inner.right - 1.0:
                if not (opened and OPENING[0] - 1.0 < x + 0.4 < OPENING[1] + 1.0):
                    box("via4", x, y - 0.4, x + 0.8, y + 0.4)
                x += VIA4_PITCH
        for x in (outer.left + middle, outer.right - middle):
            y = outer.bottom + 1.0
            while y + 0.8 < outer.top - 1.0:
                if not (net == "vss" and x > outline.center().x and gap[0] - 1.0 < y + 0.4 < gap[1] + 1.0):
                    box("via4", x - 0.4, y, x + 0.4, y + 0.8)
                y += VIA4_PITCH
    devices.label(layout, top, "met5", "vss", (outline.left + RING_WIDTH / 2, outline.center().y))
    devices.label(layout, top, "met5", "vdd", (outline.right - RING_WIDTH / 2, outline.center().y))


# channel, bias block and bottom pins

def draw_channel(top, at, tracks, ports, bias_top, buffer_ibn):
    """The sections' left-channel trunks carried down to the channel under them, one met4 track a net. Each
    current line runs only to its own section, and section 2's NMOS line on to the buffer."""
    reach = rings["vdd"].left + RING_WIDTH + 2.5
    track_y = {net: y for net, y in tracks if net != "vss"}
    for net, y in tracks:
        if net not in ("ibp", "ibn", "full"):
            hline("met4", y, reach, -reach)
    for net in ("ibp", "ibn"):
        for side, number in ((-1, 1), (1, 2)):
            stub, end = ports[f"{net}{number}"][0], at(side, TRUNKS[net][0])
            hline("met4", track_y[net], stub - side * LINE_WIDTH / 2, end + side * LINE_WIDTH / 2)

    # Section 2's NMOS line also feeds the buffer's tails, up the gap between the sections, which is walled by
    # both sections' outer vss trunks.
    hline("met4", track_y["ibn"], buffer_ibn.x - LINE_WIDTH / 2, ports["ibn2"][0])
    vline("met3", buffer_ibn.x, track_y["ibn"] - LINE_WIDTH / 2, buffer_ibn.y)
    tap(top, "met3", "met4", buffer_ibn.x, track_y["ibn"])

    # section trunks down to their tracks
    for side in (-1, 1):
        for net, (x, bottom) in TRUNKS.items():
            vline("met3", at(side, x), track_y[net] - LINE_WIDTH / 2, bottom)
            tap(top, "met3", "met4", at(side, x), track_y[net])
        for x in LEFT_VSS:
            vline("met3", at(side, x), tracks[-1][1] - LINE_WIDTH / 2, LEFT_VSS_SPAN[0])
            for net, y in tracks:
                if net == "vss":
                    tap(top, "met3", "met4", at(side, x), y)

    # bias ports up to their tracks
    for name in ("ibp1", "ibn1", "en", "ibn2", "ibp2"):
        x, width = ports[name]
        y = track_y[name.rstrip("12")]
        box("met3", x - width / 2, y - LINE_WIDTH / 2, x + width / 2, bias_top)
        tap(top, "met3", "met4", x, y, width)


def draw_bottom_pins(top, tracks, bias_left):
    """vcm, pre and en down beside the bias block to the bottom edge, between vss lines."""
    x = bias_left - 1.0 - LINE_WIDTH / 2
    floor = rings["vss"].bottom
    shields = [y for net, y in tracks if net == "vss"]
    for net in BOTTOM_PINS:
        if net == "vss":
            vline("met3", x, floor, shields[0] + LINE_WIDTH / 2)
            for y in shields:
                tap(top, "met3", "met4", x, y)
            low, high = band("vss", "bottom")
            via(top, "met3", "met4", x - 0.3, low, x + 0.3, high)
        else:
            y = next(y for name, y in tracks if name == net)
            vline("met3", x, floor, y + LINE_WIDTH / 2)
            tap(top, "met3", "met4", x, y)
            devices.label(layout, top, "met3", net, (x, floor + 0.1))
            devices.pin(layout, top, "met3", net, db.DBox(x - LINE_WIDTH / 2, floor, x + LINE_WIDTH / 2, floor + RING))
        x -= LINE_PITCH


def draw_bw_driver(top, at, tracks, bias_left):
    """The bw pin and one inverter for each section, left of the bottom pins. The two inverters are mirror images,
    nfets in one p ring and pfets in an n ring above it. Each output rises on met3 to the full track, where
    section 1's line runs left and section 2's right."""
    floor = rings["vss"].bottom
    pin_x = bias_left - 1.0 - LINE_WIDTH / 2 - len(BOTTOM_PINS) * LINE_PITCH
    track = next(y for net, y in tracks if net == "full")
    n_cell, n_pins = devices.mos(layout, "nfet_01v8", DRIVER_N_W, DRIVER_N_L, 1, gate="top")
    p_cell, p_pins = devices.mos(layout, "pfet_01v8", DRIVER_P_W, DRIVER_P_L, 1, gate="bottom")

    # devices, the right inverter mirrored so that both drains face the middle
    right = pin_x - DRIVER_CLEAR
    width = max(n_pins["bbox"].width(), p_pins["bbox"].width())
    middles = [right - 1.5 * width - DRIVER_SPACE - devices.RING_GAP - devices.TAP_WIDTH,
               right - 0.5 * width - devices.RING_GAP - devices.TAP_WIDTH]
    n_bottom = band("vdd", "bottom")[1] + DRIVER_CLEAR + devices.RING_GAP + devices.TAP_WIDTH
    p_bottom = n_bottom + n_pins["bbox"].height() + 2 * (devices.RING_GAP + devices.TAP_WIDTH) + DRIVER_RING_GAP
    placed = {"n": [], "p": []}
    for index, middle in enumerate(middles):
        for kind, cell, pins, bottom in (("n", n_cell, n_pins, n_bottom), ("p", p_cell, p_pins, p_bottom)):
            outline = pins["bbox"]
            if index == 1:
                trans = db.DTrans(db.DTrans.M90, db.DVector(middle + outline.center().x, bottom - outline.bottom))
            else:
                trans = db.DTrans(db.DVector(middle - outline.center().x, bottom - outline.bottom))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            placed[kind].append({name: [trans * box for _, box in pins[name]] for name in ("sd", "g")} | {"bbox": trans * outline})

    # rings, each tied to its own rail band by a met3 line down the driver's left side
    ring_boxes = {}
    for kind in "np":
        inner = placed[kind][0]["bbox"] + placed[kind][1]["bbox"]
        cell, pins = devices.tap_ring(layout, inner, "p" if kind == "n" else "n", name=f"bw_ring_{kind}")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        ring_boxes[kind] = pins["bbox"]
        sides = sorted((b for _, b in pins["ring"] if b.height() > b.width()), key=lambda b: b.left)
        for device, side in zip(placed[kind], sides):
            source = device["sd"][0]
            box("met1", min(side.left, source.left), source.bottom, max(side.right, source.right), source.top)
    outer = min(ring.left for ring in ring_boxes.values())
    for kind, net, x in (("n", "vss", outer - 2 * LINE_PITCH), ("p", "vdd", outer - LINE_PITCH)):
        ring = ring_boxes[kind]
        low, high = band(net, "bottom")
        vline("met3", x, low, ring.center().y + 0.3)
        via(top, "met3", "met4", x - 0.3, low, x + 0.3, high)
        box("met1", x - 0.3, ring.center().y - 0.3, ring.left + devices.TAP_WIDTH, ring.center().y + 0.3)
        tap(top, "met1", "met3", x, ring.center().y)

    # bw on a met2 bar between the rings, joined to every gate, and the pin up to it from the bottom edge
    bar = (ring_boxes["n"].top + ring_boxes["p"].bottom) / 2
    hline("met2", bar, middles[0] - 1.0, pin_x + LINE_WIDTH / 2, 0.4)
    for device in placed["n"] + placed["p"]:
        gate = device["g"][0]
        x = gate.center().x
        box("met2", x - 0.2, min(gate.bottom, bar), x + 0.2, max(gate.top, bar))
        via(top, "met1", "met2", x - 0.2, gate.bottom, x + 0.2, gate.top)
    vline("met3", pin_x, floor, bar + 0.3)
    via(top, "met2", "met3", pin_x - 0.3, bar - 0.2, pin_x + 0.3, bar + 0.2)
    devices.label(layout, top, "met3", "bw", (pin_x, floor + 0.1))
    devices.pin(layout, top, "met3", "bw", db.DBox(pin_x - LINE_WIDTH / 2, floor, pin_x + LINE_WIDTH / 2, floor + RING))

    # outputs up from both drains to the full track, then to each section's full trunk
    for index, side in enumerate((-1, 1)):
        drains = [placed[kind][index]["sd"][-1] for kind in "np"]
        x = drains[0].center().x
        for drain in drains:
            via(top, "met1", "met3", drain.left, drain.bottom, drain.right, drain.top)
        vline("met3", x, drains[0].bottom, track + LINE_WIDTH / 2, 0.4)
        tap(top, "met3", "met4", x, track)
        end = at(side, TRUNKS["full"][0])
        hline("met4", track, x - side * LINE_WIDTH / 2, end + side * LINE_WIDTH / 2)


def draw_bias_supply(top, ports, bias_bottom):
    """The bias block's supply stubs down to their rings, iref on to the bottom edge."""
    floor = rings["vss"].bottom
    for net in ("vss", "vdd", "iref"):
        x, width = ports[net]
        low = band("vdd", "bottom")[0] if net == "vdd" else floor
        box("met3", x - width / 2, low, x + width / 2, bias_bottom)
        if net == "iref":
            devices.label(layout, top, "met3", net, (x, floor + 0.1))
            devices.pin(layout, top, "met3", net, db.DBox(x - width / 2, floor, x + width / 2, floor + RING))
        else:
            bottom, top_edge = band(net, "bottom")
            via(top, "met3", "met4", x - width / 2, bottom, x + width / 2, top_edge)


# supply straps and output pins at the top

def draw_top_straps(top, at):
    vdd_low, vdd_high = band("vdd", "top")
    vss_low, vss_high = band("vss", "top")
    for side in (-1, 1):
        # vdd trunk up to the vdd ring, vss trunks up under it to the vss ring
        x = at(side, VDD_TRUNK)
        vline("met3", x, VDD_TOP, vdd_high)
        via(top, "met3", "met4", x - 0.3, vdd_low, x + 0.3, vdd_high)
        for x in LEFT_VSS:
            vline("met3", at(side, x), LEFT_VSS_SPAN[1], vss_high)
            via(top, "met3", "met4", at(side, x) - 0.3, vss_low, at(side, x) + 0.3, vss_high)


# output buffer

def draw_buffer(top, at, ports):
    """Section 2's output trunks and the vss trunks between them run straight up into the buffer's input stubs.
    Each output joins its sense gate over the buffer's top edge and goes on up to its pin. A met4 tab takes the
    buffer's vdd strap up to the vdd ring at the right end of its opening."""
    # The buffer's vss stubs sit 0.2 um closer to its axis than these trunks, so a trunk only abuts its stub.
    for x in RIGHT_VSS[:3]:
        vline("met3", at(1, x), RIGHT_VSS_SPAN[1], BUFFER_BOTTOM)
    for pole, x in OUTPUTS.items():
        vline("met3", at(1, x), OUTPUT_SPAN[1], BUFFER_BOTTOM + 0.6)

    vss_high = band("vss", "top")[1]
    for pole in "pn":
        out, sense = ports["out" + pole], ports["sen" + pole]
        edge = out.y + 0.3
        box("met3", min(out.x, sense.x) - LINE_WIDTH / 2, edge, max(out.x, sense.x) + LINE_WIDTH / 2, edge + LINE_WIDTH)
        vline("met3", out.x, out.y, vss_high)
        devices.label(layout, top, "met3", "out" + pole, (out.x, vss_high - 0.1))
        devices.pin(layout, top, "met3", "out" + pole, db.DBox(out.x - LINE_WIDTH / 2, vss_high - RING, out.x + LINE_WIDTH / 2, vss_high))

    # The tab and the ring's opening stay 10 um clear of outp. The pins are the followers' outputs, about
    # 2.5 kOhm at 2.8 MHz, so 1 fF more coupling to vdd on one of them costs the symmetry target.
    strap = ports["outp"].y + 0.3
    vdd_high = band("vdd", "top")[1]
    box("met4", OPENING[1], strap - 0.9, OPENING[1] + 5.5, vdd_high)


# inputs

def draw_inputs(top, at):
    """inp and inn from the left edge to section 1's A gates, between vss lines, and onto the gates from either
    side, so that both lines are alike."""
    middle = sum(INPUT_Y.values()) / 2
    edge = rings["vss"].left
    lift = rings["vdd"].left + RING_WIDTH + 0.3
    target = at(-1, GATE_BUSES["a"][0] + 0.5)
    for pole, place in BUNDLE:
        y = middle + place * LINE_PITCH
        hline("met3", y, edge, lift + LINE_WIDTH)
        tap(top, "met3", "met4", lift + LINE_WIDTH / 2, y)
        if pole == "vss":
            low, high = band("vss", "left")
            via(top, "met3", "met4", low, y - 0.3, high, y + 0.3)
            hline("met4", y, lift, target - 1.2 if place == 0 else target + 1.5)
            for x in LEFT_VSS:
                tap(top, "met3", "met4", at(-1, x), y)
        else:
            hline("met4", y, lift, target + 0.3)
            land(top, target, y, INPUT_Y[pole])
            devices.label(layout, top, "met3", "in" + pole, (edge + 0.1, y))
            devices.pin(layout, top, "met3", "in" + pole, db.DBox(edge, y - LINE_WIDTH / 2, edge + RING, y + LINE_WIDTH / 2))


# balance MIMs

def draw_balance(top, at):
    """The pair sits left of the buffer over section 1's corner. Each of section 1's output trunks runs up to its own
    met4 line, which turns left under the pair and up into its MIM's top plate; the vss trunk between them runs on
    as a shield."""
    cell, pins = devices.mim(layout, BALANCE_SIZE, BALANCE_SIZE, name="balance_mim")
    outline = pins["bbox"]
    lowest = 0.0
    for pole, right in (("n", BALANCE_RIGHT), ("p", BALANCE_RIGHT - outline.width() - MIM_CLEAR - 2.0)):
        vector = db.DVector(right - outline.right, BALANCE_BOTTOM - outline.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(vector)))
        plate = pins["top"][0][1].moved(vector)
        line, y = at(-1, OUTPUTS[pole]), BALANCE_LINES[pole]
        riser = plate.center().x
        vline("met3", line, OUTPUT_SPAN[1], y + 0.3)
        via(top, "met3", "met4", line - 0.3, y - 0.3, line + 0.3, y + 0.3)
        hline("met4", y, riser - 0.3, line + 0.3)
        vline("met4", riser, y - 0.3, plate.top)
        lowest = min(lowest, vector.x + pins["bottom"][0][1].left) if pole == "p" else vector.x

    # vss trunks up to the bottom plates' strips, and one met3 strap along both strips
    strip = db.DBox(lowest, BALANCE_BOTTOM, at(-1, RIGHT_VSS[0]) + 0.3, BALANCE_BOTTOM + devices.MIM_STRIP)
    box("met3", strip.left, strip.bottom, strip.right, strip.top)
    for x in RIGHT_VSS[:2]:
        vline("met3", at(-1, x), RIGHT_VSS_SPAN[1], strip.top)


# section 2's outputs to both B inputs

def draw_b_inputs(top, at):
    """One bundle from section 1's B gates to section 2's, tapped from section 2's output trunks. The outp line
    lands on inbn and outn on inbp, and each tap line crosses the other output's trunk: the inversion is this one
    symmetric crossover, with one via on each line. Returns the top shield's y."""
    middle = sum(INPUT_Y.values()) / 2
    target = at(1, GATE_BUSES["b"][1] - 0.5)
    trunks = [at(side, x) for side in (-1, 1) for x in RIGHT_VSS]
    for pole, place in BUNDLE:
        y = middle + place * LINE_PITCH
        if pole == "vss":
            end = target - 1.2 if place == 0 else target + 1.5
            hline("met4", y, -end, end)
            for x in trunks:
                tap(top, "met3", "met4", x, y)
        else:
            output = "p" if pole == "n" else "n"
            hline("met4", y, -target - 0.3, target + 0.3)
            tap(top, "met3", "met4", at(1, OUTPUTS[output]), y)
            for x in (-target, target):
                land(top, x, y, INPUT_Y[pole])
    return middle + 2 * LINE_PITCH


# section 1's outputs to section 2's A inputs

def draw_mid_to_section2(top, at, shield):
    """met5 from section 1's output trunks, over a vss cover on the B bundle and across section 2's MIM array. There
    one S-shaped jog, which keeps every line's length, brings it down to straddle section 2's A gates."""
    middle = sum(INPUT_Y.values()) / 2
    raised = shield + 2 * WIDE_PITCH

    # The bottom shield widens into a vss cover over the whole B bundle. Without it outp, the B bundle's upper
    # line, couples more to midp and midn than outn does.
    cover = at(1, GATE_BUSES["b"][1] - 0.5) + 1.5
    box("met5", -cover, 2 * middle - shield - WIDE_WIDTH / 2, cover, shield + WIDE_WIDTH / 2)

    starts = {"p": at(-1, OUTPUTS["p"]), "n": at(-1, OUTPUTS["n"])}
    ends = {"p": at(1, GATE_BUSES["a"][1] - 0.6)}
    ends["n"] = ends["p"] + starts["n"] - starts["p"]
    jog = at(1, 0.0) - 2 * WIDE_PITCH
    outer = at(-1, RIGHT_VSS[0])
    for index, (pole, place) in enumerate(BUNDLE):
        high, low = raised + place * WIDE_PITCH, middle + place * WIDE_PITCH
        turn = jog + (len(BUNDLE) - 1 - index) * WIDE_PITCH
        start = starts.get(pole, outer - 0.8)
        end = ends.get(pole) or (ends["p"] - 1.0 if place == 0 else ends["n"] + 2.0)
        hline("met5", high, start - WIDE_WIDTH / 2, turn + WIDE_WIDTH / 2, WIDE_WIDTH)
        vline("met5", turn, low - WIDE_WIDTH / 2, high + WIDE_WIDTH / 2, WIDE_WIDTH)
        hline("met5", low, turn - WIDE_WIDTH / 2, end + WIDE_WIDTH / 2, WIDE_WIDTH)
        if pole == "vss" and place == -2:
            for x in (0.0, 30.0, 60.0):
                via4(x, high)
        elif pole == "vss":
            tap(top, "met3", "met4", outer, high)
            via4(outer, high)
        else:
            tap(top, "met3", "met4", start, high)
            via4(start, high)
            via4(end, low)
            land(top, end, low, INPUT_Y[pole])


# each section's own outputs to its CMFB sense gates

def draw_sense(top, at, side):
    """A met4 bundle over a met3 vss plate, straddling the sense gates. The p trunk reaches 2.8 um further down than
    the n trunk, which lies 2.8 um further from the gates, so both lines are equally long."""
    middle = sum(SENSE_Y.values()) / 2
    target = at(side, GATE_BUSES["sense"][1] - 0.4)
    outer = at(side, RIGHT_VSS[2])
    plate = at(side, RIGHT_VSS[0]) - side * 0.3

    # vss plate under the bundle, joined to the channel's outermost vss trunk
    hline("met3", middle, target - side * 1.5, plate, 7.0)
    for pole, place in BUNDLE:
        y = middle + place * LINE_PITCH
        if pole == "vss":
            hline("met4", y, target + side * 1.5, outer - side * 0.3)
            tap(top, "met3", "met4", outer, y)
            for step in range(1, 6):
                tap(top, "met3", "met4", target - side * (1.5 + step * 20.0), y)
        else:
            trunk = at(side, OUTPUTS[pole])
            vline("met3", trunk, y - 0.3, OUTPUT_SPAN[0])
            tap(top, "met3", "met4", trunk, y)
            hline("met4", y, target + side * 0.3, trunk - side * 0.3)
            land(top, target, y, SENSE_Y[pole])


if __name__ == "__main__":
    build(*sys.argv[1:5])
