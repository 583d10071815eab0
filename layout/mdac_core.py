import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "m1.label": (68, 5), "m2.label": (69, 5), "m4.label": (71, 5),
}

TRACK_PITCH = 0.5
DROP_PITCH = 0.7


# SCHEMATIC
# Devices and nets are read from the leaf's own netlist, so the drawing cannot drift from it.

def read_subckts(path):
    text = open(path).read().replace("\n+", " ")
    subckts = {}
    for match in re.finditer(r"^\.subckt\s+(.*?)^\.ends", text, re.S | re.M | re.I):
        lines = [line.split("$")[0].split() for line in match.group(1).splitlines()]
        header = lines[0]
        ports = [word for word in header[1:] if "=" not in word]
        params = dict(word.split("=") for word in header[1:] if "=" in word)
        body = [line for line in lines[1:] if line and line[0][0].lower() == "x"]
        subckts[header[0]] = (ports, params, body)
    return subckts


def flatten(subckts, name, nets, values, path, devices):
    ports, params, body = subckts[name]
    scope = {key: float(value) for key, value in params.items()}
    scope.update(values)
    local = dict(zip(ports, nets))
    for words in body:
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        given = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=")
                given[key] = float(eval(value.strip("{}"), {}, scope))
        wired = [local.get(pin, path + pin) for pin in pins]
        if model in subckts:
            flatten(subckts, model, wired, given, path + words[0] + ".", devices)
        else:
            devices.append({"name": path + words[0], "model": model, "nets": wired,
                            "w": given.get("w"), "l": given.get("l"), "nf": given.get("nf", 1)})
    return devices


def devices_of(cell):
    subckts = read_subckts(os.path.join(ROOT, "cells", cell + ".spice"))
    return subckts[cell][0], flatten(subckts, cell, subckts[cell][0], {}, "", [])


# SHAPES

def snap(value):
    return int(round(value / 0.005)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))


def contacts(width):
    count = max(1, int((width - 0.29) / 0.36 + 1e-9) + 1)
    start = (width - 0.17 - 0.36 * (count - 1)) / 2
    return [start + 0.085 + 0.36 * k for k in range(count)]


# MOSFET
# Horizontal gate. The source row faces the channel, the drain row is taken round the right
# side and the gate contact sits on the left, so the three stubs leave towards the channel.

RESET_REACH = 2.0  # extra local-interconnect run to a sum-out switch's drain stub


def mosfet(draw, x, y, flip, w, l, staggered=False):
    def box(layer, x1, y1, x2, y2):
        draw.box(layer, x + x1, y + flip * y1, x + x2, y + flip * y2)

    cols = contacts(w)
    left, right = cols[0] - 0.085, cols[-1] + 0.085
    drain_y = 0.35 + l
    gate_y = 0.29 + l / 2
    drain_stub = right + 0.06 + 0.14 + 0.145 + (RESET_REACH if staggered else 0.0)

    box("diff", 0, 0, w, 0.58 + l)
    box("poly", -0.535, 0.29, w + 0.13, 0.29 + l)
    box("poly", -0.535, gate_y - 0.135, -0.205, gate_y + 0.135)
    box("npc", -0.555, gate_y - 0.185, -0.185, gate_y + 0.185)
    box("licon", -0.455, gate_y - 0.085, -0.285, gate_y + 0.085)
    box("li", -0.535, gate_y - 0.165, -0.205, gate_y + 0.085)
    box("mcon", -0.455, gate_y - 0.085, -0.285, gate_y + 0.085)
    box("m1", -0.515, gate_y - 0.145, -0.225, gate_y + 0.145)

    # A switch between a summing node and an output takes its source contacts on the left half
    # and its drain contacts on the right, so that no contact row faces the other across the gate,
    # and its drain stub stands further off on a longer local-interconnect strip.
    source_cols, drain_cols = cols, cols
    if staggered and len(cols) > 2:
        source_cols = [col for col in cols if col < w / 2 - 0.2]
        drain_cols = [col for col in cols if col > w / 2 + 0.2]
    source_x = sum(source_cols) / len(source_cols)
    for row_y, li_low, li_high, row_cols, li_end in (
            (0.06, -0.02, 0.23, source_cols, source_cols[-1] + 0.165),
            (drain_y, drain_y, drain_y + 0.25, drain_cols, drain_stub + 0.165)):
        box("li", row_cols[0] - 0.165, li_low, li_end, li_high)
        for col in row_cols:
            box("licon", col - 0.085, row_y, col + 0.085, row_y + 0.17)

    # one contact to first metal for each terminal keeps source and drain metal apart
    box("mcon", source_x - 0.085, 0.06, source_x + 0.085, 0.23)
    box("mcon", drain_stub - 0.085, drain_y + 0.04, drain_stub + 0.085, drain_y + 0.21)
    shape = {"pitch": drain_stub + 0.9, "top": 0.58 + l,
             "stubs": [(-0.37, gate_y), (source_x, 0.29), (drain_stub, drain_y + 0.27)]}

    # a grounded first-metal stub over the whole device between the two stubs of a sum-out switch
    if staggered:
        shape["shield"] = ((source_x + drain_stub) / 2, 0.58 + l)
    return shape


