"""SKY130 devices drawn from the kit's layers: MOS, res_high_po, MIM, tap rings, via stacks and labels.

Placement rules for the caller, in um. A cell's bbox (pins["bbox"]) includes its wells and implants.

| Between | Rule |
|---|---|
| two mos cells, bbox to bbox | at least 0.38 |
| pfet cells | inside a tap_ring of kind "n", whose nwell joins their wells |
| two res_high_po, bbox to bbox | at least 0.84, or at least 0.2 with rpm drawn over the gap |
| mos or tap ring bbox to res_high_po bbox | at least 0.3 |
| two MIM units on one bottom net | bboxes abut, so the bottom plates merge |
| two MIM units on different bottom nets | at least 0.92 |
| met3 that does not join a MIM's bottom plate, to that MIM's bbox | at least 0.92 |
| met4 that does not join a MIM's top plate, to pins["top"] | at least 0.4 |
| two tap rings of kind "p", bbox to bbox | at least 0.38 |
| two tap rings of kind "n" | at least 1.27 apart, or one ring round both groups |
| every diffusion to a tap of its kind | at most 15 |

No cell holds met2 or met3 apart from a MIM's bottom plate, so met2 may cross every device.
A mos of nf fingers of width w extracts as nf devices of width w, which the LVS merges into one of width nf w.
A via_stack from met1 on a source/drain strip keeps the strip's 0.26 width if its box is that wide, so
neighbouring strips at the least pitch (l = 0.15) can each take a via.
"""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "met5.label": (72, 5),
    "met3.pin": (70, 16),
    "met4.pin": (71, 16),
    "met5.pin": (72, 16),
}

GRID = 0.005

# cut layer, size, space, then the enclosure by the layer below and above: (all round, on two opposite sides)
CUTS = {
    ("poly", "li1"): ("licon", 0.17, 0.17, (0.05, 0.08), (0.0, 0.08)),
    ("diff", "li1"): ("licon", 0.17, 0.17, (0.04, 0.06), (0.0, 0.08)),
    ("li1", "met1"): ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    ("met1", "met2"): ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("met2", "met3"): ("via2", 0.2, 0.2, (0.04, 0.085), (0.085, 0.085)),
    ("met3", "met4"): ("via3", 0.2, 0.2, (0.09, 0.09), (0.065, 0.065)),
    ("met4", "met5"): ("via4", 0.8, 0.8, (0.19, 0.19), (0.31, 0.31)),
}
STACK = ["li1", "met1", "met2", "met3", "met4", "met5"]
MIN_WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
MIN_AREA = {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}

# MOS
SD = 0.29
ENDCAP = 0.13
GATE_CONTACT = 0.24  # diffusion edge to poly licon, 0.235 on a pfet
HEAD = 0.33
IMPLANT = 0.125
NWELL = 0.18
LVTN = 0.18

# tap ring
RING_GAP = 0.51  # keeps the ring's implant 0.38 from a like implant at the edge of inner
TAP_WIDTH = 0.29

# res_high_po, as the kit's own device generator draws it
RES_HEAD = 2.08
RES_SLOT = (0.19, 2.0)
RES_SLOT_PITCH = 0.71
RES_SLOT_MARGIN = 0.265

# MIM
CAPM_ENCLOSURE = 0.42  # two units with abutting bboxes keep the least capm spacing of 0.84
MIM_STRIP = 1.5
MIM_TOP_STRIP = 1.8


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def label(layout, cell, metal, text, point):
    x, y = (point.x, point.y) if hasattr(point, "x") else point
    cell.shapes(layer(layout, metal + ".label")).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def pin(layout, cell, metal, text, box):
    """A port's pin shape with its name at the centre. Magic takes each named pin shape as a piece of the port's
    geometry in the LEF abstract, where a bare label gives only the piece of metal under it."""
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layer(layout, metal + ".pin")).insert(box)
    trans = db.DTrans(snap(box.center().x), snap(box.center().y))
    cell.shapes(layer(layout, metal + ".pin")).insert(db.DText(text, trans))


def _box(cell, name, left, bottom, right, top):
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def _grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def _new_cell(layout, name, stem):
    if name is None:
        name, count = stem, 1
        while layout.has_cell(name):
            name, count = f"{stem}_{count}", count + 1
    return layout.create_cell(name)


