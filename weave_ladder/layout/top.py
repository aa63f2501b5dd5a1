"""The DAC's top cell: ladder array in a p+ guard ring, bit drivers below it, routed.

From the bottom up:
  - the drivers' PMOS row inside an n+ ring (vdd) in one NWell; gates and drains up
  - channel D: the drivers' tracks
  - the drivers' NMOS row, gates and drains down; a p+ tie strip (vss) above it
  - the ladder's p+ guard ring (vss), inside it: channel C (row 0 gates), row 0,
    channel B (row 0 sources and drains, row 1 gates), row 1, channel A (row 1 sources
    and drains); a dummy unit at both ends of each row, its gate, source and drain on vss
  - right of all: the spines, one a net; each cell pin's spine reaches the bottom edge,
    where its label lies on Metal2
"""
import math

import klayout.db as db

from weave_ladder import kit
from weave_ladder import ladder as topo
from weave_ladder.layout import guard, rules, unit
from weave_ladder.layout import ladder as placement
from weave_ladder.layout.router import Channel, Pin, channel_height, route
from weave_ladder.layout.shapes import Canvas, check_spacing

MARGIN = 300          # clear space between a channel's tracks and the pads beside it
RING_GAP = 500        # unit Activ to guard-ring Activ (pSD.d, pSD.j with the ring's pSD)
DRIVER_PITCH = 2000   # one inverter column


def _nm(um):
    return int(round(um * 1000))


def _layer(layout, name):
    ln, dt = kit.layer(name)
    return layout.layer(ln, dt)


def net_widths(sizes):
    """Track and spine widths of the ladder's current-carrying nets (others: rules.WIRE_NM).

    The IR drop of out and dump between the switches and the pins adds the same current to
    every bit that is on, as the drop over the LSB leg is only about R_2R x I_in / 64; so they
    are widest, and fed from the array's middle."""
    bits = sizes["cell"]["bits"]
    widths = {topo.node_name(k, bits): rules.WIDE_WIRE_NM for k in range(bits)}
    widths.update({"out": rules.OUT_WIRE_NM, "dump": rules.OUT_WIRE_NM})
    return widths


def net_order(sizes):
    bits = sizes["cell"]["bits"]
    nodes = [topo.node_name(k, bits) for k in range(bits - 1, -1, -1)]
    gates = []
    for k in range(bits - 1, -1, -1):
        gates += [f"g{k}", f"gb{k}"]
    return nodes + ["out", "dump", "vdd", "vss"] + gates + \
        [f"b[{k}]" for k in range(bits - 1, -1, -1)]


