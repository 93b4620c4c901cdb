"""Boosted OTA layout"""

import sys
from functools import partial
from pathlib import Path

import gdstk

# device sizes: width, length (um) of one finger
SIZES = {
    "tail": (1.2, 0.5),
    "input": (2.0, 0.5),
    "source": (4.0, 1.0),
    "pcas": (4.625, 0.3),
    "ncas": (4.0, 0.5),
    "sink": (3.2, 2.0),
    "cmfb": (1.6, 1.0),
    "bn_tail": (4.0, 1.0),
    "bn_input": (3.4, 0.3),
    "bn_sink": (3.2, 2.0),
    "bn_cas": (0.42, 0.3),
    "bn_load": (2.0, 0.3),
    "bn_comp": (2.7, 2.7),
    "bp_tail": (1.2, 0.5),
    "bp_input": (1.2, 0.3),
    "bp_source": (4.0, 1.0),
    "bp_cas": (1.7, 0.18),
    "bp_load": (2.0, 0.5),
    "bp_comp": (5.0, 5.0),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"met3": (70, 5), "met4": (71, 5)}
PIN = {"met3": (70, 16), "met4": (71, 16)}

# rules used below
CONTACT = 0.17
SD = 0.29            # contacted diffusion between gates and at the ends
PAD_GAP = 0.25       # diffusion edge to gate contact pad
PAD = 0.33           # gate pad height
TRACK = 0.32         # met2 track width
SPINE = 0.34         # met3 spine width
BOOST_PITCH = 0.7  # booster tracks spaced wider, which keeps its inner poles high
BOOST_SPINE = 0.9
TAP_GAP = 0.27
TAP_WIDTH = 0.41
WELL_MARGIN = 0.18


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    """A cell with its met2 tracks and met3 spines, drawn when finished"""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []
        self.spines = []
        self.straps = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def track(self, net, x0, x1, y):
        self.tracks.append([net, min(x0, x1), max(x0, x1), y])

    def spine(self, net, x, y0, y1):
        y0, y1 = min(y0, y1), max(y0, y1)
        if y1 - y0 < 0.5:
            y0, y1 = y0 - 0.25, y1 + 0.25
        self.spines.append((net, x, y0, y1))

    def finish(self):
        # spines reach their tracks and drop a via2 on each
        for net, x, y0, y1 in self.spines:
            self.rect("met3", x - SPINE / 2, y0 - 0.25, x + SPINE / 2, y1 + 0.25)
            hits = [track for track in self.tracks if track[0] == net and y0 - 1e-6 <= track[3] <= y1 + 1e-6
                    and track[1] + 0.2 <= x <= track[2] - 0.2]
            if not hits:
                raise ValueError(f"{self.cell.name}: spine {net} at {x:.2f} meets no track")
            for track in hits:
                self.cut("via2", x, track[3], 0.2)
        check_overlaps(self.cell.name, "strap", self.straps)
        check_overlaps(self.cell.name, "track", [(t[0], t[1], t[2], t[3] - TRACK / 2 - 0.07, t[3] + TRACK / 2 + 0.07) for t in self.tracks])
        check_overlaps(self.cell.name, "spine", [(s[0], s[1] - SPINE / 2 - 0.15, s[1] + SPINE / 2 + 0.15, s[2] - 0.4, s[3] + 0.4) for s in self.spines])
        for net, x0, x1, y in self.tracks:
            self.rect("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)


def check_overlaps(name, what, boxes):
    for index, (net, x0, x1, y0, y1) in enumerate(boxes):
        for other, ox0, ox1, oy0, oy1 in boxes[index + 1:]:
            if other != net and x0 < ox1 and ox0 < x1 and y0 < oy1 and oy0 < y1:
                raise ValueError(f"{name}: {what} {net} touches {other} near ({x0:.2f}, {y0:.2f})")


# via stacks
def via1(block, x, y):
    block.cut("via1", x, y, 0.15)
    block.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via3(block, x, y):
    block.cut("via3", x, y, 0.2)
    block.rect("met3", x - 0.17, y - 0.2, x + 0.17, y + 0.2)
    block.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact_column(block, x, y0, y1, cut, pitch):
    """Cuts of one size centred in [y0, y1], returns the span of the cuts"""
    count = max(1, int((y1 - y0 - CONTACT) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + CONTACT
    start = snap((y0 + y1 - span) / 2 - 0.0025)
    for index in range(count):
        block.cut(cut, x, start + CONTACT / 2 + index * pitch, CONTACT)
    return start, start + span


def mos(block, kind, x, y, size, diffs, gates, tracks, tap=None, flip=False, gate_tracks=None, reach=None, tight=False):
    """Fingered MOS: diffusion from (x, y), one finger per gate, nets of each diffusion and gate.

    A pair (left, right) in diffs breaks the diffusion there. tracks maps each net to its met2
    track y, gate_tracks overrides it for gates, and reach stretches a net's track to its spine;
    tight tracks end at their last strap instead of running along the whole row. Straps of
    diffusions go to the side of their tracks, gates to the other side through a pad row;
    gates named as the tap are row-end dummies and reach the tap in li. flip puts the gate
    pads above the diffusion. Returns the outline of diffusion and taps.
    """
    width, length = size
    gate_tracks = {**tracks, **(gate_tracks or {})}
    first_strap = len(block.straps)
    count = len(gates)
    assert len(diffs) == count + 1
    assert count == 1 or SD - max(0, 0.27 - length) >= 0.21
    top = y + width

    # columns, gates and diffusion islands along x
    columns, lefts, islands, cursor, start = [], [], [], x, x
    for index, net in enumerate(diffs):
        if isinstance(net, tuple):
            columns.append((cursor + SD / 2, net[0]))
            islands.append((start, cursor + SD))
            cursor = start = cursor + SD + TAP_GAP
            net = net[1]
        columns.append((cursor + SD / 2, net))
        cursor += SD
        if index < count:
            lefts.append(cursor)
            cursor += length
    islands.append((start, cursor))
    right = cursor

    def mirror(value):
        return 2 * y + width - value if flip else value

    # diffusion and implant
    implant = "nsdm" if kind == "n" else "psdm"
    for left, end in islands:
        block.rect("diff", left, y, end, top)
    block.rect(implant, x - TAP_GAP / 2, y - 0.125, right + TAP_GAP / 2, top + 0.125)

    # source and drain columns; li carries the finger current, so met1 covers only the half nearest the tracks
    strapped = max(0.3, width / 2)
    for column, net in columns:
        assert (tracks[net] < y) == flip, f"{block.cell.name}: track of {net} is on the gate side"
        licon = contact_column(block, column, y + 0.06, top - 0.06, "licon", 0.34)
        mcon = contact_column(block, column, *((y + 0.06, y + strapped) if flip else (top - strapped, top - 0.06)), "mcon", 0.36)
        block.rect("li", column - 0.085, min(licon[0] - 0.08, mcon[0]), column + 0.085, max(licon[1] + 0.08, mcon[1]))
        strap(block, column, mcon, net, tracks)

    # gates, pads and straps
    pad_top, pad_bottom = y - PAD_GAP, y - PAD_GAP - PAD
    if flip:
        pad_top, pad_bottom = top + PAD_GAP + PAD, top + PAD_GAP
    middle = (pad_top + pad_bottom) / 2
    for index, (left, net) in enumerate(zip(lefts, gates)):
        centre = left + length / 2
        block.rect("poly", left, mirror(y - PAD_GAP), left + length, mirror(top + 0.13))
        half = max(length, 0.27) / 2
        block.rect("poly", centre - half, pad_bottom, centre + half, pad_top)
        block.cut("licon", centre, middle, CONTACT)
        block.rect("li", centre - 0.085, pad_bottom, centre + 0.085, pad_top)
        if net == tap and index in (0, count - 1):
            outer = x - TAP_GAP - TAP_WIDTH / 2 if index == 0 else right + TAP_GAP + TAP_WIDTH / 2
            block.rect("li", min(outer, centre) - 0.085, pad_bottom, max(outer, centre) + 0.085, pad_top)
            continue
        block.cut("mcon", centre, middle, CONTACT)
        strap(block, centre, (middle - 0.085, middle + 0.085), net, gate_tracks)
    block.rect("npc", lefts[0] + length / 2 - 0.185, pad_bottom - 0.02, lefts[-1] + length / 2 + 0.185, pad_top + 0.02)

    # taps at both ends
    if tap:
        for outer in (x - TAP_GAP - TAP_WIDTH / 2, right + TAP_GAP + TAP_WIDTH / 2):
            block.rect("tap", outer - TAP_WIDTH / 2, y, outer + TAP_WIDTH / 2, top)
            side = 1 if outer > x else -1
            block.rect("psdm" if kind == "n" else "nsdm", outer - side * (TAP_WIDTH / 2 + TAP_GAP / 2), y - 0.125,
                       outer + side * (TAP_WIDTH / 2 + TAP_GAP / 2), top + 0.125)
            licon = contact_column(block, outer, y + 0.12, top - 0.12, "licon", 0.34)
            mcon = contact_column(block, outer, y + 0.12, top - 0.12, "mcon", 0.36)
            low, high = min(licon[0] - 0.08, mcon[0]), max(licon[1] + 0.08, mcon[1])
            if tap in gates[:1] + gates[-1:]:
                low, high = (min(low, pad_bottom), high) if not flip else (low, max(high, pad_top))
            block.rect("li", outer - 0.085, low, outer + 0.085, high)
            strap(block, outer, mcon, tap, tracks)
    outline = (x - (TAP_GAP + TAP_WIDTH if tap else 0), y, right + (TAP_GAP + TAP_WIDTH if tap else 0), top)
    nets = {net for _, net in columns} | ({tap} if tap else set())
    used = {(net, tracks[net]) for net in nets}
    used |= {(net, gate_tracks[net]) for index, net in enumerate(gates) if not (net == tap and index in (0, count - 1))}
    for net, track_y in sorted(used):
        x0, x1 = outline[0] - 0.1, outline[2] + 0.1
        if tight:
            ends = [x for one in block.straps[first_strap:] if one[0] == net for x in (one[1], one[2])
                    if one[3] <= track_y <= one[4]]
            x0, x1 = min(ends) - 0.1, max(ends) + 0.1
        if reach and net in reach:
            x0, x1 = min(x0, reach[net] - 0.3), max(x1, reach[net] + 0.3)
        block.track(net, x0, x1, track_y)
    return outline


def dummies(diffs, gates, rail):
    """A dummy at each end: on the row's diffusion beside a rail, on an island of its own beside a drain"""
    left = [rail, rail] if diffs[0] == rail else [rail, (rail, diffs[0])]
    right = [rail, rail] if diffs[-1] == rail else [(diffs[-1], rail), rail]
    return left + diffs[1:-1] + right, [rail] + gates + [rail]


def strap(block, x, span, net, tracks):
    """met1 from a contact column to its net's track, via1 there"""
    if net not in tracks:
        raise ValueError(f"{block.cell.name}: no track for {net}")
    target = tracks[net]
    low, high = span[0] - 0.06, span[1] + 0.06
    block.rect("met1", x - 0.115, min(low, target), x + 0.115, max(high, target))
    via1(block, x, target)
    block.straps.append((net, x - 0.13 - 0.07, x + 0.13 + 0.07, min(low, target - 0.16), max(high, target + 0.16)))


def tap_strip(block, kind, x0, x1, y):
    """Horizontal well or substrate tap centred on y, tied in li to the end taps at x0 and x1"""
    block.rect("tap", x0, y - TAP_WIDTH / 2, x1, y + TAP_WIDTH / 2)
    block.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y - TAP_WIDTH / 2 - 0.125, x1 + 0.125, y + TAP_WIDTH / 2 + 0.125)
    count = int((x1 - x0 - 0.24 - CONTACT) / 0.5) + 1
    start = snap((x0 + x1) / 2 - (count - 1) * 0.25)
    for index in range(count):
        block.cut("licon", start + index * 0.5, y, CONTACT)
    block.rect("li", start - 0.085 - 0.08, y - 0.085, start + (count - 1) * 0.5 + 0.085 + 0.08, y + 0.085)


def well(block, *outlines):
    x0 = min(o[0] for o in outlines) - WELL_MARGIN
    y0 = min(o[1] for o in outlines) - WELL_MARGIN
    x1 = max(o[2] for o in outlines) + WELL_MARGIN
    y1 = max(o[3] for o in outlines) + WELL_MARGIN
    block.rect("nwell", x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def mim(block, x, y, size, bottom_x, top_x):
    """MIM capacitor from (x, y), its bottom plate out to a spine at bottom_x and its top plate to one at top_x"""
    side = size[0]
    block.rect("capm", x, y, x + side, y + side)
    block.rect("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    block.rect("met3", x + side, y - 0.2, bottom_x, y + side + 0.2)
    inset = 0.2
    block.rect("met4", x + inset, y + inset, x + side - inset, y + side - inset)
    count = int((side - 2 * inset - 0.2 - 0.18) / 0.4) + 1
    start = x + side / 2 - (count - 1) * 0.2
    for i in range(count):
        for j in range(count):
            block.cut("via3", start + i * 0.4, y + side / 2 - (count - 1) * 0.2 + j * 0.4, 0.2)
    # top plate out to the spine of its net
    middle = y + side / 2
    block.rect("met4", min(top_x, x + side / 2) - 0.2, middle - 0.2, max(top_x, x + side / 2) + 0.2, middle + 0.2)
    via3(block, top_x, middle)


def label(cell, net, layer, x, y):
    number, kind = LABEL[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=kind))
    number, kind = PIN[layer]
    cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1), layer=number, datatype=kind))


