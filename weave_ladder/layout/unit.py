"""One MOS device on the kit's PCell, with a gate contact off the Activ and Via1 pads."""
from dataclasses import dataclass

import klayout.db as db

from weave_ladder.common import kit
from weave_ladder.layout import rules

# The gate contact's centre is 0.27 um from the Activ edge: Cnt.e (0.14 um), half a contact and
# a margin.
GATE_PAD_OFFSET = 270

# A gate too short to hold its contact gets it left of the device, at this x.
SHORT_GATE_X = -350


@dataclass
class DeviceCell:
    cell: db.Cell
    activ: db.Box
    gate: db.Box
    strips: tuple           # Metal1 of source and drain
    pins: dict              # S, D, G -> (x, y) of its Via1
    gate_contact: tuple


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
    """A DeviceCell of one device with a gate contact and Via1 pads.

    The PCell's Metal1 strips are the source (left) and drain (right). The Metal2 pads over the
    Via1 pads are drawn by the top cell, where the router sees their nets.

    sd_pads puts the source and drain pads at the 'top' or 'bottom' end of their strips, or none
    where None, and drain_only leaves the source strip without one for strapping.
    """
    cell = layout.create_cell(name)
    pcell = pcell_variant(layout, model, w_nm, l_nm)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    activ = _bbox_on(pcell, layout, "Activ.drawing").bbox()
    gate = _bbox_on(pcell, layout, "GatPoly.drawing").bbox()
    strips = sorted((p.bbox() for p in _bbox_on(pcell, layout, "Metal1.drawing").each()),
                    key=lambda b: b.left)
    if len(strips) != 2:
        raise kit.KitError(f"the {model} PCell drew {len(strips)} Metal1 strips, not 2")
    source, drain = strips
    poly = _layer(layout, "GatPoly.drawing")
    cont = _layer(layout, "Cont.drawing")
    met1 = _layer(layout, "Metal1.drawing")
    via1 = _layer(layout, "Via1.drawing")

    # gate contact
    poly_pad = rules.rule("cont") + 2 * rules.rule("poly_enc_cont")
    cx = gate.center().x if gate.width() >= poly_pad + 2 * 150 else SHORT_GATE_X
    if gate_side == "bottom":
        cy = activ.bottom - GATE_PAD_OFFSET
    else:
        cy = activ.top + GATE_PAD_OFFSET
    pad = _square(cx, cy, poly_pad)
    cell.shapes(poly).insert(pad)
    if not gate.left <= cx <= gate.right:
        run = db.Box(min(pad.left, gate.left), pad.bottom, max(pad.right, gate.right), pad.top)
        cell.shapes(poly).insert(run)
    cell.shapes(cont).insert(_square(cx, cy, rules.rule("cont")))
    cell.shapes(met1).insert(_square(cx, cy, rules.PAD_M1_NM))
    pins = {}
    if gate_via:
        cell.shapes(via1).insert(_square(cx, cy, rules.rule("via1")))
        pins["G"] = (cx, cy)

    # source and drain pads
    if sd_pads:
        padded = {"D": drain} if drain_only else {"S": source, "D": drain}
        for term, strip in padded.items():
            px = strip.center().x
            if sd_pads == "top":
                py = strip.top - rules.PAD_M1_NM // 2
            else:
                py = strip.bottom + rules.PAD_M1_NM // 2
            cell.shapes(met1).insert(_square(px, py, rules.PAD_M1_NM))
            cell.shapes(via1).insert(_square(px, py, rules.rule("via1")))
            pins[term] = (px, py)
    return DeviceCell(cell, activ, gate, (source, drain), pins, (cx, cy))