def _starts(low, high, size, space):
    """Origins of as many cuts as fit between low and high, centred; at least one."""
    count = max(1, int(math.floor((high - low - size) / (size + space) + 1e-9)) + 1)
    span = count * size + (count - 1) * space
    first = math.floor((low + high - span) / 2 / GRID + 1e-6) * GRID
    return [snap(first + n * (size + space)) for n in range(count)]


def _cuts(cell, name, size, space, area):
    xs = _starts(area.left, area.right, size, space)
    ys = _starts(area.bottom, area.top, size, space)
    for x in xs:
        for y in ys:
            _box(cell, name, x, y, x + size, y + size)
    return db.DBox(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def _metal(cell, name, box):
    """box on a metal, grown about its centre to the least width and area."""
    least, area = MIN_WIDTH[name], MIN_AREA[name] * 1.02
    width, height = max(box.width(), least), max(box.height(), least)
    if width * height < area:
        if width < height:
            width = area / height
        else:
            height = area / width
    centre = box.center()
    left = math.floor((centre.x - width / 2) / GRID + 1e-6) * GRID
    bottom = math.floor((centre.y - height / 2) / GRID + 1e-6) * GRID
    right = math.ceil((centre.x + width / 2) / GRID - 1e-6) * GRID
    top = math.ceil((centre.y + height / 2) / GRID - 1e-6) * GRID
    return _box(cell, name, left, bottom, right, top)


def via_stack(layout, cell, bottom, top, box):
    first = "li1" if bottom in ("poly", "diff") else bottom
    levels = ([bottom] if first != bottom else []) + STACK[STACK.index(first):STACK.index(top) + 1]
    covers = {name: box.dup() for name in levels if name in STACK}
    upright = box.height() > box.width()

    for lower, upper in zip(levels, levels[1:]):
        name, size, space, below, above = CUTS[(lower, upper)]

        # larger enclosures on the box's short ends
        (bx, by), (ax, ay) = (below, above) if upright else (below[::-1], above[::-1])
        margin_x, margin_y = max(bx, ax), max(by, ay)
        area = _grow(box, -margin_x, -margin_y)
        centre = box.center()
        if area.width() < size:
            area = db.DBox(centre.x - size / 2, area.bottom, centre.x + size / 2, area.top)
        if area.height() < size:
            area = db.DBox(area.left, centre.y - size / 2, area.right, centre.y + size / 2)
        cuts = _cuts(cell, name, size, space, area)

        if lower in covers:
            covers[lower] += _grow(cuts, bx, by)
        covers[upper] += _grow(cuts, ax, ay)
        if lower == "poly":
            _box(cell, "poly", *_edges(_grow(cuts, bx, by)))
            _box(cell, "npc", *_edges(_grow(cuts, 0.1)))

    for name in levels:
        if name in covers:
            _metal(cell, name, covers[name])


def _contact_column(cell, left, right, bottom, top):
    """licon and mcon up a source/drain strip, under li1 and met1; returns the met1 box."""
    ys = _starts(bottom + 0.06, top - 0.06, 0.17, 0.19)
    x = snap((left + right) / 2 - 0.085)
    for y in ys:
        _box(cell, "licon", x, y, x + 0.17, y + 0.17)
        _box(cell, "mcon", x, y, x + 0.17, y + 0.17)
    low, high = ys[0], ys[-1] + 0.17

    # li1 and met1 stretched to their least area on a narrow device
    li_low, li_high = low - 0.08, high + 0.08
    if li_high - li_low < 0.36:
        li_low, li_high = (li_low + li_high) / 2 - 0.18, (li_low + li_high) / 2 + 0.18
    _box(cell, "li1", x, li_low, x + 0.17, li_high)
    m_low, m_high = low - 0.06, high + 0.06
    if m_high - m_low < 0.36:
        m_low, m_high = (m_low + m_high) / 2 - 0.18, (m_low + m_high) / 2 + 0.18
    return _box(cell, "met1", x - 0.045, m_low, x + 0.215, m_high)


def _gate_contact(cell, left, right, y):
    """A row of poly licons from left to right, starting at height y; returns the met1 box."""
    xs = _starts(left + 0.08, right - 0.08, 0.17, 0.19)
    for x in xs:
        _box(cell, "licon", x, y, x + 0.17, y + 0.17)
        _box(cell, "mcon", x, y, x + 0.17, y + 0.17)
    first, last = xs[0], xs[-1] + 0.17
    _box(cell, "li1", min(first - 0.08, left), y, max(last + 0.08, right), y + 0.17)
    return _box(cell, "met1", first - 0.06, y - 0.06, last + 0.06, y + 0.23)


def mos(layout, kind, w, l, nf, gate="top", name=None):
    if kind not in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        raise ValueError(f"unknown device {kind}")
    if gate not in ("top", "bottom", "alternate", "bar"):
        raise ValueError(f"unknown gate placement {gate}")
    least = 0.35 if kind == "pfet_01v8_lvt" else 0.15
    if w < 0.42 or l < least or nf < 1:
        raise ValueError(f"{kind} needs w >= 0.42, l >= {least} and nf >= 1")
    w, l = snap(w), snap(l)
    cell = _new_cell(layout, name, f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))
    pitch = snap(l + SD)
    length = snap(nf * pitch + SD)
    head = max(l, HEAD)
    wide = head > l
    if wide and nf > 1 and gate in ("top", "bottom") and pitch - head < 0.21:
        raise ValueError(f"l = {l} is too short for every gate contact on one side: use gate='bar' or 'alternate'")

    # diffusion and source/drain strips
    _box(cell, "diff", 0, 0, length, w)
    pins = {"sd": [], "g": []}
    for n in range(nf + 1):
        pins["sd"].append(("met1", _contact_column(cell, n * pitch, n * pitch + SD, 0, w)))

    # fingers and their contacts
    offset = GATE_CONTACT
    if wide and gate == "alternate":
        offset = 0.28  # a head 0.07 further out clears the next finger's end cap
    reach = offset + 0.17 + 0.08
    sides = ["top" if gate != "bottom" and (gate != "alternate" or n % 2 == 0) else "bottom" for n in range(nf)]
    for n, side in enumerate(sides):
        left = SD + n * pitch
        middle = left + l / 2
        top, bottom = w + ENDCAP, -ENDCAP
        if side == "top":
            top = w + reach
            if gate != "bar":
                if wide:
                    _box(cell, "poly", middle - head / 2, w + offset - 0.08, middle + head / 2, top)
                pins["g"].append(("met1", _gate_contact(cell, middle - head / 2, middle + head / 2, w + offset)))
        else:
            bottom = -reach
            if wide:
                _box(cell, "poly", middle - head / 2, bottom, middle + head / 2, -offset + 0.08)
            pins["g"].append(("met1", _gate_contact(cell, middle - head / 2, middle + head / 2, -offset - 0.17)))
        _box(cell, "poly", left, bottom, left + l, top)
    if gate == "bar":
        left, right = SD, SD + (nf - 1) * pitch + l
        if right - left < HEAD:
            left, right = (left + right - HEAD) / 2, (left + right + HEAD) / 2
        _box(cell, "poly", left, w + offset - 0.08, right, w + reach)
        pins["g"].append(("met1", _gate_contact(cell, left, right, w + offset)))

    # one npc strip a side, so that no gap between two heads is too narrow
    for side, y in (("top", w + offset), ("bottom", -offset - 0.17)):
        boxes = [box for _, box in pins["g"] if (box.center().y > w) == (side == "top")]
        if boxes:
            _box(cell, "npc", min(box.left for box in boxes) - 0.04, y - 0.1, max(box.right for box in boxes) + 0.04, y + 0.27)

    # implants and wells
    body = db.DBox(0, 0, length, w)
    _box(cell, "nsdm" if kind.startswith("n") else "psdm", *_edges(_grow(body, IMPLANT)))
    if kind.startswith("p"):
        _box(cell, "nwell", *_edges(_grow(body, NWELL)))
    if kind.endswith("_lvt"):
        _box(cell, "lvtn", *_edges(_grow(body, LVTN)))
    pins["bbox"] = cell.dbbox()
    return cell, pins


