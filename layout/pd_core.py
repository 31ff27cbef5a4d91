"""Peak detector core layout"""

import os
import sys

import klayout.db as db

GRID = 0.005
PITCH = 0.6
LINE = 0.165
DEVICE_GAP = 1.0
QUIET = {"H"}  # nets whose stubs keep a wider distance from every other stub
HOLD_SHIELD = ["VSS", "H", "VSS"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "rpm": (86, 20), "polyres": (66, 13), "met1_label": (68, 5), "met1_pin": (68, 16),
}

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, layer, x1, y1, x2, y2, size, pitch):
    """Fill a box with a centred array of square cuts."""
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, snap(x0 + i * pitch), snap(y0 + j * pitch), size)


class Block:
    """A drawn device or group in its own cell, with the lines that the stubs land on."""

    def __init__(self, name, well=None):
        self.cell = layout.create_cell(name)
        self.lines = []
        self.well = well

    def line(self, net, y, x1, x2, layer="met1"):
        self.lines.append((net, y, x1, x2, layer))

    def box(self):
        return self.cell.dbbox()


# Transistors

def transistor(block, y0, kind, length, width, islands, body, vt=None):
    """Fingers along x; source and drain lines below, gate lines and the body tap above."""
    cell = block.cell
    sd_width = 0.33
    sd_nets = list(dict.fromkeys(net for sds, _ in islands for net in sds))
    gate_nets = list(dict.fromkeys(net for _, gates in islands for net in gates))
    sd_line = {net: y0 - PITCH * (i + 1) for i, net in enumerate(sd_nets)}
    gate_line = {net: y0 + width + PITCH * (i + 1) for i, net in enumerate(gate_nets)}
    tap_y = y0 + width + PITCH * len(gate_nets) + 0.75

    # Draw the fingers, each source and drain with an li riser down to its line
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    riser_top = y0 + width / 2 + (count - 1) * 0.17 + 0.165
    x = 0.055 if vt else 0.0  # the threshold layer encloses the diffusion by 0.18, the implant by 0.125
    diffusion = []
    for sds, gates in islands:
        start = x
        for i, net in enumerate(sds):
            centre = x + sd_width / 2
            cuts(cell, "licon", centre - 0.085, y0 + 0.06, centre + 0.085, y0 + width - 0.06, 0.17, 0.34)
            rect(cell, "li", centre - 0.085, sd_line[net] - 0.085, centre + 0.085, riser_top)
            square(cell, "mcon", centre, sd_line[net], 0.17)
            x += sd_width
            if i < len(gates):
                line_y = gate_line[gates[i]]
                middle = x + length / 2
                rect(cell, "poly", x, y0 - 0.13, x + length, line_y - LINE)
                pad = max(length, 0.27) / 2
                rect(cell, "poly", middle - pad, line_y - LINE, middle + pad, line_y + LINE)
                square(cell, "licon", middle, line_y, 0.17)
                square(cell, "mcon", middle, line_y, 0.17)
                x += length
        diffusion.append((start, x))
        rect(cell, "diff", start, y0, x, y0 + width)
        x += 0.6
    nets = sd_nets + gate_nets + [body]
    right = max(x - 0.6, PITCH * (len(nets) + 2 * sum(net in QUIET for net in nets)) + 0.2)

    # Mark the implant and the threshold
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, diffusion[0][0] - 0.125, y0 - 0.125, diffusion[-1][1] + 0.125, y0 + width + 0.125)
    if vt:
        rect(cell, vt, diffusion[0][0] - 0.18, y0 - 0.18, diffusion[-1][1] + 0.18, y0 + width + 0.18)

    # Draw the lines, gate lines on li and metal 1
    for net, y in sd_line.items():
        rect(cell, "met1", 0, y - LINE, right, y + LINE)
        block.line(net, y, 0, right)
    for net, y in gate_line.items():
        rect(cell, "li", 0, y - LINE, right, y + LINE)
        rect(cell, "met1", 0, y - LINE, right, y + LINE)
        block.line(net, y, 0, right)
    first, last = min(gate_line.values()), max(gate_line.values())
    rect(cell, "npc", -0.1, first - 0.265, right + 0.1, last + 0.265)

    # Tap the body
    rect(cell, "tap", 0, tap_y - 0.205, right, tap_y + 0.205)
    rect(cell, "psdm" if kind == "n" else "nsdm", -0.125, tap_y - 0.33, right + 0.125, tap_y + 0.33)
    cuts(cell, "licon", 0.12, tap_y - 0.085, right - 0.12, tap_y + 0.085, 0.17, 0.5)
    rect(cell, "li", 0, tap_y - LINE, right, tap_y + LINE)
    cuts(cell, "mcon", 0.12, tap_y - 0.085, right - 0.12, tap_y + 0.085, 0.17, 0.5)
    rect(cell, "met1", 0, tap_y - LINE, right, tap_y + LINE)
    block.line(body, tap_y, 0, right)
    return tap_y + 0.33


