"""Arrevo integrator section, drawn from the kit's layers: python arrevo_section.py OUT.gds"""

import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

# device sizes, as in the schematic (W and L in um, units in parallel)
PAIR_W, PAIR_L, PAIR_FINGERS = 24, 1, 4
TAIL_W, TAIL_L, TAIL_UNITS = 1.5, 10, 12
RES_W, RES_L, RES_SEGMENTS = 2.85, 129.35, 4
LOAD_W, LOAD_L, LOAD_UNITS, LOAD_CMFB_UNITS = 2.4, 8, 9, 3
CAS_W, CAS_L, CAS_FINGERS = 48, 1, 8

SENSE_W, SENSE_L, SENSE_FINGERS = 8, 1, 4
CMFB_TAIL_UNITS = 8
CMFB_LOAD_UNITS = 8
CMFB_CAS_W, CMFB_CAS_L, CMFB_CAS_FINGERS = 32, 1, 8

# MIM bank: lower case units are fixed (bottom plate on vss), upper case switched (on cswp or cswn), each
# column listed from the bottom row up
FIXED_SIZE, SWITCHED_SIZE = 15.19, 15.39
FIXED_UNITS, SWITCHED_UNITS = 10, 12
BANK = ["pnnp", "PPPP", "NNNN", "nppn", "NNNN", "pnnp", "PPPP", "nppn", "PPPP", "NNNN", "pnnp"]
PLATES = {"p": ("outp", "vss"), "n": ("outn", "vss"), "P": ("outp", "cswp"), "N": ("outn", "cswn")}
MIM_ROOM = 16.1  # every unit sits in a slot this size, so either size can be trimmed by 0.6 um in place

NDIODE_W, NDIODE_L, NDIODE_UNITS = 1.5, 10, 5
NREP_W, NREP_L, NREP_FINGERS = 10, 1, 2
PDIODE_W, PDIODE_L, PDIODE_UNITS = 2.4, 8, 5
PREP_W, PREP_L, PREP_FINGERS = 20, 1, 4
SINK_W, SINK_L, SINK_UNITS = 1.5, 10, 9
PCAS_W, PCAS_L, PCAS_UNITS = 2.4, 8, 4
ENP_W, ENN_W, EN_L = 1, 0.5, 0.15
CLAMP_W, CLAMP_L = 1, 0.15
DECAP_W, DECAP_L = 10, 10

INV_W, INV_L = 1, 1
SWITCH_N_W, SWITCH_N_L, SWITCH_N_FINGERS = 2, 0.15, 24
SWITCH_P_W, SWITCH_P_L = 4, 0.35
EQUALIZER_W, EQUALIZER_L = 4, 0.35
BANK_SWITCH_W, BANK_SWITCH_L = 6, 0.15
BANK_RESET_W, BANK_RESET_L = 1, 0.15

# drawing grid
BUS_WIDTH, BUS_PITCH = 0.4, 0.9
TRUNK_WIDTH, TRUNK_PITCH = 0.6, 1.4
CLEAR = 0.6
SEGMENT_GAP = 0.8
ROW_GAP = 1.0
BLOCK_GAP = 3.0
CHANNEL_GAP = {"left": 1.6, "right": 3.0}  # the left channel sits closer, so that full's track costs no width
RES_GAP = 1.0
MIM_GAP, LINE_WIDTH, STUB_WIDTH = 2.2, 1.0, 2.0  # 0.6 either side of a line, so the bank fits the tails' width
PLATE_CLEAR = 0.2  # first vss strip to the outer outp line, where extracted outp and outn match to vss