SWAP = {"fold_p": "fold_n", "trimp": "trimn", "outp": "outn", "pgate_p": "pgate_n", "ngate_p": "ngate_n", "inp": "inn"}
SWAP.update({value: key for key, value in SWAP.items()})


def extent(size, diffs):
    """Length of a row of fingers, with its diffusion breaks"""
    breaks = sum(isinstance(net, tuple) for net in diffs)
    return len(diffs) * SD + (len(diffs) - 1) * size[1] + breaks * (SD + TAP_GAP)


def source_row(lone, inner, names):
    """Diffusion nets of a source-shared row: a lone drain, then drains shared by two fingers"""
    nets = [lone, "S"] + [net for drain in inner for net in (drain, "S")]
    return [names[net] for net in nets]


def swapped(nets):
    return [SWAP.get(net, net) for net in reversed(nets)]


# main devices: rows of the fold sources, cascodes, input pair, tail, sinks and CMFB
def core(ngate_jump):
    block = Block("lahsh_ota_core")
    marks = {}

    # fold sources, two rows around their shared drain tracks
    size = SIZES["source"]
    names = {"A": "fold_p", "B": "fold_n", "S": "vdd"}
    real = source_row("A", "ABBBAABBAAB", names)
    upper = dummies(real, ["vbp"] * 23, "vdd")
    lower = dummies(swapped(real), ["vbp"] * 23, "vdd")
    top_y = -0.95 - size[0]
    channel = {"fold_p": top_y - 0.45, "vdd": top_y - 0.95, "fold_n": top_y - 1.45}
    bottom_y = top_y - 1.9 - size[0]
    vbp_low = bottom_y - 0.95
    x = -extent(size, upper[0]) / 2 + 0.04
    first = mos(block, "p", x, top_y, size, *upper, {**channel, "vbp": 0.0}, tap="vdd", flip=True)
    second = mos(block, "p", x, bottom_y, size, *lower, {**channel, "vbp": vbp_low}, tap="vdd")
    well(block, first, second)
    marks["fold"] = channel["fold_p"]

    # well tap between the rows, tied to the end taps
    left, right = first[0] + TAP_WIDTH / 2, first[2] - TAP_WIDTH / 2
    tap_strip(block, "n", first[0], first[2], top_y - 0.95)
    for x in (left, right):
        block.rect("li", x - 0.085, top_y - 0.95, x + 0.085, top_y + 0.2)
        block.rect("li", x - 0.085, bottom_y + size[0] - 0.2, x + 0.085, top_y - 0.95)

    # cascodes on both sides, each P cascode in its own well
    pcas, ncas = SIZES["pcas"], SIZES["ncas"]
    fold_y = vbp_low - 0.5
    pcas_y = vbp_low - 1.45 - pcas[0]
    pgate_y = pcas_y - 0.95
    ncas_y = pgate_y - 1.45 - ncas[0]
    ngate_y = ncas_y - 0.95
    pcas_nets = ["outp", "fold_p"] * 8 + ["outp"]
    ncas_nets = ["outp", "trimp"] * 3 + ["outp"]
    pcas_x = -6.6 - TAP_GAP - TAP_WIDTH - extent(pcas, pcas_nets)
    ncas_x = pcas_x + TAP_GAP + TAP_WIDTH
    for sign in (1, -1):
        name = (lambda net: net) if sign > 0 else (lambda net: SWAP.get(net, net))
        x = pcas_x if sign > 0 else -pcas_x - extent(pcas, pcas_nets)
        outline = mos(block, "p", x, pcas_y, pcas, [name(n) for n in pcas_nets], [name("pgate_p")] * 16,
                      {name("fold_p"): fold_y, name("outp"): fold_y - 0.5, name("pgate_p"): pgate_y}, tap=name("fold_p"))
        well(block, outline)
        x = ncas_x if sign > 0 else -ncas_x - extent(ncas, ncas_nets)
        mos(block, "n", x, ncas_y, ncas, [name(n) for n in ncas_nets], [name("ngate_p")] * 6,
            {name("outp"): pgate_y - 0.5, name("trimp"): pgate_y - 1.0, name("ngate_p"): ngate_y})
    marks.update(pgate=pgate_y, ngate=ngate_y, fold_side=fold_y, trim=pgate_y - 1.0)

    # tail above and below the input pair, both rows of the pair alike
    tail, pair = SIZES["tail"], SIZES["input"]
    vtail_high = vbp_low - 0.5
    tail_high_y = vtail_high - 0.95 - tail[0]
    nets, gates = dummies(["vss", "tail"] * 5, ["vtail"] * 9, "vss")
    mos(block, "n", -extent(tail, nets) / 2, tail_high_y, tail, nets, gates,
        {"tail": tail_high_y - 0.45, "vss": tail_high_y - 0.95, "vtail": vtail_high}, tap="vss", flip=True)
    pair_high_y = tail_high_y - 1.95 - 0.95 - pair[0]
    nets, gates = dummies(["tail", "fold_n", "tail", "fold_p", "tail", "fold_p", "tail", "fold_n", "tail"],
                          ["inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp"], "vss")
    channel = {"fold_p": pair_high_y - 0.45, "tail": pair_high_y - 0.95, "fold_n": pair_high_y - 1.45, "vss": pair_high_y - 1.95}
    mos(block, "n", -extent(pair, nets) / 2, pair_high_y, pair, nets, gates,
        {**channel, "inp": tail_high_y - 1.95, "inn": tail_high_y - 1.45}, tap="vss", flip=True)
    pair_low_y = pair_high_y - 2.4 - pair[0]
    mos(block, "n", -extent(pair, nets) / 2, pair_low_y, pair, nets, gates,
        {**channel, "inp": pair_low_y - 0.95, "inn": pair_low_y - 1.45}, tap="vss")
    tail_low_y = pair_low_y - 2.9 - tail[0]
    vtail_low = tail_low_y - 0.95
    nets, gates = dummies(["vss", "tail"] * 4 + ["vss"], ["vtail"] * 8, "vss")
    mos(block, "n", -extent(tail, nets) / 2, tail_low_y, tail, nets, gates,
        {"tail": tail_low_y + tail[0] + 0.45, "vss": tail_low_y + tail[0] + 0.95, "vtail": vtail_low}, tap="vss")
    marks.update(fold_pair=channel["fold_p"], tail_high=tail_high_y - 0.45, tail_low=tail_low_y + tail[0] + 0.45,
                 inp_high=tail_high_y - 1.95, inp_low=pair_low_y - 0.95, inn_high=tail_high_y - 1.45, inn_low=pair_low_y - 1.45)

    # sinks, two rows around their shared drain tracks, CMFB devices below
    sink, cmfb = SIZES["sink"], SIZES["cmfb"]
    vbn_high = min(vtail_low, ngate_y) - 0.6
    sink_high_y = vbn_high - 0.95 - sink[0]
    channel = {"trimp": sink_high_y - 0.45, "trimn": sink_high_y - 0.95, "vss": sink_high_y - 1.45}
    real = source_row("A", "BABBA", {"A": "trimp", "B": "trimn", "S": "vss"})
    upper = dummies(real, ["vbn"] * 11, "vss")
    lower = dummies(swapped(real), ["vbn"] * 11, "vss")
    x = -extent(sink, upper[0]) / 2 + 0.29
    mos(block, "n", x, sink_high_y, sink, *upper, {**channel, "vbn": vbn_high}, tap="vss", flip=True)
    sink_low_y = sink_high_y - 1.9 - sink[0]
    vbn_low = sink_low_y - 0.95
    mos(block, "n", x, sink_low_y, sink, *lower, {**channel, "vbn": vbn_low}, tap="vss")
    cmfb_gate = vbn_low - 0.5
    cmfb_y = cmfb_gate - 0.95 - cmfb[0]
    nets, gates = dummies(["vss", "trimp", "vss", "trimn", "vss", "trimn", "vss", "trimp", "vss"], ["cmfb"] * 8, "vss")
    mos(block, "n", -extent(cmfb, nets) / 2, cmfb_y, cmfb, nets, gates,
        {"trimp": cmfb_y - 0.45, "trimn": cmfb_y - 0.95, "vss": cmfb_y - 1.45, "cmfb": cmfb_gate}, tap="vss", flip=True,
        reach={"trimp": -12.6, "trimn": 12.6})
    bottom = cmfb_y - 1.45
    marks.update(cmfb=cmfb_gate, bottom=bottom)

    # spines: each half, the centre, and bias nets over the whole height
    for sign in (1, -1):
        name = (lambda net: net) if sign > 0 else (lambda net: SWAP.get(net, net))
        block.spine(name("pgate_p"), -16.8 * sign, pgate_y, pgate_y)
        block.spine(name("ngate_p"), -16.1 * sign, min(ngate_y, ngate_jump or ngate_y), ngate_y)
        block.spine(name("fold_p"), -15.4 * sign, fold_y, marks["fold"])
        block.spine(name("outp"), -13.3 * sign, pgate_y - 0.5, fold_y - 0.5)
        block.spine(name("trimp"), -12.6 * sign, cmfb_y - 0.95, pgate_y - 1.0)
        block.spine(name("fold_p"), -2.8 * sign, marks["fold_pair"] - 1.0, marks["fold"])
        block.spine(name("inp"), -1.4 * sign, marks[name("inp") + "_low"], marks[name("inp") + "_high"])
    block.spine("tail", 0.0, marks["tail_low"], marks["tail_high"])
    for net, x in (("vdd", -4.9), ("vtail", -4.2), ("vbp", -3.5), ("vbn", 3.5), ("vss", 4.2)):
        block.spine(net, x, bottom, 0.0)
    block.spine("cmfb", 4.9, cmfb_gate - 0.5, cmfb_gate + 0.5)
    block.finish()
    marks["top"] = 0.0
    return block, marks