# DEVICE ROW AND CHANNEL
# Each row of one polarity has a channel of horizontal second-metal tracks on its outer side.
# Every terminal drops a first-metal stub to its net's track, and vertical third-metal lines
# join a net's tracks in different channels and bring in the capacitor plates.

class Row:
    def __init__(self, kind, y, flip):
        self.kind, self.y, self.flip = kind, y, flip
        self.reach = {}
        self.tracks = {}
        self.keepout = []  # sum-out switches, which no summing-node joiner passes over

    def reach_to(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def track_y(self, net):
        return self.y - self.flip * (1.0 + TRACK_PITCH * self.tracks[net])


def height(devices):
    return max([0.58 + device["l"] for device in devices] + [0.93])


def place_row(draw, row, devices, x0):
    x = x0
    stubs = []
    lvt_boxes = []
    top = 0.0
    for device in devices:
        if "gap" in device:
            x += device["gap"]
            continue
        drain, gate, source, _ = device["nets"]
        terminals = {drain[:3], source[:3]}
        shape = mosfet(draw, x, row.y, row.flip, device["w"], device["l"], terminals == {"sum", "out"})
        for net, (dx, dy) in zip((gate, source, drain), shape["stubs"]):
            stubs.append((net, x + dx, row.y + row.flip * dy))
            row.reach_to(net, x + dx)
        if "shield" in shape:
            dx, dy = shape["shield"]
            stubs.append(("vss", x + dx, row.y + row.flip * dy))
            row.reach_to("vss", x + dx)
            row.keepout += [x + 0.5 * k for k in range(int(device["w"] / 0.5) + 1)]
        if "lvt" in device["model"]:
            lvt_boxes.append((x - 0.18, x + device["w"] + 0.18, 0.58 + device["l"] + 0.18))
        top = max(top, shape["top"])
        x += shape["pitch"]
    for x1, x2, high in lvt_boxes:
        draw.box("lvtn", x1, row.y - row.flip * 0.18, x2, row.y + row.flip * high)

    # implants, well and tap rail
    implant, other = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    draw.box(implant, x0 - 0.3, row.y - row.flip * 0.125, x, row.y + row.flip * (top + 0.125))
    tap_y = row.y + row.flip * (height(devices) + 0.47)
    draw.box("tap", x0 - 1.7, tap_y, x, tap_y + row.flip * 0.5)
    draw.box(other, x0 - 1.825, tap_y - row.flip * 0.125, x + 0.125, tap_y + row.flip * 0.625)
    draw.box("li", x0 - 1.7, tap_y, x, tap_y + row.flip * 0.5)
    draw.box("m1", x0 - 1.7, tap_y + row.flip * 0.1, x, tap_y + row.flip * 0.4)
    for k in range(int((x - x0 + 1.3) / 0.5)):
        cx = x0 - 1.45 + 0.5 * k
        draw.box("licon", cx - 0.085, tap_y + row.flip * 0.165, cx + 0.085, tap_y + row.flip * 0.335)
        draw.box("mcon", cx - 0.085, tap_y + row.flip * 0.165, cx + 0.085, tap_y + row.flip * 0.335)
    if row.kind == "p":
        draw.box("nwell", x0 - 1.9, row.y + 0.18, x + 0.3, tap_y - 0.68)
    rail = "vdd" if row.kind == "p" else "vss"
    rail_x = x0 - 1.2
    draw.box("m1", rail_x - 0.145, tap_y + row.flip * 0.4, rail_x + 0.145, row.y - row.flip * 0.6)
    stubs.append((rail, rail_x, row.y - row.flip * 0.6))
    row.reach_to(rail, rail_x)
    row.rail = (rail, x0 - 1.0, tap_y + row.flip * 0.25)
    return stubs, x


def assign_tracks(row, extra, near, pairs):
    spans = dict(row.reach)
    for net, x in extra:
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))

    # The near nets (summing nodes and top plates, with supplies between them) take the tracks
    # next to the row over one common span, so that a stub that crosses one crosses them all.
    index = 0
    signals = [net for net in near if net in spans and net not in ("vdd", "vss")]
    if signals:
        low = min(spans[net][0] for net in signals)
        high = max(spans[net][1] for net in signals)
    for net in near:
        if net not in spans:
            continue
        if net in signals:
            spans[net] = (low, high)
        elif signals:
            spans[net] = (min(low, spans[net][0]), max(high, spans[net][1]))
        row.tracks[net] = index
        index += 1

    # Paired nets take adjacent tracks of one common span, so that every line crossing one
    # crosses the other too.
    for pair in pairs:
        if all(net in spans for net in pair):
            low = min(spans[net][0] for net in pair)
            high = max(spans[net][1] for net in pair)
            for offset, net in enumerate(pair):
                spans[net] = (low, high)
                row.tracks[net] = index + offset
            index += 2

    # left-edge packing of the other spans onto the fewest tracks
    ends = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in row.tracks:
            continue
        for slot, end in enumerate(ends):
            if end + 0.6 < low - 0.3:
                ends[slot] = high + 0.3
                row.tracks[net] = index + slot
                break
        else:
            row.tracks[net] = index + len(ends)
            ends.append(high + 0.3)
    row.spans = spans
    return index + len(ends)