def fingers(drain, gate, source, count):
    """Source and drain alternating under count gates of one net."""
    return [source if i % 2 == 0 else drain for i in range(count + 1)], [gate] * count


def mos(name, kind, length, width, islands, body, vt=None):
    block = Block(name, well=body if kind == "p" else None)
    transistor(block, 0, kind, length, width, islands, body, vt)
    return block


def simple(name, kind, d, g, s, b, w, l, nf=1, vt=None):
    """One device of nf fingers, each w / nf wide."""
    return mos(name, kind, l, snap(w / nf), [fingers(d, g, s, nf)], b, vt)


def input_pair(name, plus, minus, drains, source, width, length):
    """Common-centroid pair: two rows of ABBA and BAAB units, dummies at the ends, own well and guard ring."""
    block = Block(name)
    cell = block.cell
    units = {"A": (drains[0], plus), "B": (drains[1], minus)}
    y = 0.0
    bottom_lines = PITCH * 3
    for pattern in ("ABBA", "BAAB"):
        sds, gates = [source], [source]
        for letter in pattern:
            drain, gate = units[letter]
            sds += [source, drain]
            gates += [gate, gate]
        sds += [source, source]
        gates += [source]
        y = transistor(block, y + bottom_lines + 0.4 if y else 0, "p", length, width, [(sds, gates)], source, "lvtn")
    box = block.box()
    rect(cell, "nwell", box.left - 0.4, -0.4, box.right + 0.4, y + 0.1)

    # Surround the well with a ground ring
    inner = db.DBox(box.left - 1.0, box.bottom - 0.8, box.right + 1.0, y + 0.9)
    for x1, y1, x2, y2 in ((inner.left - 0.41, inner.bottom - 0.41, inner.right + 0.41, inner.bottom),
                           (inner.left - 0.41, inner.top, inner.right + 0.41, inner.top + 0.41),
                           (inner.left - 0.41, inner.bottom, inner.left, inner.top),
                           (inner.right, inner.bottom, inner.right + 0.41, inner.top)):
        rect(cell, "tap", x1, y1, x2, y2)
        rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        rect(cell, "li", x1, y1, x2, y2)
        rect(cell, "met1", x1, y1, x2, y2)
        horizontal = x2 - x1 > y2 - y1
        along = (x1 + 0.12, (y1 + y2) / 2 - 0.085, x2 - 0.12, (y1 + y2) / 2 + 0.085) if horizontal else \
            ((x1 + x2) / 2 - 0.085, y1 + 0.12, (x1 + x2) / 2 + 0.085, y2 - 0.12)
        cuts(cell, "licon", *along, 0.17, 0.5)
        cuts(cell, "mcon", *along, 0.17, 0.5)
    block.line("VSS", inner.bottom - 0.205, inner.left, inner.right)
    return block


# Passive devices