def booster_spines(order):
    """Spine x of each booster net: inner nets over the devices, a bias spine between the two fold nets"""
    return {net: -0.5 + index * BOOST_SPINE + (0.4 if index else 0) for index, net in enumerate(order)}


# N booster: PMOS input folded into NMOS cascodes, PMOS mirror load
def boost_n():
    block = Block("lahsh_boost_n")
    tail, pair, sink = SIZES["bn_tail"], SIZES["bn_input"], SIZES["bn_sink"]
    cas, load = SIZES["bn_cas"], SIZES["bn_load"]
    order = ["vss", "fold_out", "vdd", "fold_mirror", "vbp", "mirror", "vbn", "common", "vcasn", "ref", "out", "in"]
    at = booster_spines(order)
    draw = partial(mos, block, reach=at, tight=True)
    x, step = TAP_GAP + TAP_WIDTH, BOOST_PITCH

    # tail and mirror load in the vdd well
    top = -step - 0.95
    below = top - tail[0] - 0.45
    channel = {"vdd": below, "common": below - step, "mirror": below - 2 * step, "out": below - 3 * step}
    first = draw("p", x, top - tail[0], tail, ["vdd", "common"], ["vbp"], channel, tap="vdd", flip=True, gate_tracks={"vbp": 0.0})
    second = draw("p", first[2] + TAP_GAP, top - load[0], load, ["mirror", "vdd", "out"], ["mirror", "mirror"], channel,
                  flip=True, gate_tracks={"mirror": -step})
    well(block, first, second)

    # input pair in its own well, bulk at the common source
    above = channel["out"] - step
    pair_y = above - 2 * step - 0.45 - pair[0]
    tracks = {"fold_out": above, "common": above - step, "fold_mirror": above - 2 * step, "in": pair_y - 0.95, "ref": pair_y - 0.95 - step}
    well(block, draw("p", x, pair_y, pair, ["fold_out", "common", "fold_mirror"], ["in", "ref"], tracks, tap="common"))
    in_y = tracks["in"]

    # cascodes
    above = tracks["ref"] - step
    cas_y = above - 3 * step - 0.45 - cas[0]
    tracks = {"out": above, "fold_out": above - step, "mirror": above - 2 * step, "fold_mirror": above - 3 * step, "vcasn": cas_y - 0.95}
    outline = draw("n", x, cas_y, cas, ["out", "fold_out"], ["vcasn"], tracks)
    draw("n", outline[2] + TAP_GAP, cas_y, cas, ["mirror", "fold_mirror"], ["vcasn"], tracks)

    # fold sinks
    above = tracks["vcasn"] - step
    sink_y = above - 2 * step - 0.45 - sink[0]
    tracks = {"fold_out": above, "vss": above - step, "fold_mirror": above - 2 * step, "vbn": sink_y - 0.95}
    draw("n", x, sink_y, sink, ["fold_out", "vss", "fold_mirror"], ["vbn", "vbn"], tracks, tap="vss")
    bottom = tracks["vbn"]

    # spines and compensation capacitor
    cap = SIZES["bn_comp"]
    cap_y = bottom + 0.5
    ranges = {"common": (channel["common"] - 4 * step, channel["common"]), "mirror": (cas_y + cas[0] + 0.45 + step, -step),
              "fold_out": (tracks["fold_out"], channel["out"] - step), "fold_mirror": (tracks["fold_mirror"], channel["out"] - 3 * step),
              "out": (cap_y + cap[1] / 2, channel["out"]), "in": (in_y, in_y)}
    for net in order:
        block.spine(net, at[net], *ranges.get(net, (bottom, 0.0)))
    mim(block, at["vss"] - 0.5 - cap[0], cap_y, cap, at["vss"], at["out"])
    block.finish()
    return block, at, {"out": channel["out"], "in": in_y, "bottom": bottom, "cap": cap_y + cap[1] / 2}