def res_high_po(layout, w, l, name=None):
    if w < 0.35:
        raise ValueError("res_high_po needs w >= 0.35")
    w, l = snap(w), snap(l)
    cell = _new_cell(layout, name, f"res_high_po_w{w:g}_l{l:g}".replace(".", "p"))
    total = l + 2 * RES_HEAD
    _box(cell, "poly", 0, 0, w, total)
    _box(cell, "poly.res", 0, RES_HEAD, w, RES_HEAD + l)
    _box(cell, "psdm", -0.11, -0.11, w + 0.11, total + 0.11)
    _box(cell, "npc", -0.095, -0.095, w + 0.095, total + 0.095)
    _box(cell, "rpm", -0.2, -0.2, w + 0.2, total + 0.2)

    # contact heads, slotted licons
    pins = {}
    slot_w, slot_l = RES_SLOT
    if w >= 2 * RES_SLOT_MARGIN + slot_w:
        xs = _starts(RES_SLOT_MARGIN, w - RES_SLOT_MARGIN, slot_w, RES_SLOT_PITCH - slot_w)
    else:
        xs = [snap((w - slot_w) / 2)]
    for pin, y in (("a", 0.08), ("b", total - 0.08 - slot_l)):
        for x in xs:
            _box(cell, "licon", x, y, x + slot_w, y + slot_l)
        li = _box(cell, "li1", 0, y - 0.08, w, y + slot_l + 0.08)
        cuts = _cuts(cell, "mcon", 0.17, 0.19, _grow(li, -0.06))
        pins[pin] = [("met1", _metal(cell, "met1", _grow(cuts, 0.06)))]
    pins["bbox"] = cell.dbbox()
    return cell, pins


