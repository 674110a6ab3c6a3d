import klayout.db as db

from drawing import LAYERS, PIN, Drawing

CENTRE = 29.5
WIDTH = 59.0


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
    vss_left = (1.2, 1.8)
    vss_right = (WIDTH - 1.8, WIDTH - 1.2)
    gate_left = (2.4, 3.0)
    gate_right = (WIDTH - 3.0, WIDTH - 2.4)

    # tail and reference rows, reference units at the centre of the middle row
    tail_rows = [32.0, 39.0, 46.0]
    layouts = [
        ["tail"] * 28,
        ["tail"] * 12 + ["reference"] * 5 + ["tail"] * 12,
        ["tail"] * 28,
    ]
    tail_verticals = [(CENTRE - 3.4, CENTRE - 2.6), (CENTRE + 2.6, CENTRE + 3.4)]
    for y, labels in zip(tail_rows, layouts):
        pitch = 2 * 0.88
        x = CENTRE - (len(labels) * pitch + 0.3) / 2
        row = unit_row(draw, x, y, labels, 0.5, 4.0)

        ptap(draw, row.x, row.right, y - 1.6, y - 0.8)
        draw.box("Metal1", vss_left[0], y - 1.6, vss_right[1], y - 0.8)
        for column in (vss_left, vss_right):
            draw.stack(column[0], y - 1.6, column[1], y - 0.8, "Metal1", "Metal2")
        for index in range(0, 2 * len(labels) + 1, 2):
            centre = row.stripe(index)
            draw.box("Metal1", centre - 0.08, y - 0.9, centre + 0.08, y)

        for position, label in enumerate(labels):
            centre = row.stripe(2 * position + 1)
            if label == "tail":
                stripe_via(draw, centre, y + 0.35, y + 1.85)
            else:
                stripe_via(draw, centre, y + 2.25, y + 3.75)
        draw.box("Metal2", row.stripe(1) - 0.25, y + 0.3, row.stripe(2 * len(labels) - 1) + 0.25, y + 1.9)

        for first, last, net in runs(labels, {"tail": "tail_gate", "reference": "reference"}):
            contacts = [row.stripe(2 * unit + 1) for unit in range(first, last + 1)]
            extend_left = row.poly(0)[0] - gate_left[0] if first == 0 else 0.0
            extend_right = gate_right[1] - row.poly(row.fingers - 1)[1] if last == len(labels) - 1 else 0.0
            bar = gate_strap(draw, row, 2 * first, 2 * last + 1, "top", contacts, extend_left, extend_right)
            if net == "reference":
                left = row.stripe(2 * first + 1) - 0.25
                right = row.stripe(2 * last + 1) + 0.25
                draw.box("Metal2", left, y + 2.2, right, bar[1])
                draw.cuts("Via1", left + 0.1, bar[0] + 0.1, right - 0.1, bar[1] - 0.1, 0.19, 0.48)
                draw.stack(CENTRE - 0.4, y + 2.3, CENTRE + 0.4, bar[1] - 0.05, "Metal2", "Metal3")
                draw.label("Metal2", "reference", (left + right) / 2, y + 3.0)
            if first == 0:
                draw.stack(gate_left[0], bar[0], gate_left[1], bar[1], "Metal1", "Metal2")
            if last == len(labels) - 1:
                draw.stack(gate_right[0], bar[0], gate_right[1], bar[1], "Metal1", "Metal2")
            if net == "tail_gate" and y == tail_rows[0]:
                draw.label("Metal1", "tail_gate", CENTRE, (bar[0] + bar[1]) / 2)

        for left, right in tail_verticals:
            draw.stack(left, y + 0.4, right, y + 1.8, "Metal2", "Metal3")

    # tail_gate and vss columns at the row ends
    row_top = tail_rows[-1] + 4.75
    draw.box("Metal2", gate_left[0], 29.2, gate_left[1], row_top)
    draw.box("Metal2", gate_right[0], 5.5, gate_right[1], row_top)
    draw.box("Metal2", vss_left[0], 0.0, vss_left[1], 52.2)
    draw.box("Metal2", vss_right[0], 2.0, vss_right[1], 52.2)

    # steering row, dummy branch on its right
    steer_y = 53.0
    labels = ["steer"] * 15 + ["dummy"] * 5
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
    vreg_bar = draw.box("Metal2", steer.stripe(31) - 0.2, steer_y + 1.1, steer.stripe(39) + 0.2, steer_y + 1.9)
    for left, right in tail_verticals:
        draw.box("Metal3", left, tail_rows[0] + 0.4, right, steer_y + 0.8)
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

    # enable and steering inverters, reference switch and tail_off
    rail_vss = (2.0, 2.8)
    rail_vreg = (10.5, 11.3)
    n_top = 6.0
    p_bottom = 8.0
    ptap(draw, 35.0, 51.0, *rail_vss)
    draw.box("Metal1", vss_left[0], rail_vss[0], vss_right[1], rail_vss[1])
    for column in (vss_left, vss_right):
        draw.stack(column[0], rail_vss[0], column[1], rail_vss[1], "Metal1", "Metal2")
    ntap(draw, 35.0, 51.0, *rail_vreg)
    draw.box("Metal1", 35.0, rail_vreg[0], 54.0, rail_vreg[1])
    draw.box("NWell", 34.6, p_bottom - 0.31, 51.4, rail_vreg[1] + 0.3)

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

    steer_n, steer_p, steer_drain, steer_n_bar, _ = inverter(35.9, 2.0, 4.0, 2)
    core_n, core_p, core_drain, _, core_p_bar = inverter(38.5, 1.0, 2.0, 1)
    en_n, en_p, en_drain, en_n_bar, _ = inverter(41.5, 0.5, 0.5, 1)

    for device, drain, top_end in ((steer_n, steer_drain, 12.2), (core_n, core_drain, 12.2), (en_n, en_drain, p_bottom + 0.8)):
        draw.box("Metal2", drain - 0.15, device.y, drain + 0.15, top_end)

    # steer_gate and core_b rise to the steering row on Metal3
    for drain, bar, name in ((steer_drain, steer_bars["steer_gate"], "steer_gate"),
                             (core_drain, steer_bars["core_b"], "core_b")):
        draw.stack(drain - 0.25, 11.7, drain + 0.25, 12.2, "Metal2", "Metal3")
        draw.box("Metal3", drain - 0.25, 11.7, drain + 0.25, bar[1])
        draw.stack(drain - 0.25, bar[0], drain + 0.25, bar[1], "Metal1", "Metal3")
        draw.label("Metal3", name, drain, 30.0)

    # core_b into the steering inverter
    draw.box("Metal1", steer_n.poly(0)[0], steer_n_bar[0], 37.8, steer_n_bar[1])
    draw.stack(37.3, steer_n_bar[0], 37.8, steer_n_bar[1], "Metal1", "Metal2")
    draw.box("Metal2", 37.3, n_top + 0.3, core_drain + 0.15, n_top + 0.7)

    # en_core from the bottom edge on Metal3
    draw.box("Metal1", 37.9, core_p_bar[0], core_p.poly(0)[1], core_p_bar[1])
    draw.stack(37.9, core_p_bar[0], 38.4, core_p_bar[1], "Metal1", "Metal3")
    draw.box("Metal3", 37.9, 0.0, 38.4, core_p_bar[1])
    pin("en_core", "Metal3", 37.9, 0.0, 38.4, 0.8)

    # en from the bottom edge on Metal2
    draw.box("Metal1", 40.7, en_n_bar[0], en_n.poly(0)[1], en_n_bar[1])
    draw.stack(40.7, en_n_bar[0], 41.1, en_n_bar[1], "Metal1", "Metal2")
    draw.box("Metal2", 40.7, 0.0, 41.1, en_n_bar[1])
    pin("en", "Metal2", 40.7, 0.0, 41.1, 0.8)

    switch = mos(draw, "pmos", 44.5, p_bottom, 0.13, 2.0, 10)
    tail_off = mos(draw, "nmos", 45.0, n_top - 0.5, 0.13, 0.5, 1)
    for index in range(0, 11, 2):
        centre = switch.stripe(index)
        draw.box("Metal1", centre - 0.08, switch.top, centre + 0.08, rail_vreg[0])
    for index in range(1, 10, 2):
        stripe_via(draw, switch.stripe(index), p_bottom + 0.3, p_bottom + 1.7)
    draw.box("Metal2", switch.stripe(1) - 0.2, p_bottom + 0.25, 50.9, p_bottom + 1.75)
    draw.box("Metal1", tail_off.stripe(0) - 0.08, rail_vss[1], tail_off.stripe(0) + 0.08, tail_off.y)
    switch_bar = gate_strap(draw, switch, 0, 9, "bottom", [switch.stripe(index) for index in range(1, 10, 2)])
    off_bar = gate_strap(draw, tail_off, 0, 0, "top", [tail_off.poly(0)[0] + 0.065])
    join = tail_off.poly(0)[0] + 0.065
    draw.box("Metal1", join - 0.13, off_bar[0], join + 0.13, switch_bar[1])

    # en_b to the switch and tail_off gates
    draw.stack(join - 0.25, n_top + 0.3, join + 0.25, n_top + 0.7, "Metal1", "Metal2")
    draw.box("Metal2", en_drain - 0.15, n_top + 0.3, join + 0.25, n_top + 0.7)
    draw.label("Metal2", "en_b", 43.5, n_top + 0.5)

    # tail_off drain to tail_gate
    stripe_via(draw, tail_off.stripe(1), tail_off.y, tail_off.top)
    draw.box("Metal2", tail_off.stripe(1) - 0.15, tail_off.y, gate_right[1], tail_off.top)

    # reference and filter resistors, reference ends joined on the left
    resistors = []
    for length, centre in ((19.5, 20.0), (19.0, 23.5)):
        index = draw.pcell("rppd", w="1u", l="%gu" % length, b="0")
        draw.place(index, 33.0, centre + 0.5, 270)
        resistors.append((33.0 - 0.28, 33.0 + length + 0.28, centre))
    draw.box("Metal1", 32.4, 19.55, 32.87, 23.95)
    draw.stack(32.2, 21.3, 32.87, 22.2, "Metal1", "Metal3")
    draw.box("Metal3", CENTRE - 0.4, 21.3, 32.87, 22.2)
    draw.box("Metal3", CENTRE - 0.4, 21.3, CENTRE + 0.4, tail_rows[1] + 4.7)

    # ref_top to the switch drains, tail_gate to the right column
    ref_end = resistors[0][1]
    draw.stack(ref_end - 0.25, 19.55, ref_end + 0.2, 20.45, "Metal1", "Metal2")
    draw.box("Metal2", 50.3, 19.55, ref_end + 0.2, 20.45)
    draw.box("Metal2", 50.3, p_bottom + 0.25, 50.9, 20.45)
    filter_end = resistors[1][1]
    draw.stack(filter_end - 0.25, 23.05, filter_end + 0.2, 23.95, "Metal1", "Metal2")
    draw.box("Metal2", filter_end - 0.25, 23.05, gate_right[1], 23.95)

    # vreg on Metal4 to the rail, the dummy drains and the bottom edge
    draw.stack(53.2, rail_vreg[0], 54.0, rail_vreg[1], "Metal1", "Metal4")
    draw.box("Metal4", 40.3, rail_vreg[0], 54.0, rail_vreg[1])
    draw.box("Metal4", 40.3, rail_vreg[0], 41.1, vreg_bar.top)
    draw.stack(40.3, vreg_bar.bottom, 41.1, vreg_bar.top, "Metal2", "Metal4")
    draw.box("Metal4", 53.2, 0.0, 54.0, rail_vreg[1])
    draw.stack(53.2, 0.0, 54.0, 0.8, "Metal3", "Metal4")
    pin("vreg", "Metal3", 53.2, 0.0, 54.0, 0.8)

    # filter capacitor, top plate on tail_gate, bottom plate on vss
    cap = draw.pcell("cmim", w="26u", l="26u")
    draw.place(cap, 3.0, 2.0)
    draw.box("TopMetal1", 2.2, 26.0, 5.2, 31.0)
    draw.box("Metal5", 2.2, 29.2, 5.2, 30.8)
    draw.cuts("TopVia1", 2.62, 29.62, 4.78, 30.38, 0.42, 0.84)
    draw.stack(gate_left[0] - 0.1, 29.2, gate_left[1] + 0.1, 30.8, "Metal2", "Metal5")
    draw.box("Metal5", vss_left[0], 4.0, 3.0, 8.0)
    draw.stack(vss_left[0], 4.0, vss_left[1] + 0.2, 8.0, "Metal2", "Metal5")
    pin("vss", "Metal2", vss_left[0], 0.0, vss_left[1], 0.8)

    # lower left corner to the origin
    shift = db.DTrans(db.DVector(-cell.dbbox().left, -cell.dbbox().bottom))
    cell.transform(shift)
    pins = {name: (layer, shape.transformed(shift)) for name, (layer, shape) in pins.items()}
    return cell, pins