PORTS = "vdd vss inap inan inbp inbn outp outn senp senn vcm ibn ibp en pre full".split()
PROBES = ["pcas", "cmfb"]
# Ports with a single bus still get a trunk in the left channel, carried down as far as the named port's, where
# the top level picks it up.
FLOORS = {"full": "en"}
RAIL = {"p": "vss", "n": "vdd"}
PAIRS = [("outp", "outn"), ("a.sp", "a.sn"), ("b.sp", "b.sn"), ("ta", "tb"), ("cswp", "cswn")]
LOADS = [("a.lp", "a.ln"), ("b.lp", "b.ln")]
STRAPS = ["a.lp", "b.lp", "b.ln", "a.ln"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("arrevo_section")


def layer(name):
    return devices.layer(layout, name)


class Block:
    """Shapes of one device group in its own coordinates, moved into place at the end."""

    def __init__(self, ring=None, reach="full"):
        self.ring, self.reach = ring, reach
        self.cells, self.wires, self.vias, self.buses = [], [], [], []
        self.box = db.DBox()

    def place(self, cell, pins, vector):
        self.cells.append((cell, db.DCplxTrans(vector)))
        self.box += pins["bbox"].moved(vector)
        return {name: boxes.moved(vector) if name == "bbox" else [(metal, box.moved(vector)) for metal, box in boxes]
                for name, boxes in pins.items()}

    def wire(self, metal, box):
        self.wires.append((metal, box))

    def via(self, bottom, upper, box):
        self.vias.append((bottom, upper, box))

    def bus(self, net, box):
        self.buses.append([net, box])
        return box

    def add(self, other, vector):
        self.cells += [(cell, db.DCplxTrans(vector) * trans) for cell, trans in other.cells]
        self.wires += [(metal, box.moved(vector)) for metal, box in other.wires]
        self.vias += [(bottom, upper, box.moved(vector)) for bottom, upper, box in other.vias]
        self.buses += [[net, box.moved(vector)] for net, box in other.buses]
        self.box += other.box.moved(vector)


# device cells, drawn once for each size

made = {}


def device(kind, w, l, nf, gate):
    key = (kind, w, l, nf, gate)
    if key not in made:
        made[key] = devices.mos(layout, kind, w, l, nf, gate=gate)
    return made[key]


def segment(kind, w, l, strips, gates, gate="top"):
    return {"kind": kind, "w": w, "l": l, "strips": strips, "gates": gates, "gate": gate}


def fingers(rail, units):
    """Cut units [(gate, drain)] into diffusions that share their rail strips: [(strips, gates)]."""
    pieces, strips, gates = [], [rail], []
    for gate, drain in units:
        if strips[-1] != rail and strips[-1] != drain:
            pieces.append((strips, gates))
            strips, gates = [rail], []
        gates.append(gate)
        strips.append(drain if strips[-1] == rail else rail)
    pieces.append((strips, gates))
    return pieces


def spread(count, chosen):
    """Indices of chosen items spread evenly over count."""
    return {int((index + 0.5) * count / chosen) for index in range(chosen)}


def interleave(groups, rows):
    """Rows of units [(gate, drain)]: pairs of fingers around one drain strip in ABBA order, each row
    turned whichever way keeps the drains' centroids closest together."""
    pairs = {drain: [gates[i:i + 2] for i in range(0, len(gates), 2)] for drain, gates in groups.items()}
    order, sequence, turn = list(groups), [], 0
    while any(pairs.values()):
        for drain in order if turn % 2 == 0 else order[::-1]:
            if pairs[drain]:
                sequence.append([(gate, drain) for gate in pairs[drain].pop(0)])
        turn += 1
    size = -(-len(sequence) // rows)
    chosen, sums = [], {drain: 0 for drain in groups}

    def spread_of(chunk):
        trial = dict(sums)
        for place, pair in enumerate(chunk):
            trial[pair[0][1]] += place
        return max(trial.values()) - min(trial.values()), trial

    for start in range(0, len(sequence), size):
        chunk = sequence[start:start + size]
        chunk = min((chunk, chunk[::-1]), key=lambda option: spread_of(option)[0])
        sums = spread_of(chunk)[1]
        chosen.append([unit for pair in chunk for unit in pair])
    return chosen


def unit_row(kind, w, l, rail, units):
    """One row of equal units on a supply rail, with a dummy finger at each end."""
    ends = [(rail, rail)]
    return [segment(kind, w, l, strips, gates) for strips, gates in fingers(rail, ends + units + ends)]


def dummy(kind, w, l, tie, nf=1):
    return segment(kind, w, l, [tie] * (nf + 1), [tie] * nf)


def alternating(source, drain, nf):
    return [source if index % 2 == 0 else drain for index in range(nf + 1)]


def common_drain(drain, first, second, count):
    """Strips of two devices of count fingers each that share their drain, in ABBA order."""
    strips = []
    for index in range(count + 1):
        strips.append(first if index % 2 == 0 else second)
        if index < count:
            strips.append(drain)
    return strips


# rows and buses

def row_block(segments, rail, order=None, gate_order=None):
    """One row of segments from y = 0 up: drain and source buses under it, gate buses over it. order and
    gate_order give the buses from the bottom up, a net listed twice being a shield; strips go to the lowest
    bus of their net and gates to the highest."""
    block = Block()
    placed, spaces = [], {}
    for item in segments:
        if "space" in item:
            spaces[len(placed)] = item["space"]
            continue
        cell, pins = device(item["kind"], item["w"], item["l"], len(item["gates"]), item["gate"])
        placed.append((item, cell, pins, min(box.bottom for _, box in pins["sd"])))
    strip_nets = list(dict.fromkeys(net for item, *_ in placed for net in item["strips"]))
    gate_nets = list(dict.fromkeys(net for item, *_ in placed for net in item["gates"]))
    if rail not in strip_nets:
        strip_nets.insert(0, rail)
    if order:
        assert set(order) >= set(strip_nets), "bus order misses a net"
        strip_nets = order
    if gate_order:
        assert set(gate_order) >= set(gate_nets), "gate bus order misses a net"
        gate_nets = gate_order

    below = max(base - pins["bbox"].bottom for _, _, pins, base in placed)
    baseline = len(strip_nets) * BUS_PITCH + CLEAR + below
    x, pinned = 0.0, []
    for index, (item, cell, pins, base) in enumerate(placed):
        if index in spaces:
            block.gap = db.DBox(x - SEGMENT_GAP, 0, x - SEGMENT_GAP + spaces[index], 0)
            x += spaces[index] - SEGMENT_GAP
        pinned.append((item, block.place(cell, pins, db.DVector(x - pins["bbox"].left, baseline - base))))
        x = pinned[-1][1]["bbox"].right + SEGMENT_GAP
    left, right = block.box.left, block.box.right
    above = block.box.top + CLEAR

    buses = {}
    for index, net in enumerate(strip_nets):
        bus = block.bus(net, db.DBox(left, index * BUS_PITCH, right, index * BUS_PITCH + BUS_WIDTH))
        buses.setdefault(("sd", net), bus)
    for index, net in enumerate(gate_nets):
        bottom = above + index * BUS_PITCH
        buses["g", net] = block.bus(net, db.DBox(left, bottom, right, bottom + BUS_WIDTH))

    # Both nets of a pair drop to the lower of their two buses, so that their strips are equally long over
    # the well and cross each other's bus.
    depth = {net: bus.bottom for (kind, net), bus in buses.items() if kind == "sd"}
    for plus, minus in PAIRS + LOADS:
        if plus in depth and minus in depth:
            depth[plus] = depth[minus] = min(depth[plus], depth[minus])

    for item, pins in pinned:
        for net, (_, box) in zip(item["strips"], pins["sd"]):
            bus = buses["sd", net]
            block.wire("met1", db.DBox(box.left, depth[net], box.right, box.bottom + 0.01))
            block.via("met1", "met2", db.DBox(box.left, bus.bottom, box.right, bus.top))
        for net, (_, box) in zip(item["gates"], pins["g"]):
            bus = buses["g", net]
            half = min(0.3, box.width() / 2)
            box = db.DBox(box.center().x - half, box.bottom, box.center().x + half, box.top)
            block.wire("met1", db.DBox(box.left, box.top - 0.01, box.right, bus.top))
            block.via("met1", "met2", db.DBox(box.left, bus.bottom, box.right, bus.top))
    block.box += db.DBox(left, 0, right, above + len(gate_nets) * BUS_PITCH - BUS_PITCH + BUS_WIDTH)
    return block


def mos_block(rows, ring, reach="full", orders=(), gate_orders=()):
    """Each row in a guard ring of its own, so that no diffusion is far from a tap: a list of blocks."""
    blocks = []
    for row, order, gate_order in itertools.zip_longest(rows, orders, gate_orders):
        block = Block(ring, reach)
        inner = row_block(row, RAIL[ring], order, gate_order)
        block.add(inner, db.DVector())
        if hasattr(inner, "gap"):
            block.gap = inner.gap
        blocks.append(block)
    return blocks


# device groups

def gm_loads():
    """Load units of both transconductors, interleaved A/B and p/n, over their cascodes."""
    kind = "pfet_01v8_lvt"
    groups = {net: ["ibp"] * (LOAD_UNITS + LOAD_CMFB_UNITS) for net in ("a.lp", "a.ln", "b.lp", "b.ln")}
    rows = interleave(groups, 2)

    # The CMFB drives the fingers at the same places along x in every load net.
    for net in groups:
        places = sorted((place, row) for row, units in enumerate(rows) for place, (_, drain) in enumerate(units) if drain == net)
        for index in spread(len(places), LOAD_CMFB_UNITS):
            place, row = places[index]
            rows[row][place] = ("cmfb", net)
    finger = CAS_W / CAS_FINGERS
    cascodes = [dummy(kind, finger, CAS_L, "vdd"),
                segment(kind, finger, CAS_L, common_drain("outp", "a.lp", "b.lp", CAS_FINGERS), ["pcas"] * 2 * CAS_FINGERS),
                {"space": len(STRAPS) * TRUNK_PITCH + 2 * CLEAR},
                segment(kind, finger, CAS_L, common_drain("outn", "a.ln", "b.ln", CAS_FINGERS), ["pcas"] * 2 * CAS_FINGERS),
                dummy(kind, finger, CAS_L, "vdd")]
    loads = [unit_row(kind, LOAD_W, LOAD_L, "vdd", row) for row in rows]

    # Load drains follow the rail and the outputs do not, so each group gets shields of its own kind: vss
    # beside the outputs, vdd beside the load drains. The two load rows take mirrored bus orders.
    orders = [["vdd", "a.lp", "b.lp", "b.ln", "a.ln"], ["vdd", "a.ln", "b.ln", "b.lp", "a.lp"],
              ["vss", "outp", "outn", "vss", "vdd", "a.lp", "b.lp", "b.ln", "a.ln", "vdd"]]
    return mos_block(loads[::-1] + [cascodes], "n", orders=orders)


def gm_tails():
    groups = {net: ["ibn"] * TAIL_UNITS for net in ("a.sp", "a.sn", "b.sp", "b.sn")}
    # mirrored bus orders, so that each source net meets the same neighbours
    orders = [["vss", "a.sp", "a.sn", "b.sn", "b.sp"], ["vss", "a.sn", "a.sp", "b.sp", "b.sn"]]
    return mos_block([unit_row("nfet_01v8", TAIL_W, TAIL_L, "vss", row) for row in interleave(groups, 2)], "p", orders=orders)


def gm_pair(side):
    """Input pair of one transconductor in units of two fingers, ABBA, dummies at the ends."""
    kind, finger = "nfet_01v8_lvt", PAIR_W / PAIR_FINGERS
    plus = segment(kind, finger, PAIR_L, [f"{side}.sp", "outn", f"{side}.sp"], [f"in{side}p"] * 2)
    minus = segment(kind, finger, PAIR_L, [f"{side}.sn", "outp", f"{side}.sn"], [f"in{side}n"] * 2)
    units = [plus, minus, minus, plus] * (PAIR_FINGERS // 4)
    row = [dummy(kind, finger, PAIR_L, "vss", 2)] + units + [dummy(kind, finger, PAIR_L, "vss", 2)]
    order = ["vss", f"{side}.sp", "outn", "vss", "outp", f"{side}.sn", "vss"]
    gates = ["vss", f"in{side}p", f"in{side}n", "vss"]
    return mos_block([row], "p", "left" if side == "a" else "right", [order], [gates])[0]


def degeneration():
    """Resistor segments of A and B side by side, turned to run along x, with a dummy at each end."""
    block = Block("p", "left")
    cell, pins = devices.res_high_po(layout, RES_W, RES_L)
    turn = db.DCplxTrans(1, 90, False, 0, 0)
    outline = turn * pins["bbox"]
    ends = sorted((turn * box for _, box in pins["a"] + pins["b"]), key=lambda end: end.left)
    names = ["dummy"] + [f"a{index}" for index in range(RES_SEGMENTS)] + [f"b{index}" for index in range(RES_SEGMENTS)] + ["dummy"]
    base = BUS_WIDTH + CLEAR
    placed = []
    for index, name in enumerate(names):
        vector = db.DVector(-outline.left, base + index * (outline.height() + RES_GAP) - outline.bottom)
        block.cells.append((cell, db.DCplxTrans(vector) * turn))
        block.box += outline.moved(vector)
        placed.append([end.moved(vector) for end in ends])
    block.bus("vss", db.DBox(block.box.left, 0, block.box.right, BUS_WIDTH))

    for side in "ab":
        chain = [placed[index] for index, name in enumerate(names) if name.startswith(side)]
        for index in range(RES_SEGMENTS - 1):
            end = 1 - index % 2
            low, high = chain[index][end], chain[index + 1][end]
            block.wire("met1", db.DBox(low.left, low.center().y, low.right, high.center().y))
        for net, end in ((f"{side}.sp", chain[0][0]), (f"{side}.sn", chain[-1][RES_SEGMENTS % 2])):
            bus = db.DBox(end.left, end.center().y - BUS_WIDTH / 2, end.right, end.center().y + BUS_WIDTH / 2)
            block.via("met1", "met2", block.bus(net, bus))
    block.dummies = [placed[0], placed[-1]]
    return block


def mim_bank():
    """MIM units in common-centroid columns, their top plates joined by met4 lines in the gaps and each column's
    bottom plates by a met3 strip of its own."""
    block = Block()
    units = {kind: devices.mim(layout, size, size) for kind, size in (("fixed", FIXED_SIZE), ("switched", SWITCHED_SIZE))}
    assert max(FIXED_SIZE, SWITCHED_SIZE) <= MIM_ROOM, "a MIM unit larger than the bank's slots"
    for letter, count in (("p", FIXED_UNITS), ("n", FIXED_UNITS), ("P", SWITCHED_UNITS), ("N", SWITCHED_UNITS)):
        assert sum(column.count(letter) for column in BANK) == count, f"the bank holds a wrong number of {letter} units"
    outline = units["fixed"][1]["bbox"]
    slot_x, slot_y = outline.width() - FIXED_SIZE + MIM_ROOM, outline.height() - FIXED_SIZE + MIM_ROOM
    pitch_x, rows = slot_x + MIM_GAP, len(BANK[0])
    gaps = [(-MIM_GAP / 2 + index * pitch_x, "outp" if index % 2 == 0 else "outn") for index in range(len(BANK) + 1)]
    height = rows * slot_y

    # Rows abut, since a column's units share their bottom plate. Each unit is centred in its slot.
    block.strips = []
    for column, names in enumerate(BANK):
        cell, pins = units["fixed" if names.islower() else "switched"]
        outline, strip = pins["bbox"], db.DBox()
        left = column * pitch_x + devices.snap((slot_x - outline.width()) / 2)
        for row, name in enumerate(names):
            bottom = row * slot_y + devices.snap((slot_y - outline.height()) / 2)
            unit = block.place(cell, pins, db.DVector(left - outline.left, bottom - outline.bottom))
            strip += unit["bbox"]
            net = PLATES[name][0]
            plate = unit["top"][0][1]
            x = next(x for x, line in gaps[column:column + 2] if line == net)
            middle = plate.center().y
            block.wire("met4", db.DBox(min(x, plate.left), middle - STUB_WIDTH / 2, max(x, plate.right), middle + STUB_WIDTH / 2))
        block.strips.append([PLATES[names[0]][1], strip])

    # The first column's vss strip reaches out towards the outp line at the bank's edge. That gives outp the 3.3 fF
    # to vss that it lacks against outn over the rest of the extracted section.
    strip = block.strips[0][1]
    block.strips[0][1] = db.DBox(gaps[0][0] + LINE_WIDTH / 2 + PLATE_CLEAR, strip.bottom, strip.right, strip.top)
    block.lines = [[net, db.DBox(x - LINE_WIDTH / 2, -MIM_GAP / 2, x + LINE_WIDTH / 2, height + MIM_GAP / 2)] for x, net in gaps]
    for _, line in block.lines:
        block.box += line

    # The lines end on buses of their own above the bank, outside every well. A strap takes each bus up to
    # the cascodes.
    base = height + MIM_GAP / 2 + CLEAR
    for index, net in enumerate(["vss", "outp", "vss", "outn", "vss"]):
        block.box += block.bus(net, db.DBox(gaps[0][0], base + index * BUS_PITCH, gaps[-1][0], base + index * BUS_PITCH + BUS_WIDTH))
    return block


def bank_switches():
    """Both bank switches sharing their vss strip, then both plate resets, between dummies of their own sizes."""
    kind, w, l = "nfet_01v8", BANK_SWITCH_W, BANK_SWITCH_L
    row = [dummy(kind, w, l, "vss"), segment(kind, w, l, ["cswp", "vss", "cswn"], ["full"] * 2, "bar")]

    # The reset devices face the switches with cswn, so that each drain still has like neighbours.
    w, l = BANK_RESET_W, BANK_RESET_L
    row += [segment(kind, w, l, ["cswn", "vss", "cswp"], ["pre"] * 2, "bar"), dummy(kind, w, l, "vss")]

    # Its buses leave to the left only, so that the gate buses stay out from under the bank.
    return mos_block([row], "p", "left", orders=[["vss", "cswp", "vss", "cswn", "vss"]])[0]


def cmfb_amplifier():
    """Tails and interdigitated input pairs in a p ring, diode and dump loads with their cascodes in an n ring."""
    kind, finger = "nfet_01v8_lvt", SENSE_W / SENSE_FINGERS
    half = SENSE_FINGERS // 2

    def pair(tail, sense):
        units = [(sense, "sense")] * half + [("vcm", "cmfb")] * SENSE_FINGERS + [(sense, "sense")] * half
        (strips, gates), = fingers(tail, units)
        return segment(kind, finger, SENSE_L, strips, gates)

    pairs = [dummy(kind, finger, SENSE_L, "vss", 2), pair("ta", "senp"), pair("tb", "senn"), dummy(kind, finger, SENSE_L, "vss", 2)]
    tails = interleave({"ta": ["ibn"] * CMFB_TAIL_UNITS, "tb": ["ibn"] * CMFB_TAIL_UNITS}, 1)[0]
    lower = mos_block([pairs, unit_row("nfet_01v8", TAIL_W, TAIL_L, "vss", tails)], "p",
                      orders=[["sense", "cmfb", "vss", "ta", "tb", "vss"]], gate_orders=[["vss", "senp", "vcm", "senn", "vss"]])

    kind, finger = "pfet_01v8_lvt", CMFB_CAS_W / CMFB_CAS_FINGERS
    cascodes = [dummy(kind, finger, CMFB_CAS_L, "vdd"),
                segment(kind, finger, CMFB_CAS_L, alternating("dtop", "cmfb", CMFB_CAS_FINGERS), ["pcas"] * CMFB_CAS_FINGERS),
                segment(kind, finger, CMFB_CAS_L, alternating("utop", "sense", CMFB_CAS_FINGERS), ["pcas"] * CMFB_CAS_FINGERS),
                dummy(kind, finger, CMFB_CAS_L, "vdd")]
    loads = interleave({"dtop": ["cmfb"] * CMFB_LOAD_UNITS, "utop": ["sense"] * CMFB_LOAD_UNITS}, 1)[0]
    upper = mos_block([unit_row(kind, LOAD_W, LOAD_L, "vdd", loads), cascodes], "n")
    return lower, upper


def bias():
    """Bias diodes and replicas, pcas generator, enable and precharge inverters, clamps and decaps."""
    diodes = interleave({"nrep": ["ibn"] * NDIODE_UNITS, "pcas": ["ibn"] * SINK_UNITS}, 1)[0]
    others = [segment("nfet_01v8_lvt", NREP_W / NREP_FINGERS, NREP_L, alternating("nrep", "ibn", NREP_FINGERS), ["vcm"] * NREP_FINGERS),
              segment("nfet_01v8", DECAP_W, DECAP_L, ["vss", "vss"], ["ibn"]),
              segment("nfet_01v8", ENN_W, EN_L, ["vss", "en_b"], ["en"], "bar"),
              segment("nfet_01v8", CLAMP_W, CLAMP_L, ["vss", "ibn"], ["en_b"], "bar"),
              segment("nfet_01v8", INV_W, INV_L, ["vss", "pre_b"], ["pre"])]
    lower = mos_block([others, unit_row("nfet_01v8", NDIODE_W, NDIODE_L, "vss", diodes)], "p")

    diodes = interleave({"prep": ["ibp"] * PDIODE_UNITS}, 1)[0]
    others = unit_row("pfet_01v8_lvt", PCAS_W, PCAS_L, "vdd", [("pcas", "pcas")] * PCAS_UNITS)
    others += [segment("pfet_01v8_lvt", PREP_W / PREP_FINGERS, PREP_L, alternating("prep", "ibp", PREP_FINGERS), ["pcas"] * PREP_FINGERS),
              segment("pfet_01v8", DECAP_W, DECAP_L, ["vdd", "vdd"], ["ibp"]),
              segment("pfet_01v8", DECAP_W, DECAP_L, ["vdd", "vdd"], ["pcas"]),
              segment("pfet_01v8", ENP_W, EN_L, ["vdd", "en_b"], ["en"], "bar"),
              segment("pfet_01v8", INV_W, INV_L, ["vdd", "pre_b"], ["pre"])]
    others += [segment("pfet_01v8", CLAMP_W, CLAMP_L, ["vdd", net], ["en"], "bar") for net in ("ibp", "pcas", "cmfb")]
    upper = mos_block([unit_row("pfet_01v8_lvt", PDIODE_W, PDIODE_L, "vdd", diodes), others], "n")
    return lower, upper


def precharge():
    """Switches to vcm and the p/n equalizer, each row mirrored about its middle with outp and outn swapped, so
    that both outputs have the same neighbours. The inverter that drives pre_b sits in the bias rows."""
    kind, w, l = "nfet_01v8_lvt", SWITCH_N_W, SWITCH_N_L
    strips = ["vcm"]
    for net in ("outp", "outn"):
        strips += [net, "vcm"] * (SWITCH_N_FINGERS // 2)
    switches = segment(kind, w, l, strips, ["pre"] * 2 * SWITCH_N_FINGERS, "bar")

    # The vcm bus sits on top, so that the vcm strips cross neither output bus. Between the two outputs they
    # put 1.2 fF more of vcm on outn, and the macro lost 3 dB of its ripple symmetry.
    lower = mos_block([[dummy(kind, w, l, "vss"), switches, dummy(kind, w, l, "vss")]],
                      "p", orders=[["vss", "outp", "outn", "vss", "vcm"]])

    # Equalizer halves on either side of the pfet switches, both turned the same way, so that the mirror image
    # of each, with outp and outn swapped, is the other.
    kind, w, l = "pfet_01v8_lvt", EQUALIZER_W, EQUALIZER_L
    halves = [segment(kind, w, l, ["outp", "outn"], ["pre_b"], "bar") for _ in range(2)]
    kind, w, l = "pfet_01v8", SWITCH_P_W, SWITCH_P_L
    switches = segment(kind, w, l, ["outp", "vcm", "outn"], ["pre_b"] * 2, "bar")
    upper = mos_block([[dummy(kind, w, l, "vdd"), halves[0], switches, halves[1], dummy(kind, w, l, "vdd")]],
                      "n", orders=[["vdd", "vss", "outp", "vcm", "outn", "vss", "vdd"]])
    return lower, upper


# rings, placement and wiring

def enclose(block):
    """Guard ring around a block: devices and buses inside, buses leave over it on met2."""
    inner = block.box
    for _, bus in block.buses:
        inner += db.DBox(block.box.left, bus.bottom, block.box.right, bus.top)
    cell, pins = devices.tap_ring(layout, inner, block.ring)
    block.cells.append((cell, db.DCplxTrans()))
    block.sides = sorted((box for _, box in pins["ring"] if box.height() > box.width()), key=lambda box: box.left)
    block.edges = sorted((box for _, box in pins["ring"] if box.height() <= box.width()), key=lambda box: box.bottom)
    block.box += pins["bbox"]


def shift(block, vector):
    moved = Block(block.ring, block.reach)
    moved.add(block, vector)
    for name in ("sides", "edges", "lines", "strips", "dummies", "gap"):
        if hasattr(block, name):
            value = getattr(block, name)
            if name in ("lines", "strips"):
                value = [[net, box.moved(vector)] for net, box in value]
            elif name == "dummies":
                value = [[end.moved(vector) for end in ends] for ends in value]
            else:
                value = value.moved(vector) if isinstance(value, db.DBox) else [box.moved(vector) for box in value]
            setattr(moved, name, value)
    return moved


def tracks(spans):
    """Channel tracks for trunks {net: (bottom, top)}: nets whose spans do not overlap share a track."""
    ends, chosen = [], {}
    for net, (bottom, top) in sorted(spans.items(), key=lambda item: item[1]):
        track = next((index for index, end in enumerate(ends) if end + TRUNK_PITCH < bottom), len(ends))
        ends[track:track + 1] = [top]
        chosen[net] = track
    return chosen


def channel(spans):
    """Tracks of one channel, from the blocks outward: the trunks of each p/n pair between vss shields, then the
    other nets. Both trunks of a pair take the pair's whole span, so that every bus crossing one crosses both,
    and the shields take the channel's."""
    pairs = {}
    for plus, minus in PAIRS:
        if plus in spans and minus in spans:
            pairs[plus] = spans[plus] = spans[minus] = (min(spans[plus][0], spans[minus][0]), max(spans[plus][1], spans[minus][1]))
    slots = tracks(pairs)
    count = max(slots.values(), default=-1) + 1
    chosen = {"vss": list(range(0, 4 * count + 1, 2))}
    for plus, minus in PAIRS:
        if plus in slots:
            chosen[plus], chosen[minus] = [4 * slots[plus] + 1], [4 * slots[plus] + 3]
    others = {net: span for net, span in spans.items() if net not in chosen}
    chosen.update({net: [4 * count + 1 + track] for net, track in tracks(others).items()})
    bottom, top = min(span[0] for span in spans.values()), max(span[1] for span in spans.values())
    spans["vss"] = (bottom, top)
    return chosen


def build(path):
    loads, tails = gm_loads(), gm_tails()
    pair_a, bank, pair_b = gm_pair("a"), mim_bank(), gm_pair("b")
    switches = bank_switches()
    resistors = degeneration()
    precharge_n, precharge_p = precharge()
    cmfb_n, cmfb_p = cmfb_amplifier()
    bias_n, bias_p = bias()
    groups = loads + tails + [pair_a, pair_b, switches, resistors] + precharge_n + precharge_p + cmfb_n + cmfb_p + bias_n + bias_p
    for block in groups:
        enclose(block)

    # Middle tier: pair A, MIM bank, pair B. The bank's switches sit under pair A, their source and drain buses
    # just under the bank, where the vss bus over the drain buses clears the ends of the top plate lines.
    middle = bank.box.center().y
    pair_a = shift(pair_a, db.DVector(bank.box.left - BLOCK_GAP - pair_a.box.right, middle - pair_a.box.center().y))
    pair_b = shift(pair_b, db.DVector(bank.box.right + BLOCK_GAP - pair_b.box.left, middle - pair_b.box.center().y))
    shield = max(box.top for name, box in switches.buses if name in ("cswp", "cswn")) + BUS_PITCH
    switches = shift(switches, db.DVector(bank.box.left - BLOCK_GAP - switches.box.right, bank.box.bottom - CLEAR - shield))

    # tiers from the top down, each centred on x = 0
    tiers = [[block] for block in loads] + [[pair_a, bank, pair_b, switches]] + [[block] for block in tails + [resistors]]
    tiers += [[block] for block in precharge_n + precharge_p + cmfb_n + cmfb_p + bias_p + bias_n]
    placed, y = [], 0.0
    for tier in tiers:
        outline = db.DBox()
        for block in tier:
            outline += block.box
        placed += [shift(block, db.DVector(-outline.center().x, y - outline.top)) for block in tier]
        y -= outline.height() + BLOCK_GAP
    cascodes = placed[len(loads) - 1]
    bank, switches = placed[len(loads) + 1], placed[len(loads) + 3]

    shapes = {}
    for block in placed:
        for cell, trans in block.cells:
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for metal, box in block.wires:
            shapes.setdefault(metal, db.Region()).insert(box.to_itype(layout.dbu))
        for bottom, upper, box in block.vias:
            devices.via_stack(layout, top, bottom, upper, box)

    # MIM top plates up to their buses
    for net, line in bank.lines:
        bus = next(box for name, box in bank.buses if name == net)
        shapes.setdefault("met4", db.Region()).insert(db.DBox(line.left, line.bottom, line.right, bus.top).to_itype(layout.dbu))
        devices.via_stack(layout, top, "met2", "met4", db.DBox(line.left, bus.bottom, line.right, bus.top))

    # The switches' source and drain buses run on under the bank, vss across every column and both drain buses as
    # far as the last switched column, so that cswp and cswn are equally long and cross the same strips. Every
    # strip runs down to the vss bus under both drain buses and takes a via on each bus of its own net. A strip
    # that stopped on the lower drain bus would leave that bus's lower edge bare, which gave it 1.3 fF less to vss.
    drains = [box for name, box in switches.buses if name in ("cswp", "cswn")]
    lowest, highest = min(box.bottom for box in drains) - BUS_PITCH, max(box.top for box in drains) + BUS_PITCH
    shared = [entry for entry in switches.buses if entry[1].bottom >= lowest and entry[1].top <= highest]
    for entry in shared:
        net, box = entry
        right = max(strip.right for name, strip in bank.strips if name != "vss") if net != "vss" else bank.box.right
        entry[1] = box + db.DBox(box.left, box.bottom, right, box.top)
    for net, strip in bank.strips:
        shapes.setdefault("met3", db.Region()).insert(db.DBox(strip.left, lowest, strip.right, strip.top).to_itype(layout.dbu))
        for name, bus in shared:
            if name == net:
                devices.via_stack(layout, top, "met2", "met3", db.DBox(strip.left, bus.bottom, strip.right, bus.top))

    # resistor dummies tied to their ring
    resistors = next(block for block in placed if hasattr(block, "dummies"))
    for ends, edge in zip(resistors.dummies, (resistors.edges[0], resistors.edges[-1])):
        for end in ends:
            shapes.setdefault("met1", db.Region()).insert(db.DBox(end.left, min(end.bottom, edge.bottom), end.right, max(end.top, edge.top)).to_itype(layout.dbu))

    # Load drains are strapped on met3 through the middle of the cascode row, and the cascodes' drains down to
    # the MIM's buses, each pair mirrored about the middle. Neither leaves the row for the channels.
    middle = cascodes.gap.center().x
    straps = [(net, middle + (index - (len(STRAPS) - 1) / 2) * TRUNK_PITCH, placed[:len(loads)]) for index, net in enumerate(STRAPS)]
    straps += [(net, middle + sign * (len(STRAPS) + 1) / 2 * TRUNK_PITCH, [cascodes, bank]) for net, sign in (("outp", -1), ("outn", 1))]
    for net, x, blocks in straps:
        buses = [box for block in blocks for name, box in block.buses if name == net]
        strap = db.DBox(x - TRUNK_WIDTH / 2, min(box.bottom for box in buses), x + TRUNK_WIDTH / 2, max(box.top for box in buses))
        shapes.setdefault("met3", db.Region()).insert(strap.to_itype(layout.dbu))
        for box in buses:
            devices.via_stack(layout, top, "met2", "met3", db.DBox(strap.left, box.bottom, strap.right, box.top))
    local = [(cascodes, net) for net in ("outp", "outn")] + [(block, net) for block in placed[:len(loads)] for net in STRAPS]
    local += [(switches, net) for net in ("cswp", "cswn")]
    for block, net in local:
        for name, box in block.buses:
            if name == net:
                shapes.setdefault("met2", db.Region()).insert(box.to_itype(layout.dbu))

    # trunks in the channels on either side, buses stretched out to them
    entries = [(block.reach, entry) for block in placed for entry in block.buses if (block, entry[0]) not in local]
    count, sides = {}, {}
    for _, (net, _) in entries:
        count[net] = count.get(net, 0) + 1
    for reach, (net, _) in entries:
        if count[net] > 1 and reach != "full":
            sides.setdefault(net, set()).add(reach)
    for net in count:
        if count[net] > 1 or net in FLOORS:
            sides.setdefault(net, {"left"})
    bounds = {"left": min(block.box.left for block in placed), "right": max(block.box.right for block in placed)}
    edges = {"left": (bounds["left"] - CHANNEL_GAP["left"], -1), "right": (bounds["right"] + CHANNEL_GAP["right"], 1)}

    # One full-width bus links the two trunks of a net; every other bus goes to its nearer channel. A vss bus
    # goes to both, so that it shields its neighbours all the way out.
    reaches, linked = [], set()
    for reach, (net, box) in entries:
        wanted = sides.get(net, set())
        if reach != "full":
            wanted = wanted & {reach}
        elif len(wanted) > 1 and net in linked and net != "vss":
            wanted = {"left" if box.left - bounds["left"] < bounds["right"] - box.right else "right"}
        elif len(wanted) > 1:
            linked.add(net)
        reaches.append(wanted)
    assert all(net in linked for net, wanted in sides.items() if len(wanted) > 1), "two trunks of one net left apart"

    trunks = {}
    for side, (edge, sign) in edges.items():
        spans = {}
        for wanted, (_, (net, box)) in zip(reaches, entries):
            if side in wanted:
                low, high = spans.get(net, (box.bottom, box.top))
                spans[net] = (min(low, box.bottom), max(high, box.top))
        for net, floor in FLOORS.items():
            if net in spans:
                spans[net] = (min(spans[net][0], spans[floor][0]), spans[net][1])
        for net, chosen in channel(spans).items():
            trunks[net, side] = []
            for track in chosen:
                x = edge + sign * track * TRUNK_PITCH
                trunks[net, side].append(db.DBox(x - TRUNK_WIDTH / 2, spans[net][0], x + TRUNK_WIDTH / 2, spans[net][1]))
                shapes.setdefault("met3", db.Region()).insert(trunks[net, side][-1].to_itype(layout.dbu))
    for wanted, (_, entry) in zip(reaches, entries):
        net, box = entry
        for side in wanted:
            for trunk in trunks[net, side]:
                entry[1] = box = box + db.DBox(trunk.left, box.bottom, trunk.right, box.top)
                devices.via_stack(layout, top, "met2", "met3", db.DBox(trunk.left, box.bottom, trunk.right, box.top))
        shapes.setdefault("met2", db.Region()).insert(box.to_itype(layout.dbu))

    # rings tied to their rail where its buses cross them
    for block in placed:
        if block.ring:
            ties = [db.DBox(side.left, bus.bottom, side.right, bus.top) for net, bus in block.buses for side in block.sides
                    if net == RAIL[block.ring] and bus.left < side.left and bus.right > side.right]
            assert ties, "a guard ring with no tie"
            for box in ties:
                devices.via_stack(layout, top, "met1", "met2", box)

    # ports and probed nets, labelled on a bus
    for net in PORTS + PROBES:
        bus = next(box for block in placed for name, box in block.buses if name == net)
        devices.label(layout, top, "met2", net, db.DPoint(bus.left + 0.3, bus.center().y))

    for metal, region in shapes.items():
        top.shapes(layer(metal)).insert(region.merged())
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
