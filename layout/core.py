import klayout.db as db

from drawing import LAYERS, PIN, Drawing

CENTRE = 29.5

# the L = 1 um units of the tail family and the copy pair, two 8 um fingers each
UNIT = 2.76
ARRAY_X = -17.5
BOTTOM = -118.0

# quiet filter column right of the array, Metal3 spine on its left edge
QUIET_X = 64.0
QUIET_FINGERS = 3


class Device:
    """Geometry of one kit MOS PCell with ng fingers, placed at its Activ origin."""

    def __init__(self, x, y, length, finger, fingers):
        self.x = x
        self.y = y
        self.length = length
        self.finger = finger
        self.fingers = fingers
        self.pitch = 0.38 + length

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    def poly(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.length

    @property
    def right(self):
        return self.x + self.fingers * self.pitch + 0.3

    @property
    def top(self):
        return self.y + self.finger


def mos(draw, kind, x, y, length, finger, fingers):
    index = draw.pcell(kind, w="%gu" % (finger * fingers), l="%gu" % length, ng=str(fingers))
    draw.place(index, x, y)
    return Device(x, y, length, finger, fingers)


def gate_strap(draw, device, first, last, side, contacts, extend_left=0.0, extend_right=0.0):
    """Joins polys first..last beyond the Activ edge and contacts them to a Metal1 bar."""
    left = device.poly(first)[0]
    right = device.poly(last)[1]
    if first == last:
        middle = (left + right) / 2
        left, right = min(left, middle - 0.15), max(right, middle + 0.15)
    if side == "top":
        edge = device.top
        strap = (edge + 0.18, edge + 0.62)
        bar = (edge + 0.27, edge + 0.75)
        for index in range(first, last + 1):
            left_edge, right_edge = device.poly(index)
            draw.box("GatPoly", left_edge, edge, right_edge, edge + 0.2)
    else:
        edge = device.y
        strap = (edge - 0.62, edge - 0.18)
        bar = (edge - 0.75, edge - 0.27)
        for index in range(first, last + 1):
            left_edge, right_edge = device.poly(index)
            draw.box("GatPoly", left_edge, edge - 0.2, right_edge, edge)
    draw.box("GatPoly", left, strap[0], right, strap[1])
    middle = (strap[0] + strap[1]) / 2
    for x in contacts:
        draw.box("Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    draw.box("Metal1", left - extend_left, bar[0], right + extend_right, bar[1])
    return bar


def stripe_via(draw, x, y0, y1):
    draw.box("Metal1", x - 0.13, y0, x + 0.13, y1)
    draw.cuts("Via1", x - 0.095, y0 + 0.05, x + 0.095, y1 - 0.05, 0.19, 0.48)


def ptap(draw, x0, x1, y0, y1):
    draw.box("Activ", x0, y0 + 0.1, x1, y1 - 0.1)
    draw.box("pSD", x0 - 0.1, y0, x1 + 0.1, y1)
    draw.contacts(x0 + 0.07, y0 + 0.17, x1 - 0.07, y1 - 0.17)
    draw.box("Metal1", x0, y0, x1, y1)


def ntap(draw, x0, x1, y0, y1):
    draw.box("Activ", x0, y0 + 0.1, x1, y1 - 0.1)
    draw.contacts(x0 + 0.07, y0 + 0.17, x1 - 0.07, y1 - 0.17)
    draw.box("Metal1", x0, y0, x1, y1)


def dummy_polys(draw, device, count):
    """Poly-only dummy gates beyond both Activ ends, so they form no device."""
    low, high = device.y - 0.18, device.top + 0.18
    for step in range(count):
        offset = 0.1 + step * device.pitch
        draw.box("GatPoly", device.x - offset - device.length, low, device.x - offset, high)
        draw.box("GatPoly", device.right + offset, low, device.right + offset + device.length, high)


def unit_row(draw, x, y, labels, length, finger):
    """Two-finger units abutted on a shared outer diffusion. LVS merges the parallel units into one device."""
    pitch = 2 * (0.38 + length)
    for position in range(len(labels)):
        mos(draw, "nmos", x + position * pitch, y, length, finger, 2)
    row = Device(x, y, length, finger, 2 * len(labels))
    dummy_polys(draw, row, 1)
    return row


def matched_row(draw, kind, y, labels):
    """Units of the tail family or the copy pair with one dummy unit at each end."""
    labels = ["dummy"] + labels + ["dummy"]
    for position in range(len(labels)):
        mos(draw, kind, ARRAY_X + position * UNIT, y, 1.0, 8.0, 2)
    return Device(ARRAY_X, y, 1.0, 8.0, 2 * len(labels)), labels


def poly_centres(device, first, last):
    return [sum(device.poly(index)) / 2 for index in range(first, last + 1)]


def drain(device, unit):
    return device.stripe(2 * unit + 1)


def tie_dummies(draw, row, labels, side):
    """Dummy gates strapped on the rail side and joined to their own diffusion."""
    for unit in (0, len(labels) - 1):
        bar = gate_strap(draw, row, 2 * unit, 2 * unit + 1, side, poly_centres(row, 2 * unit, 2 * unit + 1))
        middle = drain(row, unit)
        if side == "bottom":
            draw.box("Metal1", middle - 0.08, bar[1] - 0.1, middle + 0.08, row.y)
        else:
            draw.box("Metal1", middle - 0.08, row.top, middle + 0.08, bar[0] + 0.1)


def runs(labels, nets):
    """Consecutive units whose gates share a net, as (first unit, last unit, net)."""
    found = []
    for position, label in enumerate(labels):
        net = nets[label]
        if found and found[-1][2] == net:
            found[-1][1] = position
        else:
            found.append([position, position, net])
    return found


def draw_core(layout):
    cell = layout.create_cell("zt_core")
    draw = Drawing(layout, cell)
    pins = {}

    def pin(name, metal, x0, y0, x1, y1):
        shape = draw.box(metal, x0, y0, x1, y1)
        draw.box(metal, x0, y0, x1, y1, datatype=PIN)
        draw.label(metal, name, shape.center().x, shape.center().y, PIN)
        draw.label(metal, name, shape.center().x, shape.center().y)
        pins[name] = (LAYERS[metal], shape)

    # side columns
    vss_left = (ARRAY_X - 3.2, ARRAY_X - 2.6)
    gate_left = (ARRAY_X - 2.0, ARRAY_X - 1.4)
    array_right = ARRAY_X + 27 * UNIT + 0.3
    gate_right = (array_right + 1.4, array_right + 2.0)
    vss_right = (array_right + 2.6, array_right + 3.2)

    # verticals on Metal3 through the array
    tail_columns = [ARRAY_X + 3 * UNIT + 1.53, ARRAY_X + 23 * UNIT + 1.53]
    copy_x = ARRAY_X + 9 * UNIT + 1.53
    iref_x = ARRAY_X + 13 * UNIT + 1.53
    charge_x = ARRAY_X + 17 * UNIT + 1.53

    # tail family, reference, copy sink and charge diode about the centre unit
    array_rows = [-1.0 + 10.8 * index for index in range(5)]
    ends = ["tail"] * 5
    plans = [
        ["tail"] * 25,
        ends + ["charge"] * 5 + ["copy"] * 5 + ["charge"] * 5 + ends,
        ends + ["copy"] * 5 + ["reference"] * 5 + ["copy"] * 5 + ends,
        ends + ["charge"] * 5 + ["copy"] * 5 + ["charge"] * 5 + ends,
        ["tail"] * 25,
    ]
    drain_levels = {"tail": (0.3, 1.7), "copy": (2.2, 3.4), "charge": (3.9, 5.1), "reference": (3.9, 5.1)}
    gate_nets = {"tail": "tail_gate", "copy": "iref", "reference": "iref", "charge": "charge", "dummy": "vss"}
    for y, plan in zip(array_rows, plans):
        row, labels = matched_row(draw, "nmos", y, plan)
        last_unit = len(labels) - 1

        ptap(draw, row.x, row.right, y - 1.6, y - 0.8)
        draw.box("Metal1", vss_left[0], y - 1.6, vss_right[1], y - 0.8)
        for column in (vss_left, vss_right):
            draw.stack(column[0], y - 1.6, column[1], y - 0.8, "Metal1", "Metal2")
        for index in list(range(0, row.fingers + 1, 2)) + [1, row.fingers - 1]:
            centre = row.stripe(index)
            draw.box("Metal1", centre - 0.08, y - 0.9, centre + 0.08, y)
        for unit in (0, last_unit):
            draw.box("Metal1", row.stripe(2 * unit) - 0.08, y - 0.8, row.stripe(2 * unit + 2) + 0.08, y - 0.27)
        tie_dummies(draw, row, labels, "bottom")

        # drains to their bars
        for unit, label in enumerate(labels):
            if label != "dummy":
                low, high = drain_levels[label]
                stripe_via(draw, drain(row, unit), y + low + 0.05, y + high - 0.05)
        for first, last, label in runs(labels, {name: name for name in gate_nets}):
            if label == "dummy":
                continue
            low, high = drain_levels[label]
            if label == "tail":
                first, last = 1, last_unit - 1
            elif label in ("copy", "charge"):
                first, last = 6, last_unit - 6
            draw.box("Metal2", drain(row, first) - 0.25, y + low, drain(row, last) + 0.25, y + high)

        # gates, with the diode units tied to their drain bar
        for first, last, net in runs(labels, gate_nets):
            if net == "vss":
                continue
            extend_left = row.poly(2)[0] - gate_left[0] if first == 1 else 0.0
            extend_right = gate_right[1] - row.poly(2 * last + 1)[1] if last == last_unit - 1 else 0.0
            bar = gate_strap(draw, row, 2 * first, 2 * last + 1, "top", poly_centres(row, 2 * first, 2 * last + 1),
                             extend_left, extend_right)
            if first == 1:
                draw.stack(gate_left[0], bar[0], gate_left[1], bar[1], "Metal1", "Metal2")
            if last == last_unit - 1:
                draw.stack(gate_right[0], bar[0], gate_right[1], bar[1], "Metal1", "Metal2")
            if net == "tail_gate" and y == array_rows[0]:
                draw.label("Metal1", "tail_gate", CENTRE, (bar[0] + bar[1]) / 2)
            if net == "iref" and "reference" not in labels:
                draw.stack(iref_x - 0.4, bar[0], iref_x + 0.4, bar[1], "Metal1", "Metal3")
        for first, last, label in runs(labels, {name: name for name in gate_nets}):
            if label in ("charge", "reference"):
                left, right = drain(row, first) - 0.25, drain(row, last) + 0.25
                top = row.top + 0.75
                draw.box("Metal2", left, y + 3.9, right, top)
                draw.cuts("Via1", left + 0.1, top - 0.38, right - 0.1, top - 0.1, 0.19, 0.48)

        # bars onto the verticals
        for x in tail_columns:
            draw.stack(x - 0.8, y + 0.4, x + 0.8, y + 1.6, "Metal2", "Metal3")
        if "copy" in labels:
            draw.stack(copy_x - 0.4, y + 2.3, copy_x + 0.4, y + 3.3, "Metal2", "Metal3")
        if "charge" in labels:
            draw.stack(charge_x - 0.4, y + 4.0, charge_x + 0.4, y + 5.0, "Metal2", "Metal3")
        if "reference" in labels:
            draw.stack(iref_x - 0.4, y + 4.0, iref_x + 0.4, y + 5.0, "Metal2", "Metal3")

    for x in tail_columns:
        draw.box("Metal3", x - 0.8, array_rows[0] + 0.4, x + 0.8, array_rows[-1] + 1.6)

    # steering row, dummy branch on its right
    steer_y = 53.0
    labels = ["steer"] * 15 + ["dummy"] * 10
    steer = unit_row(draw, CENTRE - 7.8, steer_y, labels, 0.13, 2.0)
    ptap(draw, steer.x, steer.right, steer_y - 1.6, steer_y - 0.8)
    draw.box("Metal1", vss_left[0], steer_y - 1.6, vss_right[1], steer_y - 0.8)
    for column in (vss_left, vss_right):
        draw.stack(column[0], steer_y - 1.6, column[1], steer_y - 0.8, "Metal1", "Metal2")
    for index in range(0, steer.fingers + 1, 2):
        stripe_via(draw, steer.stripe(index), steer_y + 0.15, steer_y + 0.75)
    draw.box("Metal2", steer.stripe(0) - 0.2, steer_y + 0.1, steer.stripe(steer.fingers) + 0.2, steer_y + 0.8)
    draw.label("Metal2", "tail", CENTRE, steer_y + 0.45)
    for position in range(len(labels)):
        stripe_via(draw, steer.stripe(2 * position + 1), steer_y + 1.15, steer_y + 1.85)
    source_bar = draw.box("Metal2", steer.stripe(1) - 0.2, steer_y + 1.1, steer.stripe(29) + 0.2, steer_y + 1.9)
    vreg_bar = draw.box("Metal2", steer.stripe(31) - 0.2, steer_y + 1.1, steer.stripe(49) + 0.2, steer_y + 1.9)
    for offset in (-3.0, 3.0):
        left, right = CENTRE + offset - 0.6, CENTRE + offset + 0.6
        draw.stack(left, array_rows[-1] + 0.4, right, array_rows[-1] + 1.6, "Metal2", "Metal3")
        draw.box("Metal3", left, array_rows[-1] + 0.4, right, steer_y + 0.8)
        draw.stack(left, steer_y + 0.1, right, steer_y + 0.8, "Metal2", "Metal3")
    steer_bars = {}
    for first, last, net in runs(labels, {"steer": "steer_gate", "dummy": "core_b"}):
        contacts = [steer.stripe(2 * unit + 1) for unit in range(first, last + 1)]
        steer_bars[net] = gate_strap(draw, steer, 2 * first, 2 * last + 1, "top", contacts)

    # cross-coupled pair, ABBA with a common source
    pair_y = 60.0
    labels = ["outp", "outn", "outn", "outp"] * 12
    pair = unit_row(draw, CENTRE - (48 * 1.02 + 0.3) / 2, pair_y, labels, 0.13, 2.0)
    near = (pair_y + 3.3, pair_y + 5.3)
    far = (pair_y + 5.8, pair_y + 7.8)
    gate_near = (pair_y - 2.3, pair_y - 1.3)
    gate_far = (pair_y - 3.8, pair_y - 2.8)
    side_left = (pair.x - 1.3, pair.x - 0.7)
    side_right = (pair.right + 0.7, pair.right + 1.3)

    for index in range(0, pair.fingers + 1, 2):
        stripe_via(draw, pair.stripe(index), pair_y + 0.35, pair_y + 1.65)
    source = draw.box("Metal2", pair.stripe(0) - 0.2, pair_y + 0.3, pair.stripe(pair.fingers) + 0.2, pair_y + 1.7)
    draw.label("Metal2", "source", CENTRE, pair_y + 1.0)

    first_near_gate = None
    last_far_gate = None
    for position, net in enumerate(labels):
        centre = pair.stripe(2 * position + 1)
        draw.box("Metal1", centre - 0.08, pair_y + 2.0, centre + 0.08, pair_y + 2.5)
        stripe_via(draw, centre, pair_y + 2.45, pair_y + 2.95)
        bar = near if net == "outp" else far
        draw.box("Metal2", centre - 0.15, pair_y + 2.4, centre + 0.15, bar[1])
        draw.cuts("Via2", centre - 0.095, bar[0] + 0.1, centre + 0.095, bar[1] - 0.1, 0.19, 0.48)

        gate_strap(draw, pair, 2 * position, 2 * position + 1, "bottom", [])
        draw.box("Cont", centre - 0.08, pair_y - 0.48, centre + 0.08, pair_y - 0.32)
        gate_bar = gate_near if net == "outp" else gate_far
        draw.box("Metal1", centre - 0.13, gate_bar[0] + 0.2, centre + 0.13, pair_y - 0.27)
        draw.cuts("Via1", centre - 0.095, gate_bar[0] + 0.3, centre + 0.095, gate_bar[1] - 0.3, 0.19, 0.48)
        if net == "outp":
            first_near_gate = centre if first_near_gate is None else first_near_gate
        else:
            last_far_gate = centre

    # outp takes the near drain bar and the far gate bar, outn the other two
    draw.box("Metal3", side_left[0], near[0], pair.stripe(pair.fingers - 1) + 0.3, near[1])
    draw.box("Metal3", pair.stripe(1) - 0.3, far[0], side_right[1], far[1])
    draw.box("Metal2", first_near_gate - 0.3, gate_near[0], side_right[1], gate_near[1])
    draw.box("Metal2", side_left[0], gate_far[0], last_far_gate + 0.3, gate_far[1])
    draw.box("Metal2", side_left[0], gate_far[0], side_left[1], near[1])
    draw.box("Metal2", side_right[0], gate_near[0], side_right[1], far[1])
    draw.stack(side_left[0], near[0] + 0.1, side_left[1], near[1] - 0.1, "Metal2", "Metal3")
    draw.stack(side_right[0], far[0] + 0.1, side_right[1], far[1] - 0.1, "Metal2", "Metal3")

    pad = 8.0
    top = near[0] + pad
    draw.stack(CENTRE - 19.5, near[0] + 0.1, CENTRE - 12.5, near[1] - 0.1, "Metal3", "TopMetal1")
    draw.stack(CENTRE + 12.5, far[0] + 0.1, CENTRE + 19.5, far[1] - 0.1, "Metal3", "TopMetal1")
    pin("outp", "TopMetal1", CENTRE - 20.0, near[0], CENTRE - 12.0, top)
    pin("outn", "TopMetal1", CENTRE + 12.0, near[0], CENTRE + 20.0, top)

    # source from the steering switch to the pair
    for offset in (-1.0, 1.0):
        left, right = CENTRE + offset - 0.4, CENTRE + offset + 0.4
        draw.stack(left, source_bar.bottom, right, source_bar.top, "Metal2", "Metal3")
        draw.box("Metal3", left, source_bar.bottom, right, source.top)
        draw.stack(left, source.bottom, right, source.top, "Metal2", "Metal3")

    # enable and steering inverters, charge switch and tail_off
    rail_vss = (-13.5, -12.7)
    rail_vreg = (-5.0, -4.2)
    n_top = -9.5
    p_bottom = -7.5
    ptap(draw, 24.4, 52.0, *rail_vss)
    draw.box("Metal1", vss_left[0], rail_vss[0], vss_right[1], rail_vss[1])
    for column in (vss_left, vss_right):
        draw.stack(column[0], rail_vss[0], column[1], rail_vss[1], "Metal1", "Metal2")
    ntap(draw, 34.9, 43.8, *rail_vreg)
    draw.box("NWell", 34.6, p_bottom - 0.31, 44.1, rail_vreg[1] + 0.3)

    def inverter(x, n_width, p_width, p_fingers):
        n = mos(draw, "nmos", x, n_top - n_width, 0.13, n_width, 1)
        p = mos(draw, "pmos", x, p_bottom, 0.13, p_width / p_fingers, p_fingers)
        for device, rail in ((n, rail_vss[1]), (p, rail_vreg[0])):
            for index in range(0, device.fingers + 1, 2):
                centre = device.stripe(index)
                if device is n:
                    draw.box("Metal1", centre - 0.08, rail, centre + 0.08, device.y)
                else:
                    draw.box("Metal1", centre - 0.08, device.top, centre + 0.08, rail)
        drain = n.stripe(1)
        stripe_via(draw, drain, n.y, n.top)
        stripe_via(draw, drain, p.y + 0.05, min(p.top, p.y + 0.8))
        n_bar = gate_strap(draw, n, 0, 0, "top", [n.poly(0)[0] + 0.065])
        p_bar = gate_strap(draw, p, 0, p.fingers - 1, "bottom", [p.stripe(1) if p.fingers > 1 else p.poly(0)[0] + 0.065])
        join = n.poly(0)[0] + 0.065
        draw.box("Metal1", join - 0.13, n_bar[0], join + 0.13, p_bar[1])
        return n, p, drain, n_bar, p_bar

    core_n, core_p, core_drain, _, core_p_bar = inverter(38.5, 1.0, 2.0, 1)
    en_n, en_p, en_drain, en_n_bar, _ = inverter(41.5, 0.5, 0.5, 1)

    # steering inverter in an n-well of its own on quiet
    ntap(draw, 48.7, 51.7, *rail_vreg)
    draw.box("NWell", 48.4, p_bottom - 0.31, 52.0, rail_vreg[1] + 0.3)
    steer_n, steer_p, steer_drain, steer_n_bar, _ = inverter(49.0, 2.0, 4.0, 2)

    steer_track = (-7.1, -6.6)
    quiet_track = (-6.1, -5.6)
    for device, drain_x, top_end in ((steer_n, steer_drain, steer_track[1]), (core_n, core_drain, rail_vreg[1] + 0.9),
                                     (en_n, en_drain, p_bottom + 0.8)):
        draw.box("Metal2", drain_x - 0.15, device.y, drain_x + 0.15, top_end)

    # quiet bypass from vreg, gate on steer_gate
    bypass = mos(draw, "pmos", 35.9, p_bottom, 0.13, 2.0, 2)
    for index in (0, 2):
        centre = bypass.stripe(index)
        draw.box("Metal1", centre - 0.08, bypass.top, centre + 0.08, rail_vreg[0])
    bypass_drain = bypass.stripe(1)
    stripe_via(draw, bypass_drain, p_bottom + 0.05, p_bottom + 0.8)
    draw.box("Metal2", bypass_drain - 0.15, p_bottom + 0.05, bypass_drain + 0.15, quiet_track[1])
    draw.stack(bypass_drain - 0.25, quiet_track[0], bypass_drain + 0.25, quiet_track[1], "Metal2", "Metal3")
    riser = 35.3
    bypass_bar = gate_strap(draw, bypass, 0, 1, "bottom", [bypass_drain], bypass.poly(0)[0] - riser + 0.25)
    draw.stack(riser - 0.25, bypass_bar[0], riser + 0.25, bypass_bar[1], "Metal1", "Metal3")

    # steer_gate rises from the bypass gate, core_b from its inverter, to the steering row on Metal3
    draw.box("Metal3", riser - 0.25, steer_track[0], steer_drain + 0.25, steer_track[1])
    draw.stack(steer_drain - 0.25, steer_track[0], steer_drain + 0.25, steer_track[1], "Metal2", "Metal3")
    draw.stack(core_drain - 0.25, rail_vreg[1] + 0.4, core_drain + 0.25, rail_vreg[1] + 0.9, "Metal2", "Metal3")
    for x, low, bar, name in ((riser, bypass_bar[0], steer_bars["steer_gate"], "steer_gate"),
                              (core_drain, rail_vreg[1] + 0.4, steer_bars["core_b"], "core_b")):
        draw.box("Metal3", x - 0.25, low, x + 0.25, bar[1])
        draw.stack(x - 0.25, bar[0], x + 0.25, bar[1], "Metal1", "Metal3")
        draw.label("Metal3", name, x, rail_vreg[1] + 1.5)

    # core_b into the steering inverter, under the quiet line
    draw.box("Metal2", core_drain - 0.15, quiet_track[0], 48.6, quiet_track[1])
    draw.box("Metal2", 48.1, steer_n_bar[0], 48.6, quiet_track[1])
    draw.stack(48.1, steer_n_bar[0], 48.6, steer_n_bar[1], "Metal1", "Metal2")
    draw.box("Metal1", 48.1, steer_n_bar[0], steer_n.poly(0)[1], steer_n_bar[1])

    # quiet from the bypass drain past the steering inverter's tap to the filter on the right
    draw.box("Metal3", bypass_drain - 0.25, quiet_track[0], QUIET_X + 0.6, quiet_track[1])
    draw.stack(51.0, rail_vreg[0], 51.5, rail_vreg[1], "Metal1", "Metal3")
    draw.box("Metal3", 51.0, quiet_track[0], 51.5, rail_vreg[1])
    draw.label("Metal3", "quiet", 55.0, sum(quiet_track) / 2)

    # en_core and en come up from the bottom edge on Metal3 and cross over on Metal2
    en_track = (-15.3, -14.9)
    en_core_track = (-14.6, -14.2)
    draw.box("Metal1", 37.9, core_p_bar[0], core_p.poly(0)[1], core_p_bar[1])
    draw.stack(37.9, core_p_bar[0], 38.4, core_p_bar[1], "Metal1", "Metal3")
    draw.box("Metal3", 37.9, BOTTOM, 38.4, core_p_bar[1])
    draw.stack(37.9, en_core_track[0], 38.4, en_core_track[1], "Metal2", "Metal3")
    draw.box("Metal2", 25.55, en_core_track[0], 38.4, en_core_track[1])
    pin("en_core", "Metal3", 37.9, BOTTOM, 38.4, BOTTOM + 0.8)

    draw.box("Metal1", 40.7, en_n_bar[0], en_n.poly(0)[1], en_n_bar[1])
    draw.stack(40.7, en_n_bar[0], 41.1, en_n_bar[1], "Metal1", "Metal2")
    draw.box("Metal2", 40.7, en_track[0], 41.1, en_n_bar[1])
    draw.box("Metal3", 42.0, BOTTOM, 42.4, en_track[1])
    draw.stack(42.0, en_track[0], 42.4, en_track[1], "Metal2", "Metal3")
    draw.box("Metal2", 24.8, en_track[0], 42.4, en_track[1])
    pin("en", "Metal3", 42.0, BOTTOM, 42.4, BOTTOM + 0.8)

    # charge_on inverter, supplied from en in an n-well of its own
    charge_n, charge_p, charge_drain, charge_n_bar, _ = inverter(26.5, 0.5, 1.0, 1)
    ntap(draw, 24.8, 28.2, *rail_vreg)
    draw.box("NWell", 24.4, p_bottom - 0.31, 28.6, rail_vreg[1] + 0.3)
    draw.stack(24.8, rail_vreg[0], 25.2, rail_vreg[1], "Metal1", "Metal2")
    draw.box("Metal2", 24.8, en_track[0], 25.2, rail_vreg[1])
    draw.box("Metal2", 25.55, en_core_track[0], 26.05, charge_n_bar[1])
    draw.stack(25.55, charge_n_bar[0], 26.05, charge_n_bar[1], "Metal1", "Metal2")
    draw.box("Metal1", 25.55, charge_n_bar[0], charge_n.poly(0)[1], charge_n_bar[1])

    # charge switch between charge and tail_gate
    switch = mos(draw, "nmos", 31.8, -11.9, 0.13, 5.0, 4)
    for index in (1, 3):
        stripe_via(draw, switch.stripe(index), switch.y + 0.15, switch.y + 1.05)
    draw.box("Metal2", charge_x - 0.4, switch.y + 0.1, switch.stripe(3) + 0.25, switch.y + 1.1)
    draw.stack(charge_x - 0.4, switch.y + 0.1, charge_x + 0.4, switch.y + 1.1, "Metal2", "Metal3")
    for index in (0, 2, 4):
        stripe_via(draw, switch.stripe(index), switch.y + 3.65, switch.y + 4.55)
    draw.box("Metal2", switch.stripe(0) - 0.25, switch.y + 3.6, switch.stripe(4) + 0.25, switch.y + 4.6)
    draw.stack(33.0, switch.y + 3.6, 33.8, switch.y + 4.6, "Metal2", "Metal4")
    draw.box("Metal4", gate_left[0], switch.y + 3.6, 33.8, switch.y + 4.6)
    draw.stack(gate_left[0], switch.y + 3.6, gate_left[1], switch.y + 4.6, "Metal2", "Metal4")
    switch_bar = gate_strap(draw, switch, 0, 3, "top", [switch.stripe(index) for index in (1, 2, 3)])
    draw.box("Metal2", charge_drain - 0.15, charge_n.y, charge_drain + 0.15, switch_bar[1])
    draw.box("Metal2", charge_drain - 0.15, switch_bar[0], switch.poly(0)[0] + 0.46, switch_bar[1])
    draw.stack(switch.poly(0)[0], switch_bar[0], switch.poly(0)[0] + 0.46, switch_bar[1], "Metal1", "Metal2")
    draw.label("Metal2", "charge_on", 30.0, (switch_bar[0] + switch_bar[1]) / 2)

    # tail_off, gate on en_b, its drain to the tail_gate column under the steering inverter
    tail_gate_track = (-12.45, -11.95)
    tail_off = mos(draw, "nmos", 45.0, n_top - 0.5, 1.0, 0.5, 1)
    draw.box("Metal1", tail_off.stripe(0) - 0.08, rail_vss[1], tail_off.stripe(0) + 0.08, tail_off.y)
    join = sum(tail_off.poly(0)) / 2
    gate_strap(draw, tail_off, 0, 0, "top", [join])
    draw.stack(join - 0.25, n_top + 0.3, join + 0.25, n_top + 0.7, "Metal1", "Metal2")
    draw.box("Metal2", en_drain - 0.15, n_top + 0.3, join + 0.25, n_top + 0.7)
    draw.label("Metal2", "en_b", 43.5, n_top + 0.5)
    stripe_via(draw, tail_off.stripe(1), tail_off.y, tail_off.top)
    draw.box("Metal2", tail_off.stripe(1) - 0.15, tail_gate_track[0], tail_off.stripe(1) + 0.15, tail_off.top)
    draw.box("Metal2", tail_off.stripe(1) - 0.15, tail_gate_track[0], gate_right[1], tail_gate_track[1])

    # copy pair, interleaved ABBA and BAAB, gates on copy_gate
    upper_y = -25.6
    lower_y = -35.6
    for y, unit, side in ((upper_y, ["diode", "source", "source", "diode"], "bottom"),
                          (lower_y, ["source", "diode", "diode", "source"], "top")):
        row, labels = matched_row(draw, "pmos", y, unit * 5)
        last_unit = len(labels) - 1
        rail = (y + 8.8, y + 9.6) if side == "bottom" else (y - 1.6, y - 0.8)
        levels = {"diode": (0.4, 1.6), "source": (2.1, 3.3)} if side == "bottom" else \
            {"diode": (6.4, 7.6), "source": (4.7, 5.9)}
        ntap(draw, row.x, 43.8, *rail)
        draw.stack(43.0, rail[0], 43.8, rail[1], "Metal1", "Metal4")
        for index in list(range(0, row.fingers + 1, 2)) + [1, row.fingers - 1]:
            centre = row.stripe(index)
            if side == "bottom":
                draw.box("Metal1", centre - 0.08, row.top, centre + 0.08, rail[0] + 0.1)
            else:
                draw.box("Metal1", centre - 0.08, rail[1] - 0.1, centre + 0.08, row.y)
        tie_dummies(draw, row, labels, side)
        for position, label in enumerate(labels):
            if label != "dummy":
                low, high = levels[label]
                stripe_via(draw, drain(row, position), y + low + 0.05, y + high - 0.05)
        for low, high in levels.values():
            draw.box("Metal2", drain(row, 1) - 0.25, y + low, drain(row, last_unit - 1) + 0.25, y + high)
        bar = gate_strap(draw, row, 2, 2 * last_unit - 1, side, poly_centres(row, 2, 2 * last_unit - 1))
        draw.stack(copy_x - 0.4, bar[0], copy_x + 0.4, bar[1], "Metal1", "Metal3")
        low, high = levels["diode"]
        draw.stack(copy_x - 0.4, y + low + 0.1, copy_x + 0.4, y + high - 0.1, "Metal2", "Metal3")
        low, high = levels["source"]
        draw.stack(charge_x - 0.4, y + low + 0.1, charge_x + 0.4, y + high - 0.1, "Metal2", "Metal3")
    draw.box("NWell", ARRAY_X - 0.6, lower_y - 1.9, 44.1, upper_y + 9.9)
    draw.box("Metal3", copy_x - 0.4, lower_y + 6.5, copy_x + 0.4, array_rows[3] + 3.3)
    draw.box("Metal3", charge_x - 0.4, lower_y + 4.8, charge_x + 0.4, array_rows[3] + 5.0)
    draw.label("Metal3", "copy_gate", copy_x, array_rows[0] + 5.0)
    draw.label("Metal3", "charge", charge_x, array_rows[0] + 5.0)

    # filter capacitor, 32 fingers of 10 um by 13 um, drain and source on one spine
    spine = 2.0
    cap_rows = [-49.0 - 12.8 * index for index in range(6)]
    for y, fingers in zip(cap_rows, [6, 6, 6, 6, 6, 2]):
        cap = mos(draw, "nmos", ARRAY_X, y, 13.0, 10.0, fingers)
        ptap(draw, cap.x, cap.right, y - 1.6, y - 0.8)
        draw.box("Metal1", vss_left[0], y - 1.6, QUIET_X + 1.4, y - 0.8)
        draw.stack(vss_left[0], y - 1.6, vss_left[1], y - 0.8, "Metal1", "Metal2")
        contacts = [cap.poly(index)[0] + 0.5 + step for index in range(fingers) for step in range(13)]
        extend_right = 11.89 - cap.poly(fingers - 1)[1] if fingers == 2 else 0.0
        cap_bar = gate_strap(draw, cap, 0, fingers - 1, "top", contacts, cap.poly(0)[0] - gate_left[0], extend_right)
        draw.stack(gate_left[0], cap_bar[0], gate_left[1], cap_bar[1], "Metal1", "Metal2")
        for index in range(fingers + 1):
            stripe_via(draw, cap.stripe(index), y + 4.5, y + 5.5)
        draw.box("Metal2", cap.stripe(0) - 0.25, y + 4.4, cap.stripe(fingers) + 0.25, y + 5.6)
        draw.stack(spine - 0.4, y + 4.5, spine + 0.4, y + 5.5, "Metal2", "Metal3")

    # filter resistor beside the last capacitor row, tail_gate above and iref below
    resistor_y = cap_rows[-1] + 8.5
    draw.place(draw.pcell("rhigh", w="0.5u", l="20.5u", b="7"), 12.0, resistor_y, 270)
    draw.box("Metal1", 11.55, resistor_y - 0.48, 11.89, cap_bar[1])
    draw.box("Metal1", 10.5, resistor_y - 5.24, 11.81, resistor_y - 4.78)
    draw.stack(10.5, resistor_y - 5.5, 11.3, resistor_y - 4.52, "Metal1", "Metal3")
    draw.box("Metal3", 10.5, resistor_y - 5.5, iref_x + 0.4, resistor_y - 4.52)
    draw.box("Metal3", iref_x - 0.4, BOTTOM, iref_x + 0.4, array_rows[3] + 8.75)
    pin("iref", "Metal3", iref_x - 0.4, BOTTOM, iref_x + 0.4, BOTTOM + 0.8)

    # the spine reaches vss through one via stack, with vreg on the line below it
    vss_line = (-116.2, -115.4)
    vreg_line = (-117.4, -116.6)
    draw.box("Metal3", spine - 0.4, vreg_line[0], spine + 0.4, cap_rows[0] + 5.5)
    draw.box("Metal4", vss_left[0], vss_line[0], spine + 0.8, vss_line[1])
    draw.stack(vss_left[0], vss_line[0], vss_left[1], vss_line[1], "Metal2", "Metal4")
    draw.box("Metal4", spine - 0.8, vreg_line[0], 43.8, vreg_line[1])
    draw.stack(spine - 0.4, vss_line[0], spine + 0.4, vss_line[1], "Metal3", "Metal4")

    # tail_gate and vss columns
    draw.box("Metal2", gate_left[0], cap_bar[0], gate_left[1], array_rows[-1] + 8.75)
    draw.box("Metal2", gate_right[0], tail_gate_track[0], gate_right[1], array_rows[-1] + 8.75)
    draw.box("Metal2", vss_left[0], BOTTOM, vss_left[1], steer_y - 0.8)
    draw.box("Metal2", vss_right[0], rail_vss[0], vss_right[1], steer_y - 0.8)
    pin("vss", "Metal2", vss_left[0], BOTTOM, vss_left[1], BOTTOM + 0.8)

    # vreg on Metal4, up to the dummy drains and down to the copy pair and the bottom edge
    draw.stack(40.3, rail_vreg[0], 41.1, rail_vreg[1], "Metal1", "Metal4")
    draw.box("Metal4", 40.3, rail_vreg[0], 41.1, vreg_bar.top)
    draw.stack(40.3, vreg_bar.bottom, 41.1, vreg_bar.top, "Metal2", "Metal4")
    draw.stack(43.0, rail_vreg[0], 43.8, rail_vreg[1], "Metal1", "Metal4")
    draw.box("Metal4", 43.0, BOTTOM, 43.8, rail_vreg[1])
    draw.stack(43.0, BOTTOM, 43.8, BOTTOM + 0.8, "Metal3", "Metal4")
    pin("vreg", "Metal3", 43.0, BOTTOM, 43.8, BOTTOM + 0.8)

    # quiet filter capacitor, ten rows of three 10 um by 10 um fingers on the filter rows' taps
    quiet_rows = cap_rows + [cap_rows[0] + 12.8 * index for index in range(1, 5)]
    vss_spine = (QUIET_X + 0.9, QUIET_X + 1.4)
    for y in quiet_rows:
        quiet_cap = mos(draw, "nmos", QUIET_X + 1.0, y, 10.0, 10.0, QUIET_FINGERS)
        ptap(draw, quiet_cap.x, quiet_cap.right, y - 1.6, y - 0.8)
        draw.box("Metal1", vss_spine[0], y - 1.6, quiet_cap.right, y - 0.8)
        draw.stack(vss_spine[0], y - 1.6, vss_spine[1], y - 0.8, "Metal1", "Metal2")
        for index in range(QUIET_FINGERS + 1):
            centre = quiet_cap.stripe(index)
            draw.box("Metal1", centre - 0.08, y - 0.9, centre + 0.08, y)
        contacts = [quiet_cap.poly(index)[0] + 0.5 + step for index in range(QUIET_FINGERS) for step in range(10)]
        quiet_bar = gate_strap(draw, quiet_cap, 0, QUIET_FINGERS - 1, "top", contacts, quiet_cap.poly(0)[0] - QUIET_X)
        draw.stack(QUIET_X, quiet_bar[0], QUIET_X + 0.6, quiet_bar[1], "Metal1", "Metal3")
    draw.box("Metal2", vss_spine[0], cap_rows[-1] - 1.6, vss_spine[1], quiet_rows[-1] - 0.8)

    # quiet resistor above the column, vreg at its top end
    quiet_res_y = quiet_rows[-1] + 13.8
    resistor_x = QUIET_X + 3.4
    draw.place(draw.pcell("rhigh", w="0.5u", l="23u", b="0"), resistor_x, quiet_res_y)
    draw.box("Metal1", QUIET_X, quiet_res_y - 0.65, resistor_x + 0.48, quiet_res_y - 0.15)
    draw.stack(QUIET_X, quiet_res_y - 0.65, QUIET_X + 0.6, quiet_res_y - 0.15, "Metal1", "Metal3")
    feed = (resistor_x, quiet_res_y + 23.15)
    draw.stack(feed[0], feed[1], feed[0] + 0.5, feed[1] + 0.5, "Metal1", "Metal3")
    pins["vreg_feed"] = (LAYERS["Metal3"], draw.box("Metal3", feed[0], feed[1], feed[0] + 0.5, feed[1] + 0.5))

    draw.box("Metal3", QUIET_X, cap_rows[-1] + 10.27, QUIET_X + 0.6, feed[1] + 1.5)
    pin("quiet", "Metal3", QUIET_X, feed[1] + 0.7, QUIET_X + 0.6, feed[1] + 1.5)

    return cell, pins