class Builder:
    def __init__(self, sizes):
        self.sizes = sizes
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(sizes["cell"]["name"])
        self.canvas = Canvas()
        self.pins = []

    # -- small helpers ------------------------------------------------------------------
    def place_cell(self, dev, x, y):
        self.top.insert(db.CellInstArray(dev.cell.cell_index(), db.Trans(x, y)))

    def m2_pad(self, net, x, y):
        h = rules.PAD_M2_NM // 2
        self.canvas.rect("Metal2", x - h, y - h, x + h, y + h, net, rules.WIRE_NM)

    def pin(self, net, x, y, channel):
        self.m2_pad(net, x, y)
        self.pins.append(Pin(net, x, y, channel))

    def m1(self, box):
        self.top.shapes(_layer(self.layout, "Metal1.drawing")).insert(box)

    def via1_pad(self, net, x, y, channel):
        """Metal1 pad and Via1 on a ring or strip, with a pin for the router."""
        self.m1(db.Box(x - rules.PAD_M1_NM // 2, y - rules.PAD_M1_NM // 2,
                       x + rules.PAD_M1_NM - rules.PAD_M1_NM // 2,
                       y + rules.PAD_M1_NM - rules.PAD_M1_NM // 2))
        v = rules.rule("via1")
        self.top.shapes(_layer(self.layout, "Via1.drawing")).insert(
            db.Box(x - v // 2, y - v // 2, x + v - v // 2, y + v - v // 2))
        self.pin(net, x, y, channel)

    # -- the ladder ---------------------------------------------------------------------
    def ladder_cells(self):
        u = self.sizes["unit"]
        by_name = {e.name: e for e in topo.ladder_elements(self.sizes)}
        cells = {}
        for e in by_name.values():
            key = (_nm(e.w_um), _nm(e.l_um))
            if key not in cells:
                cells[key] = unit.device_cell(self.layout, f"wl_unit_{key[0]}_{key[1]}",
                                              e.model, key[0], key[1])
        dkey = (_nm(u["w_um"]), _nm(u["l_um"]))
        dummy = unit.device_cell(self.layout, f"wl_dummy_{dkey[0]}_{dkey[1]}", "sg13_lv_nmos",
                                 dkey[0], dkey[1], sd_pads=None, gate_via=False)
        return by_name, cells, dummy

    def ladder(self, y_base):
        """Draw the ring, rows and dummies from y_base up; returns the ring's outer box."""
        by_name, cells, dummy = self.ladder_cells()
        rows, cols, slots = placement.place(self.sizes)
        ref = cells[(_nm(self.sizes["unit"]["w_um"]), _nm(self.sizes["unit"]["l_um"]))]
        act_w = ref.activ.width()
        pitch = int(math.ceil((act_w + 320) / 100.0)) * 100
        unit_h = max(c.activ.height() for c in cells.values())
        # pins of one unit relative to its origin, to count nets per channel first
        below = {}   # channel index -> nets; channel i lies below row i, channel rows on top
        for (r, c), name in slots.items():
            if name == "dummy":
                continue
            e = by_name[name]
            below.setdefault(r, set()).add(e.gate)
            below.setdefault(r + 1, set()).update({e.source, e.drain})
        below.setdefault(0, set()).add("vss")          # the ring's tie pin
        widths = net_widths(self.sizes)
        heights = {i: channel_height(sorted(n), widths) for i, n in below.items()}
        ring_inner_bottom = y_base + guard.RING_ACT_NM
        # stack: channel 0, row 0, channel 1, ..., row rows-1, channel rows
        y = ring_inner_bottom + MARGIN
        channels, row_y = [], []
        gate_drop = unit.GATE_PAD_OFFSET + rules.PAD_M1_NM // 2   # pad below the Activ
        top_rise = 180                                             # poly end cap above it
        for i in range(rows + 1):
            channels.append(Channel(f"L{i}", y, y + heights.get(i, 0)))
            y += heights.get(i, 0) + MARGIN
            if i < rows:
                y += gate_drop
                row_y.append(y)
                y += unit_h + top_rise + MARGIN
        ring_inner_top = y
        x0 = 0   # the first active column's unit origin
        xs = {c: x0 + c * pitch for c in range(-1, cols + 1)}
        ring_inner = db.Box(xs[-1] - RING_GAP, ring_inner_bottom,
                            xs[cols] + act_w + RING_GAP, ring_inner_top)
        outer, m1_sides, _ = guard.draw_ring(self.layout, self.top, ring_inner, "p")
        # units
        for (r, c), name in sorted(slots.items()):
            if name == "dummy":
                self.dummy(dummy, xs[c], row_y[r], m1_sides, c < cols / 2)
                continue
            e = by_name[name]
            cell = cells[(_nm(e.w_um), _nm(e.l_um))]
            self.place_cell(cell, xs[c], row_y[r])
            nets = {"S": e.source, "D": e.drain, "G": e.gate}
            for term, (px, py) in cell.pins.items():
                ch = f"L{r}" if term == "G" else f"L{r + 1}"
                self.pin(nets[term], xs[c] + px, row_y[r] + py, ch)
        for r in range(rows):
            self.dummy(dummy, xs[-1], row_y[r], m1_sides, True)
            self.dummy(dummy, xs[cols], row_y[r], m1_sides, False)
        # the ring's tie pin: on its bottom side under the right end dummies, up into L0
        bottom_m1 = m1_sides[0]
        self.via1_pad("vss", xs[cols] + dummy.gate_contact[0], rules.snap(bottom_m1.center().y),
                      "L0")
        self.ladder_channels = channels
        centre = (xs[0] + xs[cols - 1] + act_w) // 2
        half = rules.OUT_WIRE_NM // 2 + 300
        self.centre_spines = {"out": rules.snap(centre - half), "dump": rules.snap(centre + half)}
        return outer

    def dummy(self, dev, x, y, m1_sides, left):
        """A dummy unit with gate, source and drain strapped on Metal1 to the ring (vss)."""
        self.place_cell(dev, x, y)
        src, drn = dev.strips
        ring = m1_sides[2] if left else m1_sides[3]
        bar_y1 = rules.snap(y + dev.activ.center().y - 200)
        bar_y2 = bar_y1 + 400
        if left:
            self.m1(db.Box(ring.right - 10, bar_y1, x + drn.right, bar_y2))
        else:
            self.m1(db.Box(x + src.left, bar_y1, ring.left + 10, bar_y2))
        gx, gy = dev.gate_contact
        self.m1(db.Box(x + gx - 80, y + gy, x + gx + 80, bar_y2))

    # -- the drivers ----------------------------------------------------------------------
    def drivers(self):
        """Draw the drivers from y = 0 up; returns the top of the NMOS tie strip."""
        drv = self.sizes["driver"]
        nmos = unit.device_cell(self.layout, "wl_drv_n", "sg13_lv_nmos", _nm(drv["nmos_w_um"]),
                                _nm(drv["nmos_l_um"]), sd_pads="bottom", drain_only=True,
                                gate_side="bottom")
        pmos = unit.device_cell(self.layout, "wl_drv_p", "sg13_lv_pmos", _nm(drv["pmos_w_um"]),
                                _nm(drv["pmos_l_um"]), sd_pads="top", drain_only=True,
                                gate_side="top")
        devices = topo.driver_devices(self.sizes)
        n_inv = len(devices) // 2
        x_first = 1500
        xs = [x_first + i * DRIVER_PITCH for i in range(n_inv)]
        wp = pmos.activ.height()
        wn = nmos.activ.height()
        # PMOS row in its n+ ring
        y_p = 1600
        left = xs[0] + unit.SHORT_GATE_X - rules.PAD_M1_NM // 2 - 350
        right = xs[-1] + pmos.activ.width() + 400
        ring_inner = db.Box(left, y_p - 330, right, y_p + wp + 700)
        p_outer, p_m1, p_well = guard.draw_ring(self.layout, self.top, ring_inner, "n")
        src, _drn = pmos.strips
        for x in xs:
            self.place_cell(pmos, x, y_p)
            self.m1(db.Box(x + src.left, p_m1[0].top - 10, x + src.right, y_p + 100))
        # channel D above the ring, NMOS row above it
        nets_d = set()
        for d in devices:
            nets_d.update({d.gate, d.drain})
        nets_d.update({"vdd", "vss"})
        h = channel_height(sorted(nets_d), net_widths(self.sizes))
        ch_lo = p_well.top + MARGIN
        ch = Channel("D", ch_lo, ch_lo + h)
        y_n = ch.y_hi + MARGIN + unit.GATE_PAD_OFFSET + rules.PAD_M1_NM // 2
        y_n = max(y_n, p_well.top + rules.rule("nwell_to_nact") + 100)
        src_n, _ = nmos.strips
        strip = db.Box(left - guard.RING_ACT_NM, y_n + wn + 450, right + guard.RING_ACT_NM,
                       y_n + wn + 950)
        strip_m1 = guard.draw_tie_strip(self.layout, self.top, strip)
        for x in xs:
            self.place_cell(nmos, x, y_n)
            self.m1(db.Box(x + src_n.left, y_n + wn - 100, x + src_n.right, strip_m1.bottom + 10))
        # pins: both devices of inverter i share its column (gate and drain nets equal)
        inverters = [devices[i:i + 2] for i in range(0, len(devices), 2)]
        for x, (dn, dp) in zip(xs, inverters):
            for dev, cellinfo, y in ((dn, nmos, y_n), (dp, pmos, y_p)):
                nets = {"D": dev.drain, "G": dev.gate}
                for term, (px, py) in cellinfo.pins.items():
                    self.pin(nets[term], x + px, y + py, "D")
        # tie pins: n+ ring (vdd) and p+ strip (vss), right of the last inverter
        tie_x = right + guard.RING_ACT_NM // 2
        self.via1_pad("vdd", tie_x, rules.snap(p_m1[1].center().y), "D")
        self.via1_pad("vss", tie_x, rules.snap(strip_m1.center().y), "D")
        self.driver_channel = ch
        self.driver_right = p_outer.right
        return strip.top + rules.rule("psd_enc_ptap")

    # -- all together -----------------------------------------------------------------------
    def build(self):
        top_of_drivers = self.drivers()
        ring_outer = self.ladder(top_of_drivers + 1000)
        channels = self.ladder_channels + [self.driver_channel]
        spine_x0 = max(ring_outer.right, self.driver_right) + 1500
        pin_nets = topo.pins(self.sizes)
        labels, _tracks = route(self.canvas, self.pins, channels, spine_x0,
                                net_widths(self.sizes), pin_nets, 0, net_order(self.sizes),
                                self.centre_spines)
        check_spacing(self.canvas, ("Metal2", "Metal3", "Metal4"))
        self.canvas.emit(self.layout, self.top)
        self.labels(labels, pin_nets)
        return self.layout

    def labels(self, labels, pin_nets):
        """Each pin: a pin shape and its name on the metal that carries it, in the top cell."""
        for net in pin_nets:
            layer, box = labels[net]
            self.top.shapes(_layer(self.layout, f"{layer}.pin")).insert(box)
            self.top.shapes(_layer(self.layout, f"{layer}.text")).insert(
                db.Text(net, db.Trans(box.center().x, box.center().y)))


def build_layout(sizes):
    return Builder(sizes).build()


def gds_bytes(sizes):
    """The cell as GDS bytes (written by the caller all at once)."""
    import os
    import tempfile
    layout = build_layout(sizes)
    fd, tmp = tempfile.mkstemp(suffix=".gds")
    os.close(fd)
    try:
        opts = db.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.write_context_info = False
        opts.gds2_write_timestamps = False
        layout.write(tmp, opts)
        with open(tmp, "rb") as fh:
            return fh.read()
    finally:
        os.unlink(tmp)
