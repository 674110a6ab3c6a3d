import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bank import draw_bank  # noqa: E402
from core import CENTRE, draw_core  # noqa: E402
from drawing import Drawing  # noqa: E402

CORRIDOR = 67.3
VCTRL_X = CORRIDOR + 9.5


def device(draw, pcell, x, y, rotation=0, mirror=False, **params):
    draw.place(draw.pcell(pcell, **params), x, y, rotation, mirror=mirror)


def stack(draw, x, y, bottom, top, columns=2, rows=2):
    params = {"b_layer": bottom, "t_layer": top}
    for via in ("vn", "vt1", "vt2"):
        params[via + "_columns"] = columns
        params[via + "_rows"] = rows
    device(draw, "via_stack", x, y, **params)


def draw_varactor(layout):
    cell = layout.create_cell("zt_varactor")
    draw = Drawing(layout, cell)
    pins = {}

    # coupling capacitors, bottom plate on the tank, top plate on the varactor gate
    for sign in (-1, 1):
        left = -60.0 if sign < 0 else 16.0
        device(draw, "cmim", left, 24.0, w="44u", l="44u")
        tab = sign * 38.0
        draw.box("Metal5", tab - 4.0, 14.0, tab + 4.0, 24.0)
        stack(draw, tab, 17.0, "Metal5", "TopMetal2", 3, 3)

    # varactor, turned so that each gate stripe faces its coupling capacitor
    device(draw, "SVaricap", -5.385, 35.0, rotation=90, mirror=True, w="9.74u", l="0.8u", Nx=10)
    for sign in (-1, 1):
        stripe = sign * 5.245
        draw.box("Metal1", min(stripe, sign * 11.0), 44.0, max(stripe, sign * 11.0), 48.0)
        stack(draw, sign * 11.0, 46.0, "Metal1", "TopMetal1", 2, 2)
        draw.box("TopMetal1", min(sign * 11.0, sign * 16.2), 44.0, max(sign * 11.0, sign * 16.2), 48.0)
        draw.label("Metal1", "gate_p" if sign < 0 else "gate_n", sign * 8.0, 46.0)

    # gate bias resistors to the vss rail
    for sign in (-1, 1):
        device(draw, "rhigh", sign * 8.0 - 0.25, 22.0, w="0.5u", l="11u", b="0")
        draw.box("Metal1", sign * 8.0 - 0.25, 33.0, sign * 8.0 + 0.25, 44.5)
        draw.box("Metal1", sign * 8.0 - 0.25, 16.0, sign * 8.0 + 0.25, 22.0)
    device(draw, "ptap1", -11.0, 16.5, w="22u", l="1u")
    draw.box("Metal1", -12.0, 16.0, 12.0, 18.0)
    draw.label("Metal1", "vss", 0.0, 17.0, pin=db.DBox(-12.0, 16.0, 12.0, 18.0))

    # well control under the region, out to the right-hand corridor
    draw.box("Metal1", -0.4, 29.0, 0.4, 35.5)
    stack(draw, 0.0, 29.6, "Metal1", "Metal3", 2, 2)
    draw.box("Metal3", -0.4, -6.5, 0.4, 30.0)
    draw.box("Metal3", -0.4, -6.5, VCTRL_X + 1.0, -5.5)

    # trim capacitors laid opposite ways, so each side sees one top and one bottom plate
    for sign, depth in ((-1, -2.0), (1, 6.0)):
        centre = sign * 4.0
        device(draw, "cmim", centre - 2.0, 10.0, w="4u", l="4u")
        stack(draw, centre, 12.0, "TopMetal1", "TopMetal2", 2, 2)
        draw.box("Metal5", centre - 1.25, depth, centre + 1.25, 10.0)
        stack(draw, centre, depth, "Metal5", "TopMetal2", 2, 2)

    # tank nodes on TopMetal2
    for sign, name in ((-1, "outp"), (1, "outn")):
        lower = (4.0, 8.0) if sign < 0 else (-4.0, 0.0)
        draw.box("TopMetal2", min(sign * 40.0, sign * 2.07), 10.07, max(sign * 40.0, sign * 2.07), 13.93)
        draw.box("TopMetal2", min(sign * 40.0, -sign * 5.93), lower[0], max(sign * 40.0, -sign * 5.93), lower[1])
        tap = db.DBox(min(sign * 41.0, sign * 35.0), lower[0], max(sign * 41.0, sign * 35.0), 20.0)
        draw.box("TopMetal2", tap.left, tap.bottom, tap.right, tap.top)
        draw.label("TopMetal2", name, tap.center().x, 17.0, pin=tap)
        pins[name] = ("TopMetal2", tap)
    pins["vctrl"] = ("Metal3", db.DBox(VCTRL_X - 1.0, -6.5, VCTRL_X + 1.0, -5.5))
    pins["vss"] = ("Metal1", db.DBox(-12.0, 16.0, 12.0, 18.0))
    return cell, pins


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return lambda name, pins: pins[name][1].moved(db.DVector(x, y))


def port(draw, name, metal, shape):
    draw.box(metal, shape.left, shape.bottom, shape.right, shape.top)
    draw.label(metal, name, shape.center().x, shape.center().y, pin=shape)


