"""Top cell of dac6: the ladder array in a p+ guard ring, the bit drivers below it, routed.

The drivers' PMOS row sits at the bottom in an n+ ring, with the drivers' channel and NMOS row
and a p+ tie strip above it. The ladder's guard ring holds the unit rows between routing
channels, each row with a dummy tied to vss at both ends. The spines run to the right of
everything, except those of out and dump, which run over the middle of the array.
"""
import math

import klayout.db as db

from weave_ladder.common import kit
from weave_ladder.divider import ladder, placement
from weave_ladder.layout import guard, rules, unit
from weave_ladder.layout.router import Channel, Pin, channel_height, route
from weave_ladder.layout.shapes import Canvas, check_spacing

CHANNEL_MARGIN_NM = 300
DRIVER_PITCH_NM = 2000

# Units' Activ stays this far from the ring's Activ to meet pSD.d and pSD.j with the ring's pSD.
RING_GAP_NM = 500


def _nm(um):
    return int(round(um * 1000))


def _layer(layout, name):
    ln, dt = kit.layer(name)
    return layout.layer(ln, dt)


def net_widths(sizes):
    """Track and spine widths of the ladder's current-carrying nets (others: rules.WIRE_NM).

    The IR drop of out and dump between the switches and the pins adds the same current to every
    bit that is on, while the drop over the LSB leg is only about R_2R x I_in / 64. So we make
    them the widest and feed them from the array's middle."""
    bits = sizes["cell"]["bits"]
    widths = {ladder.node_name(k, bits): rules.WIDE_WIRE_NM for k in range(bits)}
    widths.update({"out": rules.OUT_WIRE_NM, "dump": rules.OUT_WIRE_NM})
    return widths