def draw_channel(draw, row, stubs):
    for net, (low, high) in row.spans.items():
        y = row.track_y(net)
        draw.box("m2", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    for net, x, y0 in stubs:
        y = row.track_y(net)
        draw.box("m1", x - 0.145, y0, x + 0.145, y - row.flip * 0.16)
        draw.square("via1", x, y, 0.15)


def drop(draw, x, y1, y2, width=0.4):
    draw.box("m3", x - width / 2, y1, x + width / 2, y2)


def via2_on(draw, x, y):
    draw.square("via2", x, y, 0.2)


# CAPACITOR ARRAY
# Grid cells of pitch PITCH. Each plate has its own lines: the top plate's on fourth metal in
# the gap to its right, the bottom plate's on second metal in the gap to its left, lower rows
# nearest the plate so that no tab crosses a line. A grounded third-metal strip runs down the
# middle of every gap between the two kinds of line and on to the substrate ground.

PITCH = 19.0
SHIELD = (14.2, 14.7)
SPLIT = 11.54  # grounded fourth-metal line between the two lower and the two upper rows' lines


def grid_pitch(sizes):
    # a grid of larger plates keeps the gaps and their lines, shifted by the extra size
    shift = max(list(sizes.values()) + [7.0]) - 7.0
    return PITCH + shift, shift
CONTACT = 1.26  # height of the top-plate contact in the grid cell


def top_line(column_x, row):
    return column_x + 9.54 + 1.0 * row + (1.0 if row > 1 else 0.0)


def bottom_line(column_x, row):
    return column_x + 17.5 - 0.7 * row


def capacitor(draw, x, y, size, side):
    # One top-plate contact at the lower corner. Magic extracts fourth metal near the plate as
    # coupling between the plates, and from the corner the line runs past none of its own plate.
    draw.box("capm", x + 1.0, y + 1.0, x + 1.0 + size, y + 1.0 + size)
    draw.square("via3", x + size + 0.74 if side > 0 else x + 1.26, y + CONTACT, 0.2)


def contact_tab(draw, x, y, size, line):
    draw.box("m4", x + size + 0.575, y + CONTACT - 0.165, line + 0.2, y + CONTACT + 0.165)


def bottom_plate(draw, x, y, size, side):
    # third metal widened on one side for a pair of via2
    plate_x1 = x + 0.86 - (0.66 if side < 0 else 0)
    plate_x2 = x + 1.14 + size + (0.66 if side > 0 else 0)
    draw.box("m3", plate_x1, y + 0.86, plate_x2, y + 1.14 + size)
    via_x = x + 0.45 if side < 0 else x + 1.55 + size
    tab_y = y + 1.0 + size / 2
    for dy in (-0.3, 0.3):
        via2_on(draw, via_x, tab_y + dy)
    return via_x, tab_y


def draw_array(draw, grid, sizes, x0, y0, shield_bottom, landed=()):
    rows, columns = len(grid), len(grid[0])
    pitch, shift = grid_pitch(sizes)
    ends = []
    for r in range(rows):
        for c in range(columns):
            name = grid[r][c]
            size = sizes.get(name, 7.0)
            cx, cy = x0 + c * pitch, y0 + r * pitch
            dummy = name is None
            real_row = r - 1 if rows > 2 else r
            top_side, bottom_side = +1, -1
            if dummy and r == 0:
                top_side, bottom_side = -1, +1
            elif dummy and 0 < r < rows - 1:
                top_side = bottom_side = -1 if c == 0 else +1
            capacitor(draw, cx, cy, size, top_side)
            via_x, tab_y = bottom_plate(draw, cx, cy, size, bottom_side)
            if dummy:
                shield_x = (cx + shift + (SHIELD[0] + SHIELD[1]) / 2 if top_side > 0
                            else cx - pitch + shift + (SHIELD[0] + SHIELD[1]) / 2)
                draw.box("m4", cx + size + 0.54 if top_side > 0 else cx + 1.46, cy + CONTACT - 0.2,
                         shield_x + 0.25 * top_side, cy + CONTACT + 0.2)
                draw.square("via3", shield_x, cy + CONTACT, 0.2)
                shield_x = (cx + shift + (SHIELD[0] + SHIELD[1]) / 2 if bottom_side > 0
                            else cx - pitch + shift + (SHIELD[0] + SHIELD[1]) / 2)
                draw.box("m2", via_x - 0.2 * bottom_side, tab_y - 0.45, shield_x + 0.2 * bottom_side,
                         tab_y + 0.45)
                via2_on(draw, shield_x, tab_y)
                continue
            line = top_line(cx + shift, real_row)
            contact_tab(draw, cx, cy, size, line)
            draw.box("m4", line - 0.2, cy + CONTACT + 0.165, line + 0.2, y0 - 1.3)
            ends.append((name, "top", line))
            line = bottom_line(cx - pitch + shift, real_row)
            draw.box("m2", line - 0.2, tab_y - 0.45, via_x + 0.2, tab_y + 0.45)
            draw.box("m2", line - 0.2, tab_y, line + 0.2, y0 - 1.3)
            ends.append((name, "bottom", line))
    if rows > 2:
        for c in range(1, columns - 1):
            line = x0 + c * pitch + shift + SPLIT
            draw.box("m4", line - 0.2, y0 - 1.3, line + 0.2, y0 + 2 * pitch + 7.5)
            ends.append(("vss", "top", line))
    for name, plate, line in ends:
        if any(abs(line - x) < 0.01 for x in landed):
            continue
        draw.square("via3" if plate == "top" else "via2", line, y0 - 1.05, 0.2)
    for c in range(-1, columns):
        drop(draw, x0 + c * pitch + shift + SHIELD[0] + 0.25, shield_bottom, y0 + rows * pitch,
             width=0.5)


# LEAF

def in_rows(order):
    def arrange(fets):
        fets = sorted(fets, key=order)
        return [([d for d in fets if "nfet" in d["model"]], [d for d in fets if "pfet" in d["model"]])]
    return arrange


# Nets shared by neighbouring leaves leave on second-metal pins at one height in every leaf,
# below the channels, and reach the leaf's side, so that leaves placed side by side join there.
# The summing nodes' pins are lowest, apart and between supplies, and drop where their tracks
# are; the other drops stand at the side, listed from the inside out.
PIN_ORDER = ["outp", "outn", "vcmfb", "vss", "sump", "vdd", "sumn"]


# Third-metal room taken by a line, as (left, right) about its x. A shielded line is a
# grounded strip with the fourth-metal line above it and, beside it, the landing stack.
PLAIN = ((-0.2, 0.2),)
SHIELDED = ((-0.6, 0.6), (1.0, 1.6))
LANDING = 1.3  # offset of a shielded line's landing stack from its strip


def free_x(x, taken, avoid=(), shape=PLAIN):
    def clashes(x):
        boxes = [(x + low, x + high) for low, high in shape]
        points = [x] + ([x + LANDING] if shape is SHIELDED else [])
        return (any(low - 0.4 < right and left < high + 0.4 for low, high in boxes
                    for left, right in taken)
                or any(abs(point - t) < 1.2 for point in points for t in avoid))

    x = round(x / DROP_PITCH) * DROP_PITCH
    step = 0
    while clashes(x):
        step += 1
        x += DROP_PITCH * step * (-1) ** step
    taken += [(x + low, x + high) for low, high in shape]
    return x


def landing_stack(draw, x, y):
    draw.square("via3", x, y, 0.2)
    draw.box("m3", x - 0.3, y - 0.21, x + 0.3, y + 0.21)  # minimum area
    via2_on(draw, x, y)


def shielded_line(draw, x, landings, grounds, y_low, y_high):
    # The fourth-metal line runs over a grounded third-metal strip from end to end, and steps
    # aside on fourth metal to land on each of its tracks, so that no track below sees it.
    draw.box("m3", x - 0.6, y_low - 0.2, x + 0.6, y_high + 0.2)
    for y in grounds:
        via2_on(draw, x, y)
    ys = [y for y, _ in landings]
    draw.box("m4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y, reach in landings:
        draw.box("m4", x - 0.2, y - 0.2, x + reach + 0.2, y + 0.2)
        landing_stack(draw, x + reach, y)


def leaf(name, grid, arrange, near, pairs, pins=None, pin_top=0.0, align=False):
    ports, devices = devices_of(name)
    layout = db.Layout()
    layout.dbu = 0.001
    draw = Drawing(layout, layout.create_cell(name))

    caps = {d["name"]: d for d in devices if "cap_mim" in d["model"]}
    sizes = {key: caps[key]["w"] for key in caps}
    banks = arrange([d for d in devices if "fet" in d["model"]])

    # Each bank is an n row and a p row back to back, taps facing, with a channel on either
    # side; banks stack upwards with room for channels of every net of the leaf.
    reserve = 1.0 + TRACK_PITCH * (len({net for d in devices for net in d["nets"]}) + 2)
    rows, stubs, width = [], [], 0.0
    signals = [net for net in near if net not in ("vdd", "vss")]
    y = 0.0
    for nfets, pfets in banks:
        nrow = Row("n", y, +1)
        prow = Row("p", y + height(nfets) + 0.47 + 1.8 + 0.47 + height(pfets), -1)

        # Aligned rows are shifted so that their summing-node devices stand over each other. The
        # joiners between them then cross no output stub, and the only outputs under the
        # summing tracks are the reset switches' own, one of each side.
        starts = [2.0, 2.0]
        if align:
            centres = []
            for row, fets in ((nrow, nfets), (prow, pfets)):
                trial = Row(row.kind, 0.0, row.flip)
                scratch = db.Layout()
                place_row(Drawing(scratch, scratch.create_cell("trial")), trial, fets, 0.0)
                reached = [trial.reach[net] for net in signals if net in trial.reach]
                centres.append((min(r[0] for r in reached) + max(r[1] for r in reached)) / 2)
            starts = [2.0 + max(centres) - centre for centre in centres]
        for row, fets, start in ((nrow, nfets, starts[0]), (prow, pfets, starts[1])):
            row_stubs, end = place_row(draw, row, fets, start)
            rows.append(row)
            stubs.append(row_stubs)
            width = max(width, end)
        y = prow.y + 2 * reserve

    # supplies among the near nets shield them in every row that has them
    centres = []
    for row in rows:
        reached = [row.reach[net] for net in signals if net in row.reach]
        if reached:
            low, high = min(r[0] for r in reached), max(r[1] for r in reached)
            centres.append((low + high) / 2)
            for net in near:
                if net not in signals:
                    row.reach_to(net, low)
                    row.reach_to(net, high)

    # capacitor lines: where they land, the feedback capacitors' lines over the near nets
    columns = len(grid[0]) if grid else 0
    pitch, shift = grid_pitch(sizes)
    if centres:
        x0 = sum(centres) / len(centres) - columns * pitch / 2 - 1.5
    else:
        x0 = max(2.0, (width - columns * pitch) / 2 + 4.0)
    array_lines = []
    for r, row_names in enumerate(grid):
        for c, cap in enumerate(row_names):
            if cap is None:
                continue
            cx = x0 + c * pitch + shift
            real_row = r - 1 if len(grid) > 2 else r
            top, bottom = caps[cap]["nets"]
            array_lines.append((top, top_line(cx, real_row)))
            array_lines.append((bottom, bottom_line(cx - pitch, real_row)))
    shields = [x0 + c * pitch + shift + SHIELD[0] + 0.25 for c in range(-1, columns)] if grid else []
    if len(grid) > 2:
        array_lines += [("vss", x0 + c * pitch + shift + SPLIT) for c in range(1, columns - 1)]

    # The top-plate and feedback lines of a column come down on fourth metal over one grounded
    # third-metal plate, which joins the column's shield line and covers every track of the
    # channel but the near ones. The plate stops below the array: inside it, it would add about
    # 35 fF a side to the summing node for 0.3 fF less coupling.
    landed = [(net, x) for net, x in array_lines if net in signals]
    bands = [(x0 + c * pitch + shift + 9.25, x0 + c * pitch + shift + SHIELD[1])
             for c in range(1, columns - 1)
             if landed]

    # joiners for nets in more than one channel; the summing nodes' keep clear of output stubs
    # Shielded lines end at the near tracks, below the plates and the bottom-plate lines, so
    # they give way only to what reaches down to those tracks.
    taken = [(x - 0.2, x + 0.2) for net, x in array_lines if net in signals or net == "vss"]
    taken += [(x - 0.25, x + 0.25) for x in shields]
    plain = taken + bands + [(x - 0.2, x + 0.2) for net, x in array_lines
                             if net not in signals and net != "vss"]
    outputs = {net for pair in pairs for net in pair}
    avoid = [x for row_stubs in stubs for net, x, _ in row_stubs if net in outputs]
    avoid += [x for row in rows for x in row.keepout]
    joiners = []
    for net in sorted({net for row in rows for net in row.reach}):
        reached = [row.reach[net] for row in rows if net in row.reach]
        arriving = any(n == net for n, _ in array_lines)
        if len(reached) < 2 and not (arriving and net not in rows[-1].reach):
            continue
        low = min(span[0] for span in reached)
        high = max(span[1] for span in reached)
        if net in signals:
            x = free_x((low + high) / 2, taken, avoid, SHIELDED)
            plain += taken[-2:]
        else:
            x = free_x((low + high) / 2, plain)
            taken += plain[-1:]
        joiners.append((net, x))

    # drops to the side pins: the near nets' where they are, the others at the side
    pins = pins or {}
    right = max([width] + [high for _, high in plain]) + 1.0
    left = min([0.0] + [low for low, _ in plain]) - 1.0
    pin_lines = {}
    for side, nets in pins.items():
        k = 0
        for core_net, net in nets:
            y = pin_top - 0.8 * PIN_ORDER.index(core_net)
            if net in signals:
                reached = [row.reach[net] for row in rows if net in row.reach]
                x = free_x(sum(low + high for low, high in reached) / (2 * len(reached)), taken, avoid,
                           SHIELDED)
                plain += taken[-2:]
            else:
                x = right + k * DROP_PITCH if side == "right" else left - k * DROP_PITCH
                k += 1
            pin_lines[(net, x)] = (core_net, side, y)

    lines = array_lines + joiners + list(pin_lines)
    shielded = [(net, x) for net, x in lines if net in signals and (net, x) not in array_lines]
    grounds = [("vss", x) for x in shields] + [("vss", x) for _, x in shielded]
    # a capacitor's line reaches only the channel next to the array
    reaching = [(net, x + LANDING) if (net, x) in shielded else (net, x) for net, x in lines]
    landing = [line for line, drawn in zip(reaching, lines) if drawn not in array_lines]
    counts = [assign_tracks(row, (reaching if row is rows[-1] else landing) + grounds, near, pairs)
              for row in rows]
    y_array = rows[-1].y + 1.0 + TRACK_PITCH * counts[-1] + 3.0
    for row, row_stubs in zip(rows, stubs):
        draw_channel(draw, row, row_stubs)

    # vertical lines; a capacitor's line stops at the channel next to the array, and joiners
    # take its net on to the rows below
    for net, x in lines:
        ys = [row.track_y(net) for row in rows if net in row.tracks]
        if (net, x) in landed:
            y = rows[-1].track_y(net)
            draw.box("m4", x - 0.2, y - 0.2, x + 0.2, y_array - 1.1)
            landing_stack(draw, x, y)
            continue
        if (net, x) in shielded:
            ends = ys + [pin_lines[(net, x)][2]] if (net, x) in pin_lines else ys
            ends_reached = [row for row in rows if net in row.tracks]
            vss = [row.track_y("vss") for row in ends_reached if "vss" in row.tracks]
            low, high = min(ends + vss), max(ends + vss)
            shielded_line(draw, x, [(y, LANDING) for y in ends], vss, low, high)
            continue
        if (net, x) in array_lines:
            ys = [rows[-1].track_y(net)]
        top = y_array - 1.05 if (net, x) in array_lines else max(ys)
        bottom = pin_lines[(net, x)][2] if (net, x) in pin_lines else min(ys)
        drop(draw, x, bottom - 0.2, top + 0.2)
        for y in ys:
            via2_on(draw, x, y)
    if grid:
        draw_array(draw, grid, sizes, x0, y_array, rows[0].track_y("vss") - 0.25,
                   [x for _, x in landed])
        for low, high in bands:
            last = max(rows[-1].tracks[net] for net in near if net in rows[-1].tracks)
            edge = rows[-1].y - rows[-1].flip * (1.0 + TRACK_PITCH * last + 0.15)
            draw.box("m3", low, edge, high, y_array - 0.5)
    for x in shields:
        for row in rows:
            if "vss" in row.tracks:
                via2_on(draw, x, row.track_y("vss"))

    # ports
    for port in ports:
        for row in rows:
            if port in row.tracks:
                draw.label("m2", port, row.spans[port][0], row.track_y(port))
                break
        else:
            sys.exit("%s: port %s has no track to be labelled on" % (name, port))
    for row in rows:
        rail, x, y = row.rail
        draw.label("m1", rail, x, y)

    # side pins
    box = draw.cell.dbbox()
    for (net, x), (core_net, side, y) in pin_lines.items():
        edge = box.right + 0.5 if side == "right" else box.left - 0.5
        start = x
        if (net, x) in shielded:
            x += LANDING
            start = x

        # The supply pins run on past the summing-node pins, which would otherwise see the
        # channel's far tracks across the open space below it.
        inner = [line for line in shielded if line in pin_lines and pin_lines[line][1] == side]
        if net in ("vss", "vdd") and inner:
            xs = [line[1] for line in inner]
            start = min(xs) - 1.0 if side == "right" else max(xs) + LANDING + 1.0
        draw.box("m2", start + (0.2 if side == "left" else -0.2), y - 0.15, edge, y + 0.15)
        via2_on(draw, x, y)
        draw.label("m2", net, (x + edge) / 2, y)
    return layout, min(rows[0].track_y(net) for net in rows[0].tracks) - 0.15


# UNIT REFERENCE
# One half-unit with its plates and contacts as the array draws them, with the contact tab of
# the lower feedback row and no lines. Its extracted coupling between the plates is the part
# that every unit of the array carries alike.

def unit_reference():
    layout = db.Layout()
    layout.dbu = 0.001
    draw = Drawing(layout, layout.create_cell("mdac_unit"))
    size = 7.0
    capacitor(draw, 0.0, 0.0, size, +1)
    via_x, tab_y = bottom_plate(draw, 0.0, 0.0, size, -1)
    contact_tab(draw, 0.0, 0.0, size, top_line(0.0, 1))
    draw.box("m2", via_x - 0.2, tab_y - 0.45, via_x + 0.2, tab_y + 0.45)
    draw.label("m4", "top", size + 0.74, CONTACT)
    draw.label("m2", "bot", via_x, tab_y)
    return layout


# MDAC ARRAY
# Common centroid: each of p Cs, n Cs, p Cf and n Cf is symmetric about the array's middle, with
# dummies round. Every column holds two units of one side under two of the other, so that the
# lines of a gap change side only once, where the grounded split line runs.

SPACER = {"name": "spacer", "gap": 10.0, "l": 0.0}  # room in a row, no device


def mdac_array(pin_top):
    cs = lambda s, k: "xside%s.xu%d.xcs" % (s, k)
    cf = lambda s, k: "xside%s.xcf%d" % (s, k)
    core = [
        [cs("p", 1), cs("n", 1), cs("p", 2), cs("n", 2)],
        [cs("p", 3), cf("n", 1), cf("p", 1), cs("n", 3)],
        [cs("n", 4), cf("p", 2), cf("n", 2), cs("p", 4)],
        [cs("n", 5), cs("p", 5), cs("n", 6), cs("p", 6)],
    ]
    grid = [[None] * 6] + [[None] + row + [None] for row in core] + [[None] * 6]

    # gating logic, p side, the switches on the summing nodes, n side mirrored
    def order(device):
        name = device["name"]
        summing = re.match(r"xside[pn]\.xp[aez]\.", name) is not None
        if name.startswith("xsidep"):
            return (2 if summing else 1, name)
        if name.startswith("xsiden"):
            return (3 if summing else 4, "~" + name)
        return (0, name)

    # The summing-node switches get room on either side, so that the top-plate lines land over
    # no other device's output stub.
    def arrange(fets):
        rows = []
        for row in in_rows(order)(fets)[0]:
            summing = [k for k, device in enumerate(row) if order(device)[0] in (2, 3)]
            first, last = summing[0], summing[-1] + 1
            rows.append(row[:first] + [SPACER] + row[first:last] + [SPACER] + row[last:])
        return [tuple(rows)]

    # The top plates join the summing nodes in amplify, so they are routed with them, away
    # from the gate drives.
    near = ["xsidep.top", "sump", "vss", "sumn", "xsiden.top", "vdd"]
    right = [(net, net) for net in ("sump", "sumn", "vss", "outp", "outn", "vdd")]
    return leaf("mdac_array", grid, arrange, near, [("outp", "outn")], {"right": right}, pin_top,
                align=True)


def cmfb(pin_top):
    grid = [["xcrp", "xcsp", "xcsn", "xcrn"]]
    left = [(net, net) for net in ("vss", "outp", "outn", "vdd", "vcmfb")]
    return leaf("cmfb", grid, in_rows(lambda device: device["name"]), [], [("outp", "outn")],
                {"left": left}, pin_top)


# OTA
# Every multi-finger device is drawn finger by finger. Two devices of equal size next to each
# other in the netlist are a matched pair and are interdigitated ABBA, and each group of fingers
# has a shorted dummy at both ends. The groups fill two banks of rows.

def interdigitated(fets, banks=2):
    def fingers(device):
        count = int(device.get("nf") or 1)
        return [dict(device, name="%s.%d" % (device["name"], k), w=device["w"] / count)
                for k in range(count)]

    def matched(a, b):
        return all(a[key] == b[key] for key in ("model", "w", "l", "nf"))

    groups = []
    while fets:
        if len(fets) > 1 and matched(fets[0], fets[1]):
            groups.append(fets[:2])
            fets = fets[2:]
        else:
            groups.append(fets[:1])
            fets = fets[1:]

    rows = {"n": [], "p": []}
    for group in groups:
        split = [fingers(device) for device in group]
        if len(split) == 2:
            sequence = []
            for k, (a, b) in enumerate(zip(*split)):
                sequence += [a, b] if k % 2 == 0 else [b, a]
        else:
            sequence = split[0]
        kind = "n" if "nfet" in group[0]["model"] else "p"
        rail = "vss" if kind == "n" else "vdd"
        dummy = dict(sequence[0], name=group[0]["name"] + ".dummy", nets=[rail] * 4)
        rows[kind].append([dummy] + sequence + [dummy])

    # groups in netlist order over the banks, by width
    def share(groups):
        total = sum(d["w"] + 1.3 for group in groups for d in group)
        parts = [[] for _ in range(banks)]
        done = 0.0
        for group in groups:
            size = sum(d["w"] + 1.3 for d in group)
            parts[min(banks - 1, int((done + size / 2) / total * banks))] += group
            done += size
        return parts

    return list(zip(share(rows["n"]), share(rows["p"])))


def ota(pin_top):
    left = [("sump", "inn"), ("sumn", "inp")] + [(net, net) for net in ("vss", "outp", "outn", "vdd")]
    right = [(net, net) for net in ("vss", "outp", "outn", "vdd", "vcmfb")]
    # load capacitors, if any, as one row of plates over the second bank
    loads = [device["name"] for device in devices_of("ota")[1] if "cap_mim" in device["model"]]
    return leaf("ota", [loads] if loads else [], interdigitated, ["inn", "vss", "inp", "vdd"],
                [("outp", "outn")], {"left": left, "right": right}, pin_top)


# ASSEMBLED CORE
# The leaves abut left to right, so their side pins meet. Each port of the core is labelled in
# the top cell on a square of the metal under the leaf's own label of that net.

CORE_PORTS = {
    "mdac_array": ["vinp", "vinn", "outp", "outn", "refp", "refn", "vcm", "t1", "t2", "t3", "t4",
                   "t5", "ps", "psb", "pe", "peb", "pr", "prb", "pa", "pab", "pz", "pzb", "vdd",
                   "vss"],
    "ota": ["vbn", "vbnc", "vbp", "vbpc"],
    "cmfb": ["vbref", "p1", "p1b", "p2", "p2b", "pst", "pstb"],
}

# The array and the CMFB each take vcm on a track of their own, with the OTA between them. A
# third-metal strap below the core joins the two, with its drops where no third metal of either
# leaf runs below the track.
VCM_DROPS = {"mdac_array": 140.0, "cmfb": 3.3}
VCM_STRAP_Y = -30.0  # 7.8 um below the leaves, where the strap adds 0.03 fF to sumn


def leaf_labels(layout, cell):
    labels = {}
    for layer in ("m1", "m2"):
        index = layout.layer(*LAYERS[layer + ".label"])
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.setdefault(text.string, []).append((layer, text.x, text.y))
    return {net: sorted(places) for net, places in labels.items()}


def assemble(leaves):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("mdac_core")
    draw = Drawing(core, top)
    x = 0
    offsets = {}
    for name in leaves:
        core.read(os.path.join(OUT, name + ".gds"))
        child = core.cell(name)
        box = child.bbox()
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x - box.left, 0)))
        offsets[name] = (x - box.left) * core.dbu
        x += box.width()

    # port labels
    for name, ports in CORE_PORTS.items():
        labels = leaf_labels(core, core.cell(name))
        for port in ports:
            if port not in labels:
                sys.exit("mdac_core: %s has no label for port %s" % (name, port))
            layer, lx, ly = labels[port][0]
            draw.square(layer, offsets[name] + lx, ly, 0.3)
            draw.label(layer, port, offsets[name] + lx, ly)

    # vcm strap
    ends = []
    for name, drop_x in VCM_DROPS.items():
        track_y = leaf_labels(core, core.cell(name))["vcm"][0][2]
        x = offsets[name] + drop_x
        via2_on(draw, x, track_y)
        drop(draw, x, VCM_STRAP_Y - 0.2, track_y + 0.2)
        ends.append(x)
    draw.box("m3", min(ends) - 0.2, VCM_STRAP_Y - 0.2, max(ends) + 0.2, VCM_STRAP_Y + 0.2)
    return core


def main():
    os.makedirs(OUT, exist_ok=True)
    leaves = {"mdac_array": mdac_array, "ota": ota, "cmfb": cmfb}

    # the pins sit below the deepest channel of the three
    pin_top = min(build(0.0)[1] for build in leaves.values()) - 1.0
    for name, build in leaves.items():
        build(pin_top)[0].write(os.path.join(OUT, name + ".gds"))
    assemble(leaves).write(os.path.join(OUT, "mdac_core.gds"))
    unit_reference().write(os.path.join(OUT, "mdac_unit.gds"))


if __name__ == "__main__":
    main()