def draw_osc(layout):
    top = layout.create_cell("zt_osc")
    draw = Drawing(layout, top)

    # core at the bottom, bank above it, varactor and coupling capacitors on top
    core, core_pins = draw_core(layout)
    bank, bank_pins = draw_bank(layout)
    varactor, varactor_pins = draw_varactor(layout)
    core_at = place(top, core, -CENTRE, 0.0)
    bank_at = place(top, bank, -bank.dbbox().center().x, 83.3 - bank.dbbox().bottom)
    lift = 83.3 + bank.dbbox().height() + 5.0 - varactor.dbbox().bottom
    varactor_at = place(top, varactor, 0.0, lift)
    height = varactor.dbbox().top + lift

    # tank buses on TopMetal2, from the spiral ports at the top edge down to the pair's drains
    for sign, name in ((-1, "outp"), (1, "outn")):
        outer, inner = sign * 44.0, sign * 36.0
        draw.box("TopMetal2", min(outer, inner), 63.3, max(outer, inner), height)
        pad = core_at(name, core_pins)
        draw.box("TopMetal2", min(pad.left, outer), pad.bottom, max(pad.right, outer), pad.top)
        stack(draw, pad.center().x, pad.center().y, "TopMetal1", "TopMetal2", 3, 3)
        pad = bank_at(name, bank_pins)
        stack(draw, pad.center().x, pad.center().y, "TopMetal1", "TopMetal2", 3, 3)
        port(draw, name, "TopMetal2", db.DBox(min(outer, inner), height - 2.0, max(outer, inner), height))

    # bank controls and supplies, down the right-hand side of the quiet filter
    floor = core.dbbox().bottom
    bottom = floor - 8.0
    columns = {}
    for index, name in enumerate(["band0", "band1", "band2", "band3", "vreg", "vss"]):
        pin = bank_at(name, bank_pins)
        track = 82.0 - 1.5 * index
        column = CORRIDOR + 1.4 * (5 - index)
        columns[name] = column
        x = pin.center().x
        draw.box("Metal2", x - 0.25, track - 0.25, x + 0.25, pin.top)
        stack(draw, x, track, "Metal2", "Metal3", 1, 1)
        draw.box("Metal3", x, track - 0.25, column, track + 0.25)
        stack(draw, column, track, "Metal2", "Metal3", 1, 1)
        end = floor - 6.5 if name == "vss" else bottom
        draw.box("Metal2", column - 0.25, end, column + 0.25, track)
        if name.startswith("band"):
            port(draw, name, "Metal2", db.DBox(column - 0.25, bottom, column + 0.25, bottom + 1.0))

    # quiet from the core's filter straight up to the bank's switch drive
    pin = bank_at("quiet", bank_pins)
    spine = core_at("quiet", core_pins)
    track = 82.0 - 1.5 * 6
    draw.box("Metal2", pin.center().x - 0.25, track - 0.25, pin.center().x + 0.25, pin.top)
    stack(draw, pin.center().x, track, "Metal2", "Metal3", 1, 1)
    draw.box("Metal3", min(pin.center().x, spine.left), track - 0.25, max(pin.center().x, spine.right), track + 0.25)
    draw.box("Metal3", spine.left, spine.bottom, spine.right, track + 0.25)

    # the quiet resistor's top end on the vreg column
    feed = core_at("vreg_feed", core_pins)
    draw.box("Metal3", feed.left, feed.bottom, columns["vreg"] + 0.25, feed.top)
    stack(draw, columns["vreg"], feed.center().y, "Metal2", "Metal3", 1, 1)

    # vreg: the core's pin joins the bank's feed under the core
    pin = core_at("vreg", core_pins)
    column = columns["vreg"]
    draw.box("Metal3", pin.left, floor - 3.0, pin.right, pin.bottom)
    draw.box("Metal3", pin.left, floor - 3.0, column + 0.25, floor - 2.2)
    stack(draw, column, floor - 2.6, "Metal2", "Metal3", 1, 1)
    port(draw, "vreg", "Metal2", db.DBox(column - 0.25, bottom, column + 0.25, bottom + 1.0))

    # vss strap on Metal4 under the core, fed from the left-hand corridor
    draw.box("Metal4", -58.0, floor - 6.5, columns["vss"] + 0.25, floor - 4.5)
    stack(draw, columns["vss"], floor - 5.5, "Metal2", "Metal4", 2, 2)
    pin = core_at("vss", core_pins)
    draw.box("Metal2", pin.left, floor - 6.5, pin.right, pin.bottom)
    stack(draw, pin.center().x, floor - 5.5, "Metal2", "Metal4", 2, 2)
    rail = varactor_at("vss", varactor_pins)
    draw.box("Metal3", -57.0, floor - 6.5, -55.0, rail.top - 1.0)
    stack(draw, -56.0, floor - 5.5, "Metal3", "Metal4", 2, 2)
    draw.box("Metal3", -57.0, rail.bottom + 0.3, rail.left + 1.0, rail.top - 0.3)
    stack(draw, rail.left + 1.0, rail.center().y, "Metal1", "Metal3", 2, 2)
    port(draw, "vss", "Metal4", db.DBox(-58.0, floor - 6.5, -56.0, floor - 4.5))

    # well control down the right-hand corridor
    pin = varactor_at("vctrl", varactor_pins)
    draw.box("Metal3", pin.left, bottom, pin.right, pin.top)
    port(draw, "vctrl", "Metal3", db.DBox(pin.left, bottom, pin.right, bottom + 1.0))

    # core enables and the reference current straight down
    for name in ("en", "en_core", "iref"):
        pin = core_at(name, core_pins)
        draw.box("Metal3", pin.left, bottom, pin.right, pin.bottom)
        port(draw, name, "Metal3", db.DBox(pin.left, bottom, pin.right, bottom + 1.0))

    # one flat cell, because the extraction names nets only from the top cell's labels
    top.flatten(-1, True)
    return top


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw_osc(layout)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/zt_osc.gds")