def mim(layout, w, l, name=None):
    w, l = snap(w), snap(l)
    cell = _new_cell(layout, name, f"cap_mim_m3_1_w{w:g}_l{l:g}".replace(".", "p"))
    _box(cell, "capm", 0, 0, w, l)

    # bottom plate, with a strip below for its connection
    plate = _box(cell, "met3", -CAPM_ENCLOSURE, -CAPM_ENCLOSURE - MIM_STRIP, w + CAPM_ENCLOSURE, l + CAPM_ENCLOSURE)
    strip = db.DBox(plate.left, plate.bottom, plate.right, plate.bottom + MIM_STRIP)

    # top plate, contacted along a strip through its middle
    # Met4 over the whole plate would be extracted as more capacitance to the bottom plate, which the
    # capm between them shields in silicon, so only a strip is drawn.
    middle = snap(l / 2)
    cuts = _cuts(cell, "via3", 0.2, 0.2, _grow(db.DBox(0, middle - MIM_TOP_STRIP / 2, w, middle + MIM_TOP_STRIP / 2), -0.2, 0))
    top = _box(cell, "met4", *_edges(_grow(cuts, 0.065)))
    return cell, {"top": [("met4", top)], "bottom": [("met3", strip)], "bbox": cell.dbbox()}


def tap_ring(layout, inner, kind, width=TAP_WIDTH, name=None):
    if kind not in ("p", "n"):
        raise ValueError("a tap ring is of kind 'p' or 'n'")
    if width < TAP_WIDTH:
        raise ValueError(f"a tap ring needs width >= {TAP_WIDTH}")
    width = snap(width)
    cell = _new_cell(layout, name, f"tap_ring_{kind}")
    inside = db.DBox(snap(inner.left - RING_GAP), snap(inner.bottom - RING_GAP), snap(inner.right + RING_GAP), snap(inner.top + RING_GAP))
    outside = _grow(inside, width)
    sides = [db.DBox(outside.left, outside.bottom, outside.right, inside.bottom),
             db.DBox(outside.left, inside.top, outside.right, outside.top),
             db.DBox(outside.left, inside.bottom, inside.left, inside.top),
             db.DBox(inside.right, inside.bottom, outside.right, inside.top)]

    # tap, li1 and met1 on every side, contacts kept clear of the corners
    pins = {"ring": []}
    for number, side in enumerate(sides):
        _box(cell, "tap", *_edges(side))
        _box(cell, "li1", *_edges(side))
        pins["ring"].append(("met1", _box(cell, "met1", *_edges(side))))
        area = _grow(side, -0.12, -0.06) if number < 2 else _grow(side, -0.06, -0.19)
        if min(area.width(), area.height()) > 0.17 - 1e-6:
            for x in _starts(area.left, area.right, 0.17, 0.19):
                for y in _starts(area.bottom, area.top, 0.17, 0.19):
                    _box(cell, "licon", x, y, x + 0.17, y + 0.17)
                    _box(cell, "mcon", x, y, x + 0.17, y + 0.17)

    # implant and well
    for side in sides:
        _box(cell, "psdm" if kind == "p" else "nsdm", *_edges(_grow(side, IMPLANT)))
    if kind == "n":
        _box(cell, "nwell", *_edges(_grow(outside, NWELL)))
    pins["bbox"] = cell.dbbox()
    return cell, pins