# P booster: NMOS input folded into PMOS cascodes, NMOS mirror load
def boost_p(jump_in, jump_out):
    block = Block("lahsh_boost_p")
    source, cas, pair = SIZES["bp_source"], SIZES["bp_cas"], SIZES["bp_input"]
    tail, load = SIZES["bp_tail"], SIZES["bp_load"]
    order = ["vss", "fold_out", "vdd", "fold_mirror", "vbp", "mirror", "vtail", "common", "vcasp", "ref", "out", "in"]
    at = booster_spines(order)
    draw = partial(mos, block, reach=at, tight=True)
    x, step = TAP_GAP + TAP_WIDTH, BOOST_PITCH

    # fold sources in the vdd well
    source_y = -0.95 - source[0]
    below = source_y - 0.45
    channel = {"vdd": below, "fold_out": below - step, "fold_mirror": below - 2 * step}
    well(block, draw("p", x, source_y, source, ["fold_out", "vdd", "fold_mirror"], ["vbp", "vbp"], {**channel, "vbp": 0.0},
                     tap="vdd", flip=True))

    # cascodes, each in its own well with its bulk at its source
    above = channel["fold_mirror"] - step
    cas_y = above - 3 * step - 0.45 - cas[0]
    tracks = {"out": above, "fold_out": above - step, "mirror": above - 2 * step, "fold_mirror": above - 3 * step, "vcasp": cas_y - 0.95}
    first = well(block, draw("p", x, cas_y, cas, ["out", "fold_out"], ["vcasp"], tracks, tap="fold_out"))
    mos_x = first[2] + 1.27 + WELL_MARGIN + TAP_GAP + TAP_WIDTH
    well(block, draw("p", mos_x, cas_y, cas, ["mirror", "fold_mirror"], ["vcasp"], tracks, tap="fold_mirror"))
    out_high = tracks["out"]

    # input pair and tail
    above = tracks["vcasp"] - step
    pair_y = above - 3 * step - 0.45 - pair[0]
    tracks = {"fold_out": above, "common": above - step, "fold_mirror": above - 2 * step, "vss": above - 3 * step,
              "in": pair_y - 0.95, "ref": pair_y - 0.95 - step, "vtail": pair_y - 0.95 - 2 * step}
    outline = draw("n", x, pair_y, pair, ["fold_out", "common", "fold_mirror"], ["in", "ref"], tracks, tap="vss")
    draw("n", outline[2] + TAP_GAP, pair_y, tail, ["common", "vss"], ["vtail"], tracks)
    pair_tracks = tracks

    # mirror load
    above = tracks["vtail"] - step
    load_y = above - 2 * step - 0.45 - load[0]
    tracks = {"mirror": above, "vss": above - step, "out": above - 2 * step}
    draw("n", x, load_y, load, ["mirror", "vss", "out"], ["mirror", "mirror"], tracks, tap="vss", gate_tracks={"mirror": load_y - 0.95})
    bottom = load_y - 0.95

    # spines and compensation capacitor
    cap = SIZES["bp_comp"]
    cap_y = -1.0 - cap[1]
    ranges = {"common": (pair_tracks["common"], pair_tracks["common"]), "mirror": (bottom, out_high - 2 * step),
              "fold_out": (pair_tracks["fold_out"], channel["fold_out"]), "fold_mirror": (pair_tracks["fold_mirror"], channel["fold_mirror"]),
              "out": (min(tracks["out"], jump_out), max(cap_y + cap[1] / 2, out_high)),
              "in": (min(jump_in, pair_tracks["in"]), max(jump_in, pair_tracks["in"]))}
    for net in order:
        block.spine(net, at[net], *ranges.get(net, (bottom, 0.0)))
    mim(block, at["vss"] - 0.5 - cap[0], cap_y, cap, at["vss"], at["out"])
    block.finish()
    return block, at, {"bottom": bottom, "cap": cap_y + cap[1] / 2}


