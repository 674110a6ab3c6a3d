from collections import defaultdict

import klayout.db as db

from drawing import PIN, Drawing

POLY = "GatPoly"
CONT = "Cont"
NWELL = "NWell"
M1, M2, M3, M4, M5 = "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"
V1, V2, V3, V4 = "Via1", "Via2", "Via3", "Via4"
TV1 = "TopVia1"
TM1 = "TopMetal1"

# cut arrays keep 60 nm of metal around them unless a call says otherwise
INSET = 0.06

UNIT_PITCH = 18.8
ROW_PITCH = 14.6
LINE_PITCH = 0.6
LINE_WIDTH = 0.3
STUB_WIDTH = 0.3

BITS = range(4)

# common-centroid plan, row 0 at the bottom, "d" for the dummy unit
PLAN = [
    [2, 3, 3, 2],
    [3, 0, 1, 3],
    [3, 1, "d", 3],
    [2, 3, 3, 2],
]

# the inner columns are mirrored so that neighbouring straps carry the same side
ORIENTATION = [1, -1, -1, 1]

# plate resistors lie along the unit below the caps, p above n
RESISTOR_P = -1.6
RESISTOR_N = -3.0
DROP_TOP = -3.3
CHANNEL_TOP = -3.4
BAR_GAP = 3.0

# drops from a unit to its channel, x as drawn for p on the left
UNIT_DROPS = [(1.4, "drive"), (-1.04, "bias"), (8.78, "bias"), (-8.78, "bias")]
DUMMY_DROPS = UNIT_DROPS + [(7.55, "vss")]
PLATE_LABELS = {"p": -5.6, "n": 5.6}

# a bias node falls by 0.85 V as its bit turns on, and a drive line beside it would pull
# the off switch gates below ground, so a vss line separates the drive and bias groups
# vreg splits the drive lines of the bias channel into pairs that overlap little, and quiet
# runs on the far side of the first pair from vreg
LEFT_JOINERS = ["drive0", "drive1", "vss", "bias0", "bias1"]
RIGHT_JOINERS = ["drive2", "drive3", "vss", "bias2", "bias3"]
BIAS_LINES = ["quiet", "drive0", "drive2", "vreg", "drive3", "drive1", "vss"] + [f"bias{k}" for k in BITS] \
    + [f"band{k}" for k in BITS]
PROBES = [f"{net}{k}" for k in BITS for net in ("drive", "bias")]
PORT_X = 52.75


def mos_fingers(params):
    ng = int(params["ng"])
    width = float(params["w"].rstrip("u")) / ng
    return ng, width


def draw_mos(drawing, cell, kind, params):
    # gate, even strips and odd strips end on Metal2 pads right of the device
    drawing.place(drawing.pcell(kind, **params), 0.0, 0.0, cell=cell)
    ng, height = mos_fingers(params)
    right = 0.3 + ng * 0.51
    strips = [0.07 + 0.51 * index for index in range(ng + 1)]

    # gate fingers joined below the channel
    drawing.box(POLY, -0.75, -0.5, 0.34 + 0.51 * (ng - 1) + 0.13, -0.15, cell)
    drawing.box(CONT, -0.62, -0.41, -0.46, -0.25, cell)
    drawing.box(M1, -0.9, -0.75, -0.35, -0.05, cell)

    # even strips down, odd strips up
    for index, x in enumerate(strips):
        if index % 2 == 0:
            drawing.box(M1, x, -0.95, x + 0.16, 0.0, cell)
        else:
            drawing.box(M1, x, height, x + 0.16, height + 0.95, cell)
    drawing.box(M1, strips[0], -1.4, right + 0.85, -0.9, cell)
    drawing.box(M1, strips[1], height + 0.9, right + 1.75, height + 1.4, cell)

    terminals = {
        "gate": (-0.625, -0.75 + 0.05),
        "even": (right + 0.6, -1.4 + 0.05),
        "odd": (right + 1.5, height + 0.9 + 0.05),
    }
    pads = {
        "gate": (-0.625, -0.4),
        "even": (right + 0.6, -1.15),
        "odd": (right + 1.5, height + 1.15),
    }
    for x, y in pads.values():
        drawing.cuts(V1, x - 0.15, y - 0.15, x + 0.15, y + 0.15, inset=0.055, cell=cell)
        drawing.box(M2, x - 0.15, y - 0.2, x + 0.15, y + 0.2, cell)
    return pads, right + 1.75


