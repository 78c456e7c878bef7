"""Delay line layout from the SG13G2 PCells; for now the stage cell alone."""

import os
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
# The kit's folder is not ours to write, so its bytecode goes under build/.
sys.pycache_prefix = str(ROOT / "build/pycache")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


class Device:
    """A placed PCell, its shapes read back in the coordinates it was placed in."""

    def __init__(self, cell, place):
        self.cell, self.place = cell, place

    def boxes(self, layer):
        index = self.cell.layout().find_layer(*LAYER[layer])
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                found.append(box.transformed(self.place))
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def activ(self):
        return max(self.boxes("Activ"), key=lambda box: box.area())


class Mos(Device):
    """Strips in the PCell's order: source, drain, source, ... from its own left edge."""

    def __init__(self, cell, place, mirror):
        super().__init__(cell, place)
        strips = sorted(self.boxes("Metal1"), key=lambda box: box.left, reverse=mirror)
        self.sources, self.drains = strips[0::2], strips[1::2]
        self.fingers = self.boxes("GatPoly")


class Pen:
    """Draws into a cell in the coordinates of one half: x runs outwards from the centre line."""

    def __init__(self, cell, side=1):
        self.cell, self.layout = cell, cell.layout()
        self.flip = db.DTrans.M90 if side < 0 else db.DTrans.R0

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(x1, y1, x2, y2).transformed(self.flip)
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def label(self, layer, text, x, y):
        where = db.DTrans((self.flip * db.DPoint(x, y)).to_v())
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, where))

    def place(self, cell, x, y, mirror=False):
        place = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), self.flip * place))
        return place

    def device(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        return Device(cell, self.place(cell, x, y))

    def mos(self, name, x, y, w, l, ng, mirror=False, centred=False):
        """A MOS whose Activ starts at (x, y), or is centred on x; mirrored, its first source is on the right."""
        cell = self.layout.create_cell(name, "SG13_dev", {"w": w, "l": l, "ng": ng})
        width = Device(cell, db.DTrans()).activ().width()
        left = x - width / 2 if centred else x
        return Mos(cell, self.place(cell, left + width if mirror else left, y, mirror), mirror)


def stack(pen, x, y, bottom, top, cols=1, rows=1):
    """Vias from one metal up to another, centred on (x, y), with a pad on every metal between."""
    for level in range(METALS.index(bottom), METALS.index(top)):
        cut = CUTS[level]
        size, space = (0.42, 0.42) if cut == "TopVia1" else (0.19, 0.22)
        pitch = size + space
        width, height = cols * pitch - space, rows * pitch - space
        for col in range(cols):
            for row in range(rows):
                left, low = x - width / 2 + col * pitch, y - height / 2 + row * pitch
                pen.box(cut, left, low, left + size, low + size)
        below = max(width + 0.2, 0.44)
        above = 1.64 if cut == "TopVia1" else below
        pen.box(METALS[level], x - below / 2, y - max(height + 0.2, 0.44) / 2,
                x + below / 2, y + max(height + 0.2, 0.44) / 2)
        pen.box(METALS[level + 1], x - above / 2, y - max(height + 0.2, above) / 2,
                x + above / 2, y + max(height + 0.2, above) / 2)


def gate(pen, mos, end, above=False):
    """Joins the fingers with a poly bar past the channel's end and contacts it at one side.

    Returns the contact's centre, covered by a small Metal1 pad.
    """
    activ = mos.activ()
    y = activ.top + 0.34 if above else activ.bottom - 0.34
    x = activ.left - 0.47 if end == "left" else activ.right + 0.47
    left = min(mos.fingers[0].left, x - 0.15)
    right = max(mos.fingers[-1].right, x + 0.15)
    pen.box("GatPoly", left, y - 0.16, right, y + 0.16)
    pen.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    pen.box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return x, y


def join(pen, strips, low, high, extend=0.0):
    """Runs every strip to a Metal1 bar from low to high, beyond the channel's top or bottom."""
    for strip in strips:
        pen.box("Metal1", strip.left, min(strip.bottom, low), strip.right, max(strip.top, high))
    left, right = min(strip.left for strip in strips), max(strip.right for strip in strips)
    pen.box("Metal1", left - extend, low, right + extend, high)


# floor plan in um, x from the centre line and y from the bottom edge
HEIGHT = 40.6
HALF_WIDTH = 30.1
RAIL = 2.0
BUS = {"band3": 2.75, "band2": 3.75, "band1": 4.75, "band0": 5.75, "itail": 6.75}
BUS_WIDTH = 0.5
PMOS_X, PMOS_TOP = 1.5, 37.6
RPPD_X = 6.8
HBT_X, HBT_Y = 4.4, 26.5
TAIL_TOP = 22.4
COLUMN_X, COLUMN_Y = 9.6, 8.0
CAP_GAP = 0.6
BLEED_Y = 2.6

# band bank, bottom plate first
Bit = namedtuple("Bit", "name plate_w plate_l switch_w fingers bleed_l")
BANK = [
    Bit("3", "5.04u", "10.08u", "16u", 4, "4.25u"),
    Bit("2", "5.04u", "5.04u", "8u", 2, "8.5u"),
    Bit("1", "2.52u", "5.04u", "4u", 1, "17u"),
    Bit("0", "2.52u", "2.77u", "2u", 1, "34u"),
]


def um(value):
    return float(value.rstrip("u"))


def half(pen, out_net, base_net):
    """One side of the stage: its HBT, both loads and its band bank."""
    rail_top = HEIGHT - RAIL

    # load PMOS in the shared well, gate bar on top, sources up into vdd33
    load = pen.mos("pmosHV", PMOS_X, PMOS_TOP - 6.0, "24u", "0.45u", 4)
    x, y = gate(pen, load, "right", above=True)
    stack(pen, x, y, "Metal1", "Metal3")
    join(pen, load.sources, PMOS_TOP + 0.6, rail_top)
    activ = load.activ()
    pen.box("NWell", 0, activ.bottom - 0.62, activ.right + 0.62, activ.top + 0.62)
    out_low, out_high = activ.bottom - 0.7, activ.bottom - 0.3
    for strip in load.drains:
        pen.box("Metal1", strip.left, out_low, strip.right, strip.top)

    # load resistor, its bottom end on the output bar
    resistor = pen.device("rppd", RPPD_X, out_high + 0.13, w="2u", l="5.95u", b=0)
    top_end = resistor.boxes("Metal1")[-1]
    pen.box("Metal1", top_end.left, top_end.bottom, top_end.right, rail_top)

    # HBT, collector up to the output bar, base out to its pin
    hbt = pen.device("npn13G2", HBT_X, HBT_Y, Nx=1)
    base, _, collector = sorted(hbt.boxes("Metal1"), key=lambda box: box.bottom)
    pen.box("Metal1", HBT_X - 0.5, collector.bottom, HBT_X + 0.5, out_high)
    pin_x = HBT_X + 3.5
    pen.box("Metal1", HBT_X, base.bottom, pin_x + 0.3, base.top)
    pen.box("Metal1", pin_x - 0.3, base.bottom - 0.24, pin_x + 0.3, base.top + 0.24)
    pen.label("Metal1", base_net, pin_x, base.center().y)

    # emitter down to the tail's drain bar
    emitter = hbt.boxes("Metal2")[0]
    pen.box("Metal2", HBT_X - 0.5, TAIL_TOP + 0.3, HBT_X + 0.5, emitter.center().y)
    stack(pen, HBT_X, TAIL_TOP + 0.55, "Metal1", "Metal2", cols=2)

    # plates in a column, right-aligned so every plate's outer edge faces its switch
    column_right = COLUMN_X + max(um(bit.plate_w) for bit in BANK) + 1.2
    caps, y = [], COLUMN_Y
    for bit in BANK:
        left = column_right - 0.6 - um(bit.plate_w)
        caps.append(pen.device("cmim", left, y + 0.6, w=bit.plate_w, l=bit.plate_l))
        y += um(bit.plate_l) + 1.2 + CAP_GAP
    mims = [cap.boxes("MIM")[0] for cap in caps]
    plates = [cap.boxes("Metal5")[0] for cap in caps]

    # output on one TopMetal1 spine over the plates
    # TopMetal1 may not run alongside a MIM edge closer than 0.6 um (MIM.e), so the feed from
    # the output bar enters at bit 1's height, in the corner that the narrow plates leave free.
    narrow = min(um(bit.plate_w) for bit in BANK)
    spine_left, spine_right = column_right - 0.6 - narrow + 0.3, column_right - 0.6 - 0.3
    out_x, out_y = COLUMN_X + 1.0, mims[2].center().y
    pen.box("Metal1", load.drains[0].left, out_low, out_x + 0.4, out_high)
    pen.box("Metal1", out_x - 0.4, out_y, out_x + 0.4, out_high)
    stack(pen, out_x, out_y, "Metal1", "Metal5", cols=2, rows=2)
    stack(pen, out_x, out_y, "Metal5", "TopMetal1")
    pen.box("TopMetal1", out_x - 0.82, out_y - 0.82, spine_left + 0.5, out_y + 0.82)
    pen.box("TopMetal1", spine_left, mims[0].bottom + 1.0, spine_right, mims[-1].top - 0.5)
    pen.label("TopMetal1", out_net, (spine_left + spine_right) / 2, mims[1].bottom + 1.0)

    # switches beside their plates
    # A one-finger switch is mirrored so that its source, like the outer sources of the
    # others, faces the tap strap.
    switches = []
    for bit, plate in zip(BANK, plates):
        bottom = plate.center().y - um(bit.switch_w) / bit.fingers / 2
        switches.append(pen.mos("nmos", column_right + 3.3, bottom, bit.switch_w, "0.13u", bit.fingers,
                                mirror=(bit.fingers == 1)))
    strap_x = max(switch.activ().right for switch in switches) + 0.7

    # substrate strap for the switches, joined to the vss rail
    low, high = switches[0].activ().bottom - 1.5, switches[-1].activ().bottom - 0.5
    pen.device("ptap1", strap_x, low, w="1u", l=f"{high - low:.2f}u")
    pen.box("Metal1", strap_x, RAIL - 0.1, strap_x + 1.0, low + 0.5)

    # wiring of each bit, and its bleed
    # The bleeds stand on the vss rail, shortest innermost, so each plate's Metal2 to its
    # bleed passes above the shorter bleeds and crosses no other.
    lane = column_right + 0.55
    for index, (bit, plate, switch) in enumerate(zip(BANK, plates, switches)):
        activ = switch.activ()

        # gate down the lane to its band bus
        x, y = gate(pen, switch, "left")
        line = lane + 0.65 * index
        pen.box("Metal1", line - 0.22, y - 0.22, x + 0.16, y + 0.22)
        stack(pen, line, y, "Metal1", "Metal2")
        bus = BUS["band" + bit.name]
        pen.box("Metal2", line - 0.13, bus, line + 0.13, y)
        stack(pen, line, bus, "Metal2", "Metal3")

        # source to the strap, drain up to the plate
        join(pen, switch.sources, activ.bottom - 1.0, activ.bottom - 0.66)
        pen.box("Metal1", switch.sources[0].left, activ.bottom - 1.0, strap_x + 0.5, activ.bottom - 0.66)
        join(pen, switch.drains, activ.top + 0.3, activ.top + 0.7)
        drain_x = (switch.drains[0].left + switch.drains[-1].right) / 2
        drain_y = activ.top + 0.5
        stack(pen, drain_x, drain_y, "Metal1", "Metal5")
        pen.box("Metal5", plate.right - 0.3, drain_y - 0.3, drain_x + 0.22, drain_y + 0.3)

        # bleed from the plate node down to the vss rail
        column = strap_x + 1.8 + 1.6 * index
        bleed = pen.device("rhigh", column, BLEED_Y, w="0.5u", l=bit.bleed_l, b=0)
        low_end, high_end = bleed.boxes("Metal1")
        pen.box("Metal1", low_end.left, RAIL - 0.1, low_end.right, low_end.top)
        end_y = high_end.center().y
        stack(pen, column + 0.25, end_y, "Metal1", "Metal2")
        pen.box("Metal2", column + 0.05, min(end_y, drain_y) - 0.2, column + 0.45, max(end_y, drain_y) + 0.2)
        pen.box("Metal2", drain_x, drain_y - 0.2, column + 0.45, drain_y + 0.2)


def shared(pen):
    """What both halves share: rails, buses, the tail and the taps between the halves."""
    width = HALF_WIDTH
    rail_top = HEIGHT - RAIL

    # rails, vss with a substrate tap along it
    pen.box("Metal1", -width, 0, width, RAIL)
    pen.box("Metal1", -width, rail_top, width, HEIGHT)
    pen.device("ptap1", -width + 0.3, 0.5, w=f"{2 * width - 0.6:.2f}u", l="1u")
    pen.label("Metal1", "vss", 0, RAIL / 2)
    pen.label("Metal1", "vdd33", 0, HEIGHT - RAIL / 2)

    # buses across the cell
    for name, y in BUS.items():
        pen.box("Metal3", -width, y - BUS_WIDTH / 2, width, y + BUS_WIDTH / 2)
        pen.label("Metal3", name, -width + 0.5, y)
    vgate_y = PMOS_TOP + 0.34
    pen.box("Metal3", -width, vgate_y - BUS_WIDTH / 2, width, vgate_y + BUS_WIDTH / 2)
    pen.label("Metal3", "vgate", -width + 0.5, vgate_y)

    # tail, gate to itail at both ends, sources down to vss over a substrate tap
    tail = pen.mos("nmosHV", 0, TAIL_TOP - 3.5, "28u", "0.7u", 8, centred=True)
    activ = tail.activ()
    bottom = activ.bottom
    for end in ("left", "right"):
        x, y = gate(pen, tail, end)
        stack(pen, x, y, "Metal1", "Metal2")
        pen.box("Metal2", x - 0.13, BUS["itail"], x + 0.13, y)
        stack(pen, x, BUS["itail"], "Metal2", "Metal3")
    join(pen, tail.sources, bottom - 1.0, bottom - 0.66)
    pen.device("ptap1", activ.left + 0.07, bottom - 1.9, w=f"{activ.width() - 0.14:.2f}u", l="1u")
    pen.box("Metal1", -1.0, RAIL - 0.1, 1.0, bottom - 0.66)
    join(pen, tail.drains, TAIL_TOP + 0.3, TAIL_TOP + 0.8, extend=1.5)

    # substrate tap between the HBTs, to vss through the tail's middle source
    pen.device("ptap1", -0.5, HBT_Y - 2.0, w="1u", l="4u")
    stack(pen, 0, HBT_Y - 1.6, "Metal1", "Metal2")
    stack(pen, 0, bottom + 2.0, "Metal1", "Metal2")
    pen.box("Metal2", -0.2, bottom + 2.0, 0.2, HBT_Y - 1.6)

    # one well tap between the two loads
    pen.device("ntap1", -0.5, PMOS_TOP - 6.0, w="1u", l="6u")
    pen.box("Metal1", -0.42, PMOS_TOP - 0.5, 0.42, rail_top)


def stage(layout):
    """The CML stage of cells/dline_stage.spice as one cell.

    The cell is centred on x = 0 with the vss rail's bottom edge at y = 0, so stages abut at a
    pitch of 2 * HALF_WIDTH and share their rails and buses.
    """
    cell = layout.create_cell("dline_stage")
    half(Pen(cell, 1), "out_p", "in_n")
    half(Pen(cell, -1), "out_n", "in_p")
    shared(Pen(cell))
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = stage(layout)
    target = ROOT / "build/gds/dline_stage.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = cell.dbbox()
    print(f"{target.relative_to(ROOT)}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