def net_order(sizes):
    bits = sizes["cell"]["bits"]
    nodes = [ladder.node_name(k, bits) for k in range(bits - 1, -1, -1)]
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

    # Drawing helpers

    def place_cell(self, device, x, y):
        self.top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, y)))

    def m2_pad(self, net, x, y):
        half = rules.PAD_M2_NM // 2
        self.canvas.rect("Metal2", x - half, y - half, x + half, y + half, net, rules.WIRE_NM)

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
        via = rules.rule("via1")
        self.top.shapes(_layer(self.layout, "Via1.drawing")).insert(
            db.Box(x - via // 2, y - via // 2, x + via - via // 2, y + via - via // 2))
        self.pin(net, x, y, channel)

    # Ladder

    def ladder_cells(self):
        unit_sizes = self.sizes["unit"]
        by_name = {e.name: e for e in ladder.ladder_elements(self.sizes)}
        cells = {}
        for element in by_name.values():
            key = (_nm(element.w_um), _nm(element.l_um))
            if key not in cells:
                cells[key] = unit.device_cell(self.layout, f"wl_unit_{key[0]}_{key[1]}",
                                              element.model, key[0], key[1])
        dummy_key = (_nm(unit_sizes["w_um"]), _nm(unit_sizes["l_um"]))
        dummy = unit.device_cell(self.layout, f"wl_dummy_{dummy_key[0]}_{dummy_key[1]}",
                                 "sg13_lv_nmos", dummy_key[0], dummy_key[1], sd_pads=None,
                                 gate_via=False)
        return by_name, cells, dummy

    def ladder(self, y_base):
        """Draw the ring, rows and dummies from y_base up; returns the ring's outer box."""
        by_name, cells, dummy = self.ladder_cells()
        rows, cols, slots = placement.place(self.sizes)
        ref = cells[(_nm(self.sizes["unit"]["w_um"]), _nm(self.sizes["unit"]["l_um"]))]
        activ_w = ref.activ.width()
        pitch = int(math.ceil((activ_w + 320) / 100.0)) * 100
        unit_h = max(c.activ.height() for c in cells.values())

        # nets of each channel, channel i below row i
        below = {}
        for (r, c), name in slots.items():
            if name == "dummy":
                continue
            element = by_name[name]
            below.setdefault(r, set()).add(element.gate)
            below.setdefault(r + 1, set()).update({element.source, element.drain})
        below.setdefault(0, set()).add("vss")
        widths = net_widths(self.sizes)
        heights = {i: channel_height(sorted(nets), widths) for i, nets in below.items()}

        # channels and rows, stacked upward
        ring_inner_bottom = y_base + guard.RING_ACT_NM
        y = ring_inner_bottom + CHANNEL_MARGIN_NM
        channels, row_y = [], []
        gate_drop = unit.GATE_PAD_OFFSET + rules.PAD_M1_NM // 2
        poly_end = 180
        for i in range(rows + 1):
            channels.append(Channel(f"L{i}", y, y + heights.get(i, 0)))
            y += heights.get(i, 0) + CHANNEL_MARGIN_NM
            if i < rows:
                y += gate_drop
                row_y.append(y)
                y += unit_h + poly_end + CHANNEL_MARGIN_NM
        ring_inner_top = y

        # guard ring
        x0 = 0
        xs = {c: x0 + c * pitch for c in range(-1, cols + 1)}
        ring_inner = db.Box(xs[-1] - RING_GAP_NM, ring_inner_bottom,
                            xs[cols] + activ_w + RING_GAP_NM, ring_inner_top)
        outer, m1_sides, _ = guard.draw_ring(self.layout, self.top, ring_inner, "p")

        # units
        for (r, c), name in sorted(slots.items()):
            if name == "dummy":
                self.dummy(dummy, xs[c], row_y[r], m1_sides, c < cols / 2)
                continue
            element = by_name[name]
            cell = cells[(_nm(element.w_um), _nm(element.l_um))]
            self.place_cell(cell, xs[c], row_y[r])
            nets = {"S": element.source, "D": element.drain, "G": element.gate}
            for term, (px, py) in cell.pins.items():
                channel = f"L{r}" if term == "G" else f"L{r + 1}"
                self.pin(nets[term], xs[c] + px, row_y[r] + py, channel)

        # end dummies
        for r in range(rows):
            self.dummy(dummy, xs[-1], row_y[r], m1_sides, True)
            self.dummy(dummy, xs[cols], row_y[r], m1_sides, False)

        # ring tie pin, under the right end dummies
        bottom_m1 = m1_sides[0]
        self.via1_pad("vss", xs[cols] + dummy.gate_contact[0], rules.snap(bottom_m1.center().y),
                      "L0")

        # out and dump spines over the middle
        self.ladder_channels = channels
        centre = (xs[0] + xs[cols - 1] + activ_w) // 2
        half = rules.OUT_WIRE_NM // 2 + 300
        self.centre_spines = {"out": rules.snap(centre - half), "dump": rules.snap(centre + half)}
        return outer

    def dummy(self, device, x, y, m1_sides, left):
        """A dummy unit with gate, source and drain strapped on Metal1 to the ring (vss)."""
        self.place_cell(device, x, y)
        source, drain = device.strips
        ring = m1_sides[2] if left else m1_sides[3]
        bar_y1 = rules.snap(y + device.activ.center().y - 200)
        bar_y2 = bar_y1 + 400
        if left:
            self.m1(db.Box(ring.right - 10, bar_y1, x + drain.right, bar_y2))
        else:
            self.m1(db.Box(x + source.left, bar_y1, ring.left + 10, bar_y2))
        gx, gy = device.gate_contact
        self.m1(db.Box(x + gx - 80, y + gy, x + gx + 80, bar_y2))

    # Drivers

    def drivers(self):
        """Draw the drivers from y = 0 up; returns the top of the NMOS tie strip."""
        driver = self.sizes["driver"]
        nmos = unit.device_cell(self.layout, "wl_drv_n", "sg13_lv_nmos",
                                _nm(driver["nmos_w_um"]), _nm(driver["nmos_l_um"]),
                                sd_pads="bottom", drain_only=True, gate_side="bottom")
        pmos = unit.device_cell(self.layout, "wl_drv_p", "sg13_lv_pmos",
                                _nm(driver["pmos_w_um"]), _nm(driver["pmos_l_um"]),
                                sd_pads="top", drain_only=True, gate_side="top")
        devices = ladder.driver_devices(self.sizes)
        inverter_count = len(devices) // 2
        x_first = 1500
        xs = [x_first + i * DRIVER_PITCH_NM for i in range(inverter_count)]
        pmos_height = pmos.activ.height()
        nmos_height = nmos.activ.height()

        # PMOS row in its n+ ring
        y_pmos = 1600
        left = xs[0] + unit.SHORT_GATE_X - rules.PAD_M1_NM // 2 - 350
        right = xs[-1] + pmos.activ.width() + 400
        ring_inner = db.Box(left, y_pmos - 330, right, y_pmos + pmos_height + 700)
        ring_outer, ring_m1, well = guard.draw_ring(self.layout, self.top, ring_inner, "n")
        pmos_source, _ = pmos.strips
        for x in xs:
            self.place_cell(pmos, x, y_pmos)
            self.m1(db.Box(x + pmos_source.left, ring_m1[0].top - 10, x + pmos_source.right,
                           y_pmos + 100))

        # channel D above the ring
        driver_nets = set()
        for device in devices:
            driver_nets.update({device.gate, device.drain})
        driver_nets.update({"vdd", "vss"})
        height = channel_height(sorted(driver_nets), net_widths(self.sizes))
        channel_y = well.top + CHANNEL_MARGIN_NM
        channel = Channel("D", channel_y, channel_y + height)

        # NMOS row and its tie strip above the channel
        y_nmos = channel.y_hi + CHANNEL_MARGIN_NM + unit.GATE_PAD_OFFSET + rules.PAD_M1_NM // 2
        y_nmos = max(y_nmos, well.top + rules.rule("nwell_to_nact") + 100)
        nmos_source, _ = nmos.strips
        strip = db.Box(left - guard.RING_ACT_NM, y_nmos + nmos_height + 450,
                       right + guard.RING_ACT_NM, y_nmos + nmos_height + 950)
        strip_m1 = guard.draw_tie_strip(self.layout, self.top, strip)
        for x in xs:
            self.place_cell(nmos, x, y_nmos)
            self.m1(db.Box(x + nmos_source.left, y_nmos + nmos_height - 100,
                           x + nmos_source.right, strip_m1.bottom + 10))

        # pins, both devices of an inverter in its column
        inverters = [devices[i:i + 2] for i in range(0, len(devices), 2)]
        for x, (nmos_device, pmos_device) in zip(xs, inverters):
            for device, device_cell, y in ((nmos_device, nmos, y_nmos),
                                           (pmos_device, pmos, y_pmos)):
                nets = {"D": device.drain, "G": device.gate}
                for term, (px, py) in device_cell.pins.items():
                    self.pin(nets[term], x + px, y + py, "D")

        # tie pins right of the last inverter
        tie_x = right + guard.RING_ACT_NM // 2
        self.via1_pad("vdd", tie_x, rules.snap(ring_m1[1].center().y), "D")
        self.via1_pad("vss", tie_x, rules.snap(strip_m1.center().y), "D")
        self.driver_channel = channel
        self.driver_right = ring_outer.right
        return strip.top + rules.rule("psd_enc_ptap")

    # Top cell

    def build(self):
        top_of_drivers = self.drivers()
        ring_outer = self.ladder(top_of_drivers + 1000)
        channels = self.ladder_channels + [self.driver_channel]
        spine_x0 = max(ring_outer.right, self.driver_right) + 1500
        pin_nets = ladder.pins(self.sizes)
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
    """The cell as GDS bytes, for the caller to write all at once."""
    import os
    import tempfile
    layout = build_layout(sizes)
    fd, tmp = tempfile.mkstemp(suffix=".gds")
    os.close(fd)
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.gds2_write_timestamps = False
        layout.write(tmp, options)
        with open(tmp, "rb") as fh:
            return fh.read()
    finally:
        os.unlink(tmp)