def draw_switch(drawing, layout, dummy):
    cell = layout.create_cell("zt_bank_dummy_switch" if dummy else "zt_bank_switch")
    drawing.place(drawing.pcell("nmos", w="8u", l="0.13u", ng="4"), 0.0, 0.0, cell=cell)
    strips = [0.07 + 0.51 * index for index in range(5)]

    drawing.box(POLY, -0.75, -0.5, 2.0, -0.15, cell)
    drawing.box(CONT, -0.62, -0.41, -0.46, -0.25, cell)
    drawing.box(M1, -0.9, -0.75, -0.35, -0.05, cell)
    drawing.cuts(V1, -0.775, -0.55, -0.475, -0.25, inset=0.055, cell=cell)

    for index, x in enumerate(strips):
        if index % 2 == 0:
            drawing.box(M1, x, -0.95, x + 0.16, 0.0, cell)
        else:
            drawing.box(M1, x, 2.0, x + 0.16, 2.95, cell)
    drawing.box(M1, 0.07, -1.9, 2.27, -0.9, cell)
    drawing.box(M1, 0.07, 2.9, 2.27, 3.9, cell)
    if dummy:
        drawing.cuts(V1, 0.07, -1.9, 2.27, -0.9, inset=INSET, cell=cell)
        drawing.cuts(V1, 0.07, 2.9, 2.27, 3.9, inset=INSET, cell=cell)
    else:
        drawing.stack(0.07, -1.9, 2.27, -0.9, M1, M4, cell, INSET)
        drawing.stack(0.07, 2.9, 2.27, 3.9, M1, M4, cell, INSET)
        drawing.cuts(V4, 0.07, -1.9, 2.27, -0.9, inset=INSET, cell=cell)
        drawing.cuts(V4, 0.07, 2.9, 2.27, 3.9, inset=INSET, cell=cell)
    return cell


def draw_unit(drawing, layout, dummy):
    # the switch is turned so that plate_p lands left and plate_n right, under the plates
    cell = layout.create_cell("zt_bank_dummy" if dummy else "zt_bank_unit")
    switch = draw_switch(drawing, layout, dummy)
    cell.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(1, False, db.DVector(1.0, 1.9))))

    drawing.place(drawing.pcell("cmim", w="5.2u", l="5.6u"), -8.2, 0.0, cell=cell)
    drawing.place(drawing.pcell("cmim", w="5.2u", l="5.6u"), 3.0, 0.0, cell=cell)

    # gate pad at x 1.05 to 1.75, y 1.0 to 1.55 once rotated
    drawing.box(M2, 1.25, 1.0, 1.55, 1.6, cell)

    # pull-down left of the switch, gate on the drive pad, drain on the p strap
    drawing.place(drawing.pcell("nmos", w="0.5u", l="0.13u", ng="1"), -1.7, 0.0, cell=cell)
    drawing.box(POLY, -1.36, 0.6, -1.23, 1.0, cell)
    drawing.box(POLY, -1.445, 0.98, -1.145, 1.28, cell)
    drawing.box(CONT, -1.375, 1.05, -1.215, 1.21, cell)
    drawing.box(M1, -1.445, 0.98, -1.145, 1.28, cell)
    drawing.cuts(V1, -1.445, 0.98, -1.145, 1.28, inset=0.055, cell=cell)
    drawing.box(M2, -1.445, 0.98, 1.55, 1.28, cell)
    drawing.box(M1, -2.0, 0.0, -1.47, 0.5, cell)
    drawing.box(M1, -2.0, 0.0, -1.72, 2.2, cell)
    drawing.box(M1, -1.19, -0.5, -0.89, 0.05, cell)
    drawing.cuts(V1, -1.19, -0.5, -0.89, -0.15, inset=0.055, cell=cell)

    # plate resistors, turned to lie along x with the body from -8.5 to 8.5
    for y in (RESISTOR_P, RESISTOR_N):
        drawing.place(drawing.pcell("rhigh", w="0.5u", l="17u", b="0"), 8.5, y, 90, cell=cell)
    for x, y in ((-8.78, RESISTOR_P), (8.78, RESISTOR_P), (-8.78, RESISTOR_N)):
        drawing.cuts(V1, x - 0.15, y, x + 0.15, y + 0.5, inset=0.055, cell=cell)
        drawing.box(M2, x - 0.15, y, x + 0.15, y + 0.5, cell)

    # the n resistor's plate end steps in on Metal1 to clear the p resistor's drop
    drawing.box(M1, 7.4, RESISTOR_N + 0.02, 8.91, RESISTOR_N + 0.48, cell)
    drawing.cuts(V1, 7.4, RESISTOR_N, 7.7, RESISTOR_N + 0.5, inset=0.055, cell=cell)

    # drops to the channel below
    drawing.box(M2, 1.25, DROP_TOP, 1.55, 1.0, cell)
    drawing.box(M2, -1.19, DROP_TOP, -0.89, -0.15, cell)
    drawing.box(M2, 8.63, DROP_TOP, 8.93, RESISTOR_P + 0.5, cell)
    drawing.box(M2, -8.93, DROP_TOP, -8.63, RESISTOR_N + 0.5, cell)

    if dummy:
        # every terminal of the dummy ends on vss, and each cap has both plates on its own strap
        drawing.box(M2, -8.93, RESISTOR_N, -8.63, RESISTOR_P + 0.5, cell)
        drawing.box(M2, 7.4, DROP_TOP, 7.7, RESISTOR_N + 0.5, cell)
        drawing.box(M2, -2.9, 1.0, 2.9, 4.17, cell)
        for x1, x2 in ((-8.2, -3.0), (3.0, 8.2)):
            drawing.box(M5, x1, -2.2, x2, 0.0, cell)
            middle = (x1 + x2) / 2
            for dx in (-0.42, 0.42):
                drawing.box(TV1, middle + dx - 0.21, -1.6, middle + dx + 0.21, -1.18, cell)
    else:
        # plate ends up to the cap plates
        drawing.box(M2, -8.93, RESISTOR_P, -8.63, -0.3, cell)
        drawing.stack(-8.95, -1.0, -8.55, -0.3, M2, M5, cell, INSET)
        drawing.box(M2, 7.4, RESISTOR_N, 7.7, -0.3, cell)
        drawing.stack(7.35, -1.0, 7.75, -0.3, M2, M5, cell, INSET)
        drawing.box(M5, -2.9, 1.87, -1.9, 4.27, cell)
        drawing.box(M5, 1.9, 1.87, 2.9, 4.27, cell)
    return cell