# whole OTA: core between its boosters, bias lines in met4 across the width
def ota():
    library = gdstk.Library("lahsh", unit=1e-6, precision=5e-9)
    lower, lower_at, lower_marks = boost_n()
    main, marks = core(None)
    upper, upper_at, upper_marks = boost_p(marks["fold_side"], marks["pgate"])
    low_y = upper_marks["bottom"] - 1.0
    jumps = {"fold": marks["fold_side"], "pgate": marks["pgate"], "trim": low_y + lower_marks["in"], "ngate": low_y + lower_marks["out"]}
    main, marks = core(jumps["ngate"])
    booster_x = -18.9 - max(upper_at.values()) - 0.4
    top = gdstk.Cell("lahsh_ota")
    top.add(gdstk.Reference(main.cell))
    for cell, y in ((upper.cell, 0.0), (lower.cell, low_y)):
        top.add(gdstk.Reference(cell, (booster_x, y)))
        top.add(gdstk.Reference(cell, (-booster_x, y), rotation=3.141592653589793, x_reflection=True))
    wiring = Block("lahsh_ota_wiring")

    def spines(net):
        """Every spine of a net in top coordinates"""
        found = [(x, y0, y1) for name, x, y0, y1 in main.spines if name == net]
        for block, y, suffix in ((upper, 0.0, "p"), (lower, low_y, "n")):
            for name, x, y0, y1 in block.spines:
                if {"ref": "ref" + suffix}.get(name, name) == net:
                    found += [(booster_x + x, y + y0, y + y1), (-booster_x - x, y + y0, y + y1)]
        return found

    def line(net, y, xs):
        stops = [x for x, y0, y1 in xs if y0 - 1e-6 <= y <= y1 + 1e-6]
        wiring.rect("met4", min(stops) - 0.2, y - 0.2, max(stops) + 0.2, y + 0.2)
        for x in stops:
            via3(wiring, x, y)
        return min(stops)

    # jumpers from each booster to the cascode it drives
    for sign in (1, -1):
        name = (lambda net: net) if sign > 0 else (lambda net: SWAP.get(net, net))
        for booster_net, at, core_net, core_x, y in (("in", upper_at, "fold_p", -15.4, jumps["fold"]), ("out", upper_at, "pgate_p", -16.8, jumps["pgate"]),
                                                     ("in", lower_at, "trimp", -12.6, jumps["trim"]), ("out", lower_at, "ngate_p", -16.1, jumps["ngate"])):
            xs = [sign * (booster_x + at[booster_net]), sign * core_x]
            line(name(core_net), y, [(x, y, y) for x in xs])

    # bias lines, clear of the jumpers and capacitor straps
    taken = [*jumps.values(), upper_marks["cap"], low_y + lower_marks["cap"]]
    free = [y for y in (-0.5 - 0.9 * index for index in range(80)) if all(abs(y - other) > 0.8 for other in taken)]
    upper_y = [y for y in free if y > upper_marks["bottom"] + 0.5][:6]
    lower_y = [y for y in free if low_y + lower_marks["bottom"] + 0.5 < y < low_y - 0.5][:6]
    for net, y in zip(("vdd", "vss", "vbp", "vtail", "vcasp", "refp"), upper_y):
        label(top, net, "met4", line(net, y, spines(net)), y)
    for net, y in zip(("vdd", "vss", "vbp", "vbn", "vcasn", "refn"), lower_y):
        left = line(net, y, spines(net))
        if net not in ("vdd", "vss", "vbp"):
            label(top, net, "met4", left, y)

    # ports on the core's spines
    for net, x, y in (("inp", -1.4, marks["inp_high"]), ("inn", 1.4, marks["inn_high"]), ("outp", -13.3, marks["fold_side"] - 0.5),
                      ("outn", 13.3, marks["fold_side"] - 0.5), ("cmfb", 4.9, marks["cmfb"]), ("trimp", -12.6, marks["trim"]),
                      ("trimn", 12.6, marks["trim"])):
        label(top, net, "met3", x, y)
    for polygon in wiring.cell.polygons:
        top.add(polygon)
    library.add(top, main.cell, upper.cell, lower.cell)
    return library


if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lahsh_ota.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    print(f"layout: drawing lahsh_ota into {output}")
    ota().write_gds(output)
    print("layout: done")