def resistor(name, length, segments, a, b):
    """res_high_po_0p35 in series segments, bridged in metal 1 at alternate ends."""
    block = Block(name)
    cell = block.cell
    base = snap(int(length / segments / GRID) * GRID)
    lengths = [base] * (segments - 1) + [snap(length - base * (segments - 1))]
    pitch = 2.4
    heads = []
    for i, body in enumerate(lengths):
        x = 1.2 + i * pitch
        start, end = 2.08, 2.08 + body
        rect(cell, "poly", x - 0.175, 0, x + 0.175, end + 2.08)
        rect(cell, "polyres", x - 0.175, start, x + 0.175, end)
        for y1, y2 in ((start - 2.0, start), (end, end + 2.0)):
            rect(cell, "licon", x - 0.095, y1, x + 0.095, y2)
            rect(cell, "li", x - 0.175, y1 - 0.08, x + 0.175, y2 + 0.08)
            cuts(cell, "mcon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.4)
            rect(cell, "met1", x - 0.125, y1 - 0.055, x + 0.125, y2 + 0.05)
        heads.append((x, start - 1.0, end + 1.0))
    top = 4.16 + max(lengths)
    first, last = heads[0][0], heads[-1][0]
    rect(cell, "npc", first - 0.27, -0.095, last + 0.27, top + 0.095)
    rect(cell, "psdm", first - 0.285, -0.11, last + 0.285, top + 0.11)
    rect(cell, "rpm", first - 0.635, -0.2, last + 0.635, top + 0.2)

    # Bridge the segments and bring out the ends
    for i in range(segments - 1):
        y = heads[i][2] if i % 2 == 0 else heads[i][1]
        rect(cell, "met1", heads[i][0] - 0.125, y - 0.2, heads[i + 1][0] + 0.125, y + 0.2)
    ends = [(heads[0][0], heads[0][1], a), (heads[-1][0], heads[-1][2] if segments % 2 else heads[-1][1], b)]
    for x, y, net in ends:
        rect(cell, "met1", x - 1.1, y - LINE, x + 1.1, y + LINE)
        block.line(net, y, x - 1.1, x + 1.1)
    return block


def mim(name, side, top_net, bottom_net):
    """cap_mim_m3_1 with both plates brought out on met3 strips below it."""
    block = Block(name)
    cell = block.cell
    base = 0.7
    rect(cell, "capm", 0, base, side, base + side)
    rect(cell, "met3", -0.2, 0, side + 0.2, base + side + 0.2)
    block.line(bottom_net, 0.25, -0.2, side + 0.2, "met3")
    rect(cell, "met4", 0.2, base + 0.2, side - 0.2, base + side - 0.2)
    cuts(cell, "via3", 0.3, base + 0.3, side - 0.3, base + side - 0.3, 0.2, 1.0)
    rect(cell, "met4", 0.2, -2.0, 2.2, base + 0.4)
    rect(cell, "met3", -0.2, -2.0, side + 0.2, -1.5)
    cuts(cell, "via3", 0.3, -1.85, 2.1, -1.65, 0.2, 0.5)
    block.line(top_net, -1.75, -0.2, side + 0.2, "met3")
    return block


# Devices as drawn

def devices():
    """Every device of pd_opamp and pd_core_body, with its fingers."""
    m1 = fingers("D", "G", "MS", 1)
    md = fingers("G", "G", "DS", 2)
    blocks = [
        # op-amp
        simple("XNB0", "n", "IBIAS", "IBIAS", "VSS", "VSS", 10, 4, nf=2),
        simple("XNB1", "n", "VBP", "IBIAS", "VSS", "VSS", 20, 4, nf=2),
        simple("XPB1", "p", "VBP", "VBP", "VDD", "VDD", 2, 1),
        simple("XPB2", "p", "VCN", "VBP", "VDD", "VDD", 2, 1),
        simple("XNB2", "n", "VCN", "VCN", "VSS", "VSS", 1.3, 2),
        simple("XNB3", "n", "VCP", "IBIAS", "VSS", "VSS", 20, 4, nf=2),
        simple("XPB3", "p", "VCP", "VCP", "VDD", "VDD", 0.5, 3),
        simple("XPT", "p", "S", "VBP", "VDD", "VDD", 30, 1, nf=3),
        input_pair("XP1_XP2", "H", "INN", ("F1", "F2"), "S", 10, 1),
        simple("XN1", "n", "F1", "IBIAS", "VSS", "VSS", 200, 4, nf=16),
        simple("XN2", "n", "F2", "IBIAS", "VSS", "VSS", 200, 4, nf=16),
        simple("XN3", "n", "O1", "VCN", "F1", "VSS", 60, 1, nf=5),
        simple("XN4", "n", "OUTA", "VCN", "F2", "VSS", 60, 1, nf=5),
        simple("XP5", "p", "P1", "O1", "VDD", "VDD", 5, 1),
        simple("XP6", "p", "P2", "O1", "VDD", "VDD", 5, 1),
        simple("XP7", "p", "O1", "VCP", "P1", "VDD", 5, 0.5),
        simple("XP8", "p", "OUTA", "VCP", "P2", "VDD", 5, 0.5),

        # switch complements
        simple("XIAN", "n", "ARM_B", "ARM", "VSS", "VSS", 0.42, 0.15),
        simple("XIAP", "p", "ARM_B", "ARM", "VDD", "VDD", 0.84, 0.15),
        simple("XIWN", "n", "WR_B", "WR", "VSS", "VSS", 0.42, 0.15),
        simple("XIWP", "p", "WR_B", "WR", "VDD", "VDD", 0.84, 0.15),
        simple("XIHN", "n", "HOLD_B", "HOLD", "VSS", "VSS", 0.42, 0.15),
        simple("XIHP", "p", "HOLD_B", "HOLD", "VDD", "VDD", 0.84, 0.15),
        simple("XIRN", "n", "RD_B", "RD", "VSS", "VSS", 0.42, 0.15),
        simple("XIRP", "p", "RD_B", "RD", "VDD", "VDD", 0.84, 0.15),

        # charging device, interleaved with its diode copy as ABBA units
        resistor("XRS", 6.965, 1, "VDD", "MS"),
        resistor("XRD", 3.48, 1, "VDD", "DS"),
        mos("XM1_XMD", "p", 0.35, 3, [m1, md, md, m1], "VDD", "hvtp"),

        # write-loop compensation and its clamp
        resistor("XRZ", 190.19, 12, "G", "Z"),
        mim("XCC", 24.49, "Z", "VDD"),
        simple("XQC", "p", "Q", "Z", "VDD", "VDD", 24, 0.35, nf=2, vt="hvtp"),
        simple("XQN", "n", "Q", "IBIAS", "VSS", "VSS", 0.42, 8),
        simple("XQS", "p", "Z", "Q", "VSS", "VDD", 2, 0.15),

        # input and gate switches
        simple("XSINN", "n", "IN", "WR", "INN", "VSS", 0.42, 0.15),
        simple("XSINP", "p", "IN", "WR_B", "INN", "VDD", 0.84, 0.15),
        simple("XSGN", "n", "FB", "ARM", "G", "VSS", 1, 0.15),
        simple("XSGP", "p", "FB", "ARM_B", "G", "VDD", 2, 0.15),
        simple("XPU", "p", "G", "ARM", "VDD", "VDD", 0.84, 0.15),

        # hold node
        simple("XSH", "n", "D", "SAMP", "H", "VSS", 0.42, 0.15, vt="lvtn"),
        simple("XSR", "n", "H", "RST", "VTH", "VSS", 0.42, 0.5),
        simple("XKS", "n", "H", "SAMP", "KEEP", "VSS", 0.42, 0.15),
        simple("XKL", "n", "KEEP", "VTH", "VTH", "VSS", 1, 0.15, vt="lvtn"),
        mim("XCH1", 22.36, "H", "VSS"),
        mim("XCH2", 22.36, "H", "VSS"),

        # read configuration
        simple("XSFBN", "n", "FB", "HOLD", "INN", "VSS", 0.42, 0.15),
        simple("XSFBP", "p", "FB", "HOLD_B", "INN", "VDD", 0.84, 0.15),
        simple("XSGD", "n", "D", "HOLD", "FB", "VSS", 0.42, 0.15),
        simple("XSOUTN", "n", "OUTA", "RD", "PDOUT", "VSS", 2, 0.15),
        simple("XSOUTP", "p", "OUTA", "RD_B", "PDOUT", "VDD", 4, 0.15, nf=2),
        simple("XSD1", "n", "OUTA", "HOLD", "DUM1", "VSS", 1, 0.15),
        simple("XSD2", "n", "DUM1", "RD_B", "DUM", "VSS", 1, 0.15),
        mim("XCD1", 22.36, "DUM", "VSS"),
        mim("XCD2", 22.36, "DUM", "VSS"),
    ]
    return {block.cell.name: block for block in blocks}


# Placement, left to right, above and below the channel
UPPER = """XCD2 XCD1 XPB3 XPB2 XPB1 XPT XP1_XP2 XCH1 XCH2 XP5 XP6 XP7 XP8 XSOUTP XSFBP XSGP XPU XM1_XMD
XQS XQC XSINP XIRP XIHP XIWP XIAP XCC""".split()
LOWER = """XN1 XNB0 XNB1 XNB3 XNB2 XSR XKL XKS XN3 XN4 XSD2 XSD1 XSOUTN XSFBN XSH XSGN XSGD XRS XRD XRZ
XQN XSINN XIRN XIHN XIWN XIAN XN2""".split()


PORTS = "IN VTH IBIAS RST SAMP ARM WR HOLD RD OUTA FB PDOUT VDD VSS".split()


# Assembly

def place_row(top, blocks, above, edge):
    """Place blocks left to right, facing the channel edge; return their lines in top-cell coordinates."""
    lines, wells, x, previous = [], [], 0.0, None
    with_wells = any(block.well for block in blocks)
    for block in blocks:
        box = block.box()
        gap = 3.0 if with_wells and previous and None in (block.well, previous.well) else DEVICE_GAP
        previous = block
        x = snap(x + gap - box.left) if x else snap(-box.left)
        if above:
            transform = db.DTrans(x, snap(edge + 0.6 - box.bottom))
        else:
            transform = db.DTrans(db.DTrans.M0, x, snap(edge - 0.6 + box.bottom))
        top.insert(db.DCellInstArray(block.cell.cell_index(), transform))
        placed = box.transformed(transform)
        if block.well:
            wells.append((block.well, placed))
        for net, y, x1, x2, layer in block.lines:
            point = transform * db.DPoint(x1, y)
            lines.append((net, point.y, x + x1, x + x2, layer))
        x = placed.right
    return lines, wells


def draw_wells(top, wells):
    """One n-well over each run of neighbouring devices on the same body net."""
    runs = []
    for net, box in wells:
        if runs and runs[-1][0] == net and box.left - runs[-1][1].right < 3.0:
            runs[-1][1] = runs[-1][1] + box
        else:
            runs.append([net, box.dup()])
    for _, box in runs:
        rect(top, "nwell", box.left - 0.4, box.bottom, box.right + 0.4, box.top + 0.1)


def build():
    top = layout.create_cell("pd_core")
    blocks = devices()
    if sorted(UPPER + LOWER) != sorted(blocks):
        sys.exit(f"placed and drawn devices differ: {sorted(set(UPPER + LOWER) ^ set(blocks))}")
    upper = [blocks[name] for name in UPPER]
    lower = [blocks[name] for name in LOWER]
    nets = list(dict.fromkeys(PORTS + [net for block in upper + lower for net, *_ in block.lines]))

    # Sort the nets mostly used above to the top of the channel, so that stubs cross less
    def share_above(net):
        above = sum(line[0] == net for block in upper for line in block.lines)
        below = sum(line[0] == net for block in lower for line in block.lines)
        return above / (above + below)

    nets.sort(key=share_above, reverse=True)

    # Give the supplies a track at each edge of the channel, and shield the hold node between two more
    nets.remove("VDD")
    nets.remove("VSS")
    index = nets.index("H")
    nets.remove("H")
    tracks = ["VDD", "VSS"] + nets[:index] + HOLD_SHIELD + nets[index:] + ["VSS", "VDD"]
    channel_top = PITCH * len(tracks)
    track_ys = {}
    for i, net in enumerate(tracks):
        track_ys.setdefault(net, []).append(channel_top - PITCH * (i + 0.5))
    upper_lines, wells = place_row(top, upper, True, channel_top)
    lower_lines, _ = place_row(top, lower, False, 0.0)
    print(f"placed {len(upper)} blocks above and {len(lower)} below a channel of {len(tracks)} tracks")

    # Drop a stub from each line to the nearest track of its net
    used, spans = [], {}

    def clash(column, low, high, quiet):
        return any(abs(column - other) < (2 * PITCH if quiet or other_quiet else PITCH) - 1e-6 and low < other_high and other_low < high
                   for other, other_low, other_high, other_quiet in used)

    for net, y, x1, x2, layer in sorted(upper_lines + lower_lines, key=lambda line: line[3] - line[2]):
        ty = min(track_ys[net], key=lambda track: abs(track - y))
        low, high = min(y, ty) - 0.5, max(y, ty) + 0.5
        column = snap(x1 + 0.3)
        while clash(column, low, high, net in QUIET):
            column = snap(column + 0.05)
        if column > x2 - 0.3:
            sys.exit(f"no column left for {net} between {x1:.2f} and {x2:.2f}")
        used.append((column, low, high, net in QUIET))
        spans.setdefault((net, ty), []).append(column)
        rect(top, "met2", column - 0.15, min(y, ty) - 0.16, column + 0.15, max(y, ty) + 0.16)
        square(top, "via1", column, ty, 0.15)
        if layer == "met1":
            square(top, "via1", column, y, 0.15)
        else:
            square(top, "via2", column, y, 0.2)
            rect(top, "met2", column - 0.2, y - 0.25, column + 0.2, y + 0.25)

    # Join the tracks of one net at the left end of the channel
    for k, (net, ys) in enumerate(item for item in track_ys.items() if len(item[1]) > 1):
        column = -1.0 - PITCH * k
        rect(top, "met2", column - 0.15, min(ys) - 0.16, column + 0.15, max(ys) + 0.16)
        for ty in ys:
            square(top, "via1", column, ty, 0.15)
            spans.setdefault((net, ty), []).append(column)

    # Run the shields along the whole hold track
    hold = [key for key in spans if key[0] == "H"][0]
    for net, ty in list(spans):
        if net in HOLD_SHIELD and abs(ty - hold[1]) < 1.5 * PITCH:
            spans[net, ty] += [min(spans[hold]) - 1.0, max(spans[hold]) + 1.0]

    # Draw the tracks and label the ports
    for (net, ty), columns in spans.items():
        rect(top, "met1", min(columns) - 0.2, ty - LINE, max(columns) + 0.2, ty + LINE)
        if net in PORTS and ty == max(track_ys[net]):
            top.shapes(layers["met1_label"]).insert(db.DText(net, db.DTrans(max(columns), ty)))
            rect(top, "met1_pin", max(columns) - 0.2, ty - LINE, max(columns) + 0.2, ty + LINE)
    missing = [net for net in PORTS if not any((net, ty) in spans for ty in track_ys.get(net, []))]
    if missing:
        sys.exit(f"ports that reach no device: {missing}")
    print(f"dropped {len(used)} stubs")
    draw_wells(top, wells)
    return top


def main(path):
    top = build()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pd_core.gds")
