"""Tiny GDS files on the kit's layers for the extraction and layout check tests (um)."""
import klayout.db as db

from weave_ladder.common import kit


def box(layout, cell, name, left, bottom, right, top):
    cell.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(left, bottom, right, top))


def label(layout, cell, net, x, y, metal="Metal1"):
    cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).insert(db.DText(net, x, y))


def contact(layout, cell, x, y, net=None):
    """A 0.16 um contact with a Metal1 pad over it at (x, y), labelled `net` if given."""
    box(layout, cell, "Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(layout, cell, "Metal1.drawing", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if net is not None:
        label(layout, cell, net, x, y)


def mos(layout, cell, x0, l_um, source, gate, drain, pmos=False):
    """A MOS of W = 1 um and L = l_um on Activ x0 .. x0 + 2, y 0 .. 1, source left and drain
    right, the gate contacted above the Activ, each pad labelled with its net. A PMOS stands
    in pSD inside an NWell of its own that reaches 0.6 um past the Activ."""
    box(layout, cell, "Activ.drawing", x0, 0, x0 + 2, 1)
    box(layout, cell, "GatPoly.drawing", x0 + 1 - l_um / 2, -0.2, x0 + 1 + l_um / 2, 1.8)
    if pmos:
        box(layout, cell, "pSD.drawing", x0 - 0.3, -0.3, x0 + 2.3, 1.3)
        box(layout, cell, "NWell.drawing", x0 - 0.6, -0.6, x0 + 3.6, 1.6)
    contact(layout, cell, x0 + 0.4, 0.5, source)
    contact(layout, cell, x0 + 1.0, 1.5, gate)
    contact(layout, cell, x0 + 1.6, 0.5, drain)


def ntap(layout, cell, x0, net):
    """An n+ well tie, 0.5 um square at x0 .. x0 + 0.5, y 0.25 .. 0.75, labelled `net`."""
    box(layout, cell, "Activ.drawing", x0, 0.25, x0 + 0.5, 0.75)
    contact(layout, cell, x0 + 0.25, 0.5, net)


def new_layout(cell_name, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    return layout, layout.create_cell(cell_name)