def place_lines(names, top):
    return {name: (top - index * LINE_PITCH - LINE_WIDTH, top - index * LINE_PITCH)
            for index, name in enumerate(names)}


def draw_lines(drawing, lines, reach, x1, x2):
    # signal lines stop at their last tap, vss and vreg run the full width as shields
    for name, (y1, y2) in lines.items():
        if name in ("vss", "vreg"):
            drawing.box(M3, x1, y1, x2, y2)
        else:
            drawing.box(M3, min(reach[name]) - 0.2, y1, max(reach[name]) + 0.2, y2)


def touch(reach, name, x, half=0.25):
    reach[name] += [x - half, x + half]


def drop(drawing, x, y_from, line, metal):
    y1, y2 = line
    half = STUB_WIDTH / 2
    if metal == M2:
        drawing.box(M2, x - half, min(y_from, y1), x + half, max(y_from, y2))
        drawing.cuts(V2, x - half, y1, x + half, y2, inset=0.055)
    else:
        drawing.box(M4, x - 0.25, min(y_from, y1), x + 0.25, max(y_from, y2))
        drawing.cuts(V3, x - 0.25, y1, x + 0.25, y2, inset=0.055)


def place_mos(drawing, layout, cell, kind, params, x, y):
    name = f"zt_bank_{kind}_{params['w']}_{params['ng']}".replace(".", "p")
    device = layout.cell(name)
    if device is None:
        device = layout.create_cell(name)
        pads, right = draw_mos(drawing, device, kind, params)
        device_pads[name] = (pads, right)
    pads, right = device_pads[name]
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    return {terminal: (x + px, y + py) for terminal, (px, py) in pads.items()}, right


device_pads = {}


def channel_nets(row):
    bits = sorted({bit for bit in row if bit != "d"})
    return [f"drive{k}" for k in bits] + ["vss"] + [f"bias{k}" for k in bits]


def plate_names():
    names = {}
    for k in BITS:
        places = [(row, column) for row in range(4) for column in range(4) if PLAN[row][column] == k]
        for index, place in enumerate(places):
            names[place] = "" if len(places) == 1 else "abcdefgh"[index]
    return names


