"""One MOS device on the kit's PCell, with its gate contact and via pads.

The kit's nmos/pmos PCell draws Activ, the gate, the source and drain contacts and their
Metal1 strips (source strip on the left, drain strip on the right). This module adds a gate
contact off the Activ (above or below it; left of a gate too short to hold it) and Metal1
pads with a Via1 where a Metal2 stub will land. The Metal2 pads themselves are drawn by the
top level, where the router sees them with their nets.
"""
from dataclasses import dataclass

import klayout.db as db

from weave_ladder import kit
from weave_ladder.layout import rules

GATE_PAD_OFFSET = 270   # gate contact centre from the Activ edge: Cnt.e 0.14 + 0.08 + margin
SHORT_GATE_X = -350     # gate contact x of a gate too short to hold it (left of the device)


@dataclass
class DeviceCell:
    cell: db.Cell
    activ: db.Box           # the device's Activ, in the cell's coordinates
    gate: db.Box            # gate poly of the PCell
    strips: tuple           # (source strip, drain strip) Metal1 boxes
    pins: dict              # "S"/"D"/"G" -> (x, y) of a Via1 (a Metal2 pad lands here)
    gate_contact: tuple     # (x, y) of the gate contact


def _layer(layout, name):
    ln, dt = kit.layer(name)
    return layout.layer(ln, dt)


def _um(value_nm):
    return f"{value_nm / 1000:.3f}u"


def pcell_variant(layout, model, w_nm, l_nm):
    lib = kit.pcell_library()
    name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    cell = layout.create_cell(name, lib, {"w": _um(w_nm), "l": _um(l_nm), "ng": 1,
                                          "model": model})
    if cell is None:
        raise kit.KitError(f"the kit's PCell {name} did not build for w={w_nm} l={l_nm} nm")
    return cell


def _bbox_on(cell, layout, name):
    region = db.Region(cell.begin_shapes_rec(_layer(layout, name)))
    return region.merged()


def _square(cx, cy, size):
    h = size // 2
    return db.Box(cx - h, cy - h, cx + size - h, cy + size - h)


def device_cell(layout, name, model, w_nm, l_nm, sd_pads="top", drain_only=False,
                gate_side="bottom", gate_via=True):
    """A cell of one device with a gate contact and Via1 pads; returns a DeviceCell.

    sd_pads: 'top' or 'bottom' end of the source and drain strips for their Via1 pads, or
    None for none; drain_only: a pad on the drain strip alone (the source is strapped).
    """
    cell = layout.create_cell(name)
    pc = pcell_variant(layout, model, w_nm, l_nm)
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    activ = _bbox_on(pc, layout, "Activ.drawing").bbox()
    gate = _bbox_on(pc, layout, "GatPoly.drawing").bbox()
    m1 = sorted((p.bbox() for p in _bbox_on(pc, layout, "Metal1.drawing").each()),
                key=lambda b: b.left)
    if len(m1) != 2:
        raise kit.KitError(f"the {model} PCell drew {len(m1)} Metal1 strips, not 2")
    src, drn = m1
    poly = _layer(layout, "GatPoly.drawing")
    cont = _layer(layout, "Cont.drawing")
    met1 = _layer(layout, "Metal1.drawing")
    via1 = _layer(layout, "Via1.drawing")

    # gate contact: on the gate's centre line, or left of the device if the gate is short
    need = rules.rule("cont") + 2 * rules.rule("poly_enc_cont")
    cx = gate.center().x if gate.width() >= need + 2 * 150 else SHORT_GATE_X
    if gate_side == "bottom":
        cy = activ.bottom - GATE_PAD_OFFSET
    else:
        cy = activ.top + GATE_PAD_OFFSET
    pad = _square(cx, cy, need)                # poly pad: Cnt.d around the contact
    cell.shapes(poly).insert(pad)
    if not gate.left <= cx <= gate.right:      # a poly run from the pad to the gate's end
        run = db.Box(min(pad.left, gate.left), pad.bottom, max(pad.right, gate.right), pad.top)
        cell.shapes(poly).insert(run)
    cell.shapes(cont).insert(_square(cx, cy, rules.rule("cont")))
    cell.shapes(met1).insert(_square(cx, cy, rules.PAD_M1_NM))
    pins = {}
    if gate_via:
        cell.shapes(via1).insert(_square(cx, cy, rules.rule("via1")))
        pins["G"] = (cx, cy)

    # Via1 pads at one end of the source and drain strips
    if sd_pads:
        strips = {"D": drn} if drain_only else {"S": src, "D": drn}
        for term, strip in strips.items():
            px = strip.center().x
            if sd_pads == "top":
                py = strip.top - rules.PAD_M1_NM // 2
            else:
                py = strip.bottom + rules.PAD_M1_NM // 2
            cell.shapes(met1).insert(_square(px, py, rules.PAD_M1_NM))
            cell.shapes(via1).insert(_square(px, py, rules.rule("via1")))
            pins[term] = (px, py)
    return DeviceCell(cell, activ, gate, (src, drn), pins, (cx, cy))
