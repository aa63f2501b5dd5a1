"""Guard rings and tie strips: p+ on the substrate (vss) and n+ in an NWell (vdd)."""
import klayout.db as db

from weave_ladder.common import kit
from weave_ladder.layout import rules

RING_ACT_NM = 500
RING_M1_INSET = 50


def _layer(layout, name):
    ln, dt = kit.layer(name)
    return layout.layer(ln, dt)


def ring_sides(inner, width):
    """The four sides of a ring around box `inner`: bottom, top, left and right, with the corners
    in the bottom and top sides."""
    outer = inner.enlarged(width, width)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def _contacts(shapes, side, horizontal, cont, space):
    """A row of contacts along the centre line of one ring side."""
    pitch = cont + space
    margin = rules.rule("act_enc_cont") + 100
    if horizontal:
        length = side.width() - 2 * margin
        count = max(1, (length + space) // pitch)
        x0 = rules.snap(side.left + (side.width() - (count * pitch - space)) // 2)
        y = rules.snap(side.center().y - cont // 2)
        for i in range(count):
            shapes.insert(db.Box(x0 + i * pitch, y, x0 + i * pitch + cont, y + cont))
    else:
        length = side.height() - 2 * margin
        count = max(0, (length + space) // pitch)
        y0 = rules.snap(side.bottom + (side.height() - (count * pitch - space)) // 2)
        x = rules.snap(side.center().x - cont // 2)
        for i in range(count):
            shapes.insert(db.Box(x, y0 + i * pitch, x + cont, y0 + i * pitch + cont))


def draw_ring(layout, cell, inner, kind):
    """Draw a closed tie ring around `inner`, the clear area inside its Activ.

    Kind 'p' is p+ Activ under pSD, and kind 'n' is n+ Activ in an NWell that covers the ring
    and all inside it. Returns (outer box of the ring's Activ, its Metal1 sides, outer box of
    its implant or well).
    """
    sides = ring_sides(inner, RING_ACT_NM)
    act = _layer(layout, "Activ.drawing")
    met1 = _layer(layout, "Metal1.drawing")
    cont = _layer(layout, "Cont.drawing")

    # Activ, Metal1 and contacts
    m1_sides = []
    for i, side in enumerate(sides):
        cell.shapes(act).insert(side)
        m1 = side.enlarged(-RING_M1_INSET, -RING_M1_INSET) if i < 2 else \
            db.Box(side.left + RING_M1_INSET, side.bottom - RING_M1_INSET,
                   side.right - RING_M1_INSET, side.top + RING_M1_INSET)
        cell.shapes(met1).insert(m1)
        m1_sides.append(m1)
        _contacts(cell.shapes(cont), side if i < 2 else side.enlarged(0, -RING_M1_INSET),
                  i < 2, rules.rule("cont"), rules.rule("cont_space"))

    # implant or well
    outer = inner.enlarged(RING_ACT_NM, RING_ACT_NM)
    if kind == "p":
        enclosure = rules.rule("psd_enc_ptap")
        psd = _layer(layout, "pSD.drawing")
        region = (db.Region(outer.enlarged(enclosure, enclosure))
                  - db.Region(inner.enlarged(-enclosure, -enclosure)))
        cell.shapes(psd).insert(region)
        implant = outer.enlarged(enclosure, enclosure)
    elif kind == "n":
        enclosure = rules.rule("nwell_enc_ntie")
        implant = outer.enlarged(enclosure, enclosure)
        cell.shapes(_layer(layout, "NWell.drawing")).insert(implant)
    else:
        raise ValueError(f"ring kind must be 'p' or 'n', not {kind!r}")
    return outer, m1_sides, implant


def draw_tie_strip(layout, cell, box):
    """A straight p+ substrate tie strip (Activ, pSD, a contact row, Metal1)."""
    act = _layer(layout, "Activ.drawing")
    cell.shapes(act).insert(box)
    enclosure = rules.rule("psd_enc_ptap")
    cell.shapes(_layer(layout, "pSD.drawing")).insert(box.enlarged(enclosure, enclosure))
    m1 = box.enlarged(-RING_M1_INSET, -RING_M1_INSET)
    cell.shapes(_layer(layout, "Metal1.drawing")).insert(m1)
    _contacts(cell.shapes(_layer(layout, "Cont.drawing")), box, True, rules.rule("cont"),
              rules.rule("cont_space"))
    return m1