def draw_bank(layout):
    cell = layout.create_cell("zt_bank")
    drawing = Drawing(layout, cell)
    pins = {}

    unit = draw_unit(drawing, layout, False)
    dummy = draw_unit(drawing, layout, True)
    suffixes = plate_names()

    columns = [column * UNIT_PITCH for column in range(4)]
    rows = [row * ROW_PITCH for row in range(4)]
    left_edge = columns[0] - 8.8
    right_edge = columns[-1] + 8.8

    # joiner columns outside the array
    left_x = [left_edge - 1.2 - 0.8 * index for index in range(len(LEFT_JOINERS))]
    right_x = [right_edge + 1.2 + 0.8 * index for index in range(len(RIGHT_JOINERS))]
    line_x1 = left_x[-1] - 0.5
    line_x2 = right_x[-1] + 0.5

    # units, their channels and substrate ties
    channels = []
    reaches = []
    for row, y0 in enumerate(rows):
        lines = place_lines(channel_nets(PLAN[row]), y0 + CHANNEL_TOP)
        reach = defaultdict(list)
        channels.append(lines)
        reaches.append(reach)
        y1, y2 = lines["vss"]
        for column, x0 in enumerate(columns):
            bit = PLAN[row][column]
            sign = ORIENTATION[column]
            target = dummy if bit == "d" else unit
            mirror = db.DTrans.R0 if sign > 0 else db.DTrans.M90
            cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans(mirror, db.DVector(x0, y0))))

            tie = (y1 + y2) / 2
            drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), x0 - 0.5, tie - 0.5)
            drawing.stack(x0 - 0.42, tie - 0.42, x0 + 0.42, tie + 0.42, M1, M2, enclosure=INSET)
            drawing.cuts(V2, x0 - 0.15, y1, x0 + 0.15, y2, inset=0.055)

            drops = DUMMY_DROPS if bit == "d" else UNIT_DROPS
            for x, net in drops:
                name = "vss" if bit == "d" else f"{net}{bit}"
                drop(drawing, x0 + sign * x, y0 + DROP_TOP, lines[name], M2)
                touch(reach, name, x0 + sign * x)
            if bit == "d":
                continue
            for side, x in PLATE_LABELS.items():
                name = f"plate_{side}{bit}{suffixes[(row, column)]}"
                drawing.label(M5, name, x0 + sign * x, y0 - 0.3)

    # tank top plates: p straps join above the array, n straps below it
    strap_top = rows[-1] + 5.5 + BAR_GAP
    strap_bottom = rows[0] - 0.3 - BAR_GAP
    spans = {"p": (rows[0] - 0.3, strap_top + 4.0), "n": (strap_bottom - 4.0, rows[-1] + 5.5)}
    sides = []
    for x0, sign in zip(columns, ORIENTATION):
        sides += [[x0 - 8.5, "p" if sign > 0 else "n"], [x0 + 8.5, "n" if sign > 0 else "p"]]
    for left, right in zip(sides[1:-1:2], sides[2::2]):
        if left[1] == right[1]:
            drawing.box(TM1, left[0], spans[left[1]][0], right[0], spans[left[1]][1])
        else:
            # a p strap beside an n strap stops at its cap's edge to widen the gap
            left[0] -= 0.3
            right[0] += 0.3
    for x0, (left, side), (right, other) in zip(columns, sides[0::2], sides[1::2]):
        drawing.box(TM1, left, spans[side][0], x0 - 2.7, spans[side][1])
        drawing.box(TM1, x0 + 2.7, spans[other][0], right, spans[other][1])
    drawing.box(TM1, columns[0] - 8.5, strap_top, columns[-1] - 2.7, strap_top + 4.0)
    drawing.box(TM1, columns[0] + 2.7, strap_bottom - 4.0, columns[-1] + 8.5, strap_bottom)

    # tank pads at mid height on the outer columns
    middle = (rows[0] + rows[-1] + 5.2) / 2
    pad_left = (columns[0] - 8.5 - 7.0, middle - 3.5, columns[0] - 8.5, middle + 3.5)
    pad_right = (columns[-1] + 8.5, middle - 3.5, columns[-1] + 8.5 + 7.0, middle + 3.5)
    for name, (x1, y1, x2, y2) in (("outp", pad_left), ("outn", pad_right)):
        drawing.box(TM1, x1, y1, x2, y2)
        drawing.box(TM1, x1, y1, x2, y2, datatype=PIN)
        drawing.label(TM1, name, (x1 + x2) / 2, (y1 + y2) / 2, PIN)
        drawing.label(TM1, name, (x1 + x2) / 2, (y1 + y2) / 2)
        pins[name] = (TM1, db.DBox(x1, y1, x2, y2))

    # bias row between the array and the bias channel, reaching down on Metal2
    channel_bottom = min(y1 for y1, _ in channels[0].values())
    mos_base = channel_bottom - 1.0 - 3.4
    bias_top = mos_base - 1.4 - 0.8
    bias_lines = place_lines(BIAS_LINES, bias_top)
    bias_reach = defaultdict(list)
    bias_bottom = bias_top - len(BIAS_LINES) * LINE_PITCH

    # joiners from every array channel down to the bias channel
    for xs, names in ((left_x, LEFT_JOINERS), (right_x, RIGHT_JOINERS)):
        for x, name in zip(xs, names):
            reached = [(lines, reach) for lines, reach in zip(channels, reaches) if name in lines]
            drawing.box(M4, x - 0.2, bias_lines[name][0], x + 0.2, reached[-1][0][name][1])
            for lines, reach in reached + [(bias_lines, bias_reach)]:
                y1, y2 = lines[name]
                drawing.cuts(V3, x - 0.2, y1, x + 0.2, y2, inset=0.055)
                touch(reach, name, x)

    # bias inverters' pmos in a well on vreg, drive inverters' pmos in a well on quiet
    wells = [
        ("vreg", [({"w": "2u", "l": "0.13u", "ng": "1"}, {"gate": f"band{k}", "even": "vreg", "odd": f"bias{k}"})
                  for k in BITS]),
        ("quiet", [({"w": "4u", "l": "0.13u", "ng": "2"}, {"gate": f"bias{k}", "even": "quiet", "odd": f"drive{k}"})
                   for k in BITS]),
    ]
    lower = []
    for k in BITS:
        lower.append(("nmos", {"w": "4u", "l": "0.13u", "ng": "2"},
                      {"gate": f"band{k}", "even": "vss", "odd": f"bias{k}"}))
        lower.append(("nmos", {"w": "2u", "l": "0.13u", "ng": "1"},
                      {"gate": f"bias{k}", "even": "vss", "odd": f"drive{k}"}))
        lower.append(("ptap", None, None))

    def tap(x, kind, net):
        drawing.place(drawing.pcell(f"{kind}1", w="1u", l="1u"), x, mos_base + 0.5)
        drawing.stack(x + 0.08, mos_base + 0.58, x + 0.92, mos_base + 1.42, M1, M2, enclosure=INSET)
        drop(drawing, x + 0.5, mos_base + 0.6, bias_lines[net], M2)
        touch(bias_reach, net, x + 0.5)
        return x + 1.6

    def device(x, kind, params, nets):
        x += 0.9
        pads, right = place_mos(drawing, layout, cell, kind, params, x, mos_base)
        for terminal, (px, py) in pads.items():
            drop(drawing, px, py, bias_lines[nets[terminal]], M2)
            touch(bias_reach, nets[terminal], px)
        return x + right + 0.4

    x = line_x1 + 1.2
    for net, devices in wells:
        start = x - 0.4
        x = tap(x, "ntap", net)
        for index, (params, nets) in enumerate(devices):
            x = device(x, "pmos", params, nets)
            if index == 1:
                x = tap(x, "ntap", net)
        x = tap(x, "ntap", net)
        drawing.box(NWELL, start, mos_base - 0.31, x - 0.5, mos_base + 2.0 + 0.31)
        x += 2.2
    x -= 1.6
    x = tap(x, "ptap", "vss")
    for kind, params, nets in lower:
        x = tap(x, "ptap", "vss") if kind == "ptap" else device(x, kind, params, nets)
    upper_right = x

    # ports at the bottom edge
    bottom = bias_bottom - 1.6
    x = PORT_X
    for name in [f"band{k}" for k in BITS] + ["vreg", "vss", "quiet"]:
        width = 1.0 if name in ("vreg", "vss") else 0.5
        y1, y2 = bias_lines[name]
        drawing.box(M4, x, bottom, x + width, y2)
        drawing.cuts(V3, x, y1, x + width, y2, inset=0.055)
        drawing.stack(x, bottom, x + width, bottom + 1.0, M2, M4, enclosure=INSET)
        drawing.box(M2, x, bottom, x + width, bottom + 1.0, datatype=PIN)
        drawing.label(M2, name, x + width / 2, bottom + 0.5, PIN)
        drawing.label(M2, name, x + width / 2, bottom + 0.5)
        pins[name] = (M2, db.DBox(x, bottom, x + width, bottom + 1.0))
        touch(bias_reach, name, x + width / 2, width / 2)
        x += width + 1.0
    for lines, reach in zip(channels, reaches):
        draw_lines(drawing, lines, reach, line_x1, line_x2)
    draw_lines(drawing, bias_lines, bias_reach, line_x1, max(line_x2, upper_right, x))

    # probe labels on the bias channel
    for name in PROBES:
        y1, y2 = bias_lines[name]
        drawing.label(M3, name, min(bias_reach[name]) + 0.05, (y1 + y2) / 2)

    return cell, pins
