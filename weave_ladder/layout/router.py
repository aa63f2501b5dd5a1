"""The project's own router: Manhattan trunks in channels, joined by spines.

Each device pin is a Metal2 pad; a Metal2 stub runs straight up or down from it into its
channel, where each net that has pins there owns one Metal3 track (a trunk), and a Via2 joins
stub and track. A net with tracks in more than one channel, or a pin of the cell, gets a
spine that joins its tracks: a Metal2 spine right of the array, whose foot at the cell's bottom
edge carries the pin's label, or, for the nets named in `centre_spines`, a Metal4 spine at a
given x over the array (out and dump: fed from the middle, their tracks' IR drop is a quarter
of an end-fed track's), labelled at its middle. Widths and spacings come from
weave_ladder.layout.rules.

The router refuses, with a message, what it cannot place: a pin in an unknown channel, a
channel too low for its tracks, a cell pin with no pin in any channel, no room for a via, and
(through shapes.check_spacing) any two nets that come closer than the rules allow.
"""
from dataclasses import dataclass

from klayout.db import Box

from weave_ladder.layout import rules
from weave_ladder.layout.shapes import RouteError

HALF_PAD = rules.PAD_M2_NM // 2
VIA_ENC = 55   # Metal enclosure of each via on all sides: >= the 0.05 um endcap rules


@dataclass(frozen=True)
class Pin:
    net: str
    x: int          # centre of the pin's Metal2 pad (nm)
    y: int
    channel: str


@dataclass
class Channel:
    name: str
    y_lo: int       # the tracks lie between y_lo and y_hi
    y_hi: int


def track_width(net, widths):
    """Width of a net's tracks and spines: its entry in `widths`, else the plain wire."""
    return widths.get(net, rules.WIRE_NM)


def channel_height(nets, widths):
    """Height that the tracks of `nets` take, spaces between them included."""
    ws = [track_width(n, widths) for n in nets]
    if not ws:
        return 0
    spaces = [rules.space_for(a, b, "Metal3") for a, b in zip(ws, ws[1:])]
    return sum(ws) + sum(spaces)


def via_array(canvas, layer, box, net):
    """As many vias as fit in `box` with VIA_ENC around them; at least one, or an error."""
    via = rules.rule("via")
    space = rules.rule("via_space")
    nx = max(0, (box.width() - 2 * VIA_ENC + space) // (via + space))
    ny = max(0, (box.height() - 2 * VIA_ENC + space) // (via + space))
    if nx > 3 and ny > 3:
        space = rules.rule("via_array_space")
        nx = (box.width() - 2 * VIA_ENC + space) // (via + space)
        ny = (box.height() - 2 * VIA_ENC + space) // (via + space)
    if nx < 1 or ny < 1:
        raise RouteError(f"no room for a {layer} on net {net} in {box}")
    span_x = nx * via + (nx - 1) * space
    span_y = ny * via + (ny - 1) * space
    x0 = rules.snap(box.left + (box.width() - span_x) // 2)
    y0 = rules.snap(box.bottom + (box.height() - span_y) // 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (via + space)
            y = y0 + j * (via + space)
            canvas.rect(layer, x, y, x + via, y + via, net)


def _ordered(nets, net_order):
    order = {n: i for i, n in enumerate(net_order)}
    return sorted(nets, key=lambda n: (order.get(n, len(order)), n))


def assign_tracks(pins, channels, widths, net_order=()):
    """{(channel, net): track centre y}; nets in a channel stacked upward in net_order."""
    by_name = {c.name: c for c in channels}
    present = {}
    for p in pins:
        if p.channel not in by_name:
            raise RouteError(f"pin of net {p.net} at ({p.x}, {p.y}) nm names unknown channel "
                             f"{p.channel}")
        present.setdefault(p.channel, set()).add(p.net)
    tracks = {}
    for name, nets in present.items():
        ch = by_name[name]
        nets = _ordered(nets, net_order)
        need = channel_height(nets, widths)
        if need > ch.y_hi - ch.y_lo:
            raise RouteError(f"channel {name} holds {len(nets)} tracks in "
                             f"{ch.y_hi - ch.y_lo} nm but needs {need} nm")
        y = ch.y_lo
        prev = None
        for net in nets:
            w = track_width(net, widths)
            if prev is not None:
                y += rules.space_for(prev, w, "Metal3")
            tracks[(name, net)] = y + w // 2
            y += w
            prev = w
    return tracks


def place_spines(tracks, pin_nets, spine_x0, widths, net_order=(), centre_spines=None):
    """{net: spine centre x} of the Metal2 spines right of the array: nets in two or more
    channels and the cell's pins, but those with a centre spine."""
    centre_spines = centre_spines or {}
    count = {}
    for (_ch, net) in tracks:
        count[net] = count.get(net, 0) + 1
    missing = [n for n in pin_nets if n not in count]
    if missing:
        raise RouteError(f"cell pins with no pin in any channel: {', '.join(missing)}")
    nets = [n for n in count if (count[n] > 1 or n in pin_nets) and n not in centre_spines]
    xs = {}
    x = spine_x0
    prev = None
    for net in _ordered(nets, net_order):
        w = track_width(net, widths)
        if prev is not None:
            x += rules.space_for(prev, w, "Metal2")
        xs[net] = x + w // 2
        x += w
        prev = w
    return xs


def route(canvas, pins, channels, spine_x0, widths, pin_nets, bottom_y, net_order=(),
          centre_spines=None):
    """Draw stubs, tracks and spines into `canvas`.

    Returns ({pin net: (layer, label box)}, tracks)."""
    centre_spines = centre_spines or {}
    tracks = assign_tracks(pins, channels, widths, net_order)
    spines = place_spines(tracks, pin_nets, spine_x0, widths, net_order, centre_spines)
    # stubs and their Via2
    for p in pins:
        ty = tracks[(p.channel, p.net)]
        lo, hi = min(p.y, ty), max(p.y, ty)
        canvas.rect("Metal2", p.x - HALF_PAD, lo - HALF_PAD, p.x + HALF_PAD, hi + HALF_PAD,
                    p.net, rules.WIRE_NM)
        h = rules.rule("via") // 2
        canvas.rect("Via2", p.x - h, ty - h, p.x + h, ty + h, p.net)
    # tracks, reaching their spine
    xs_by_track = {}
    for p in pins:
        xs_by_track.setdefault((p.channel, p.net), []).append(p.x)
    for (ch, net), ty in sorted(tracks.items()):
        w = track_width(net, widths)
        xs = list(xs_by_track[(ch, net)])
        if net in spines:
            xs.append(spines[net] + w // 2 - HALF_PAD)
        if net in centre_spines:
            xs += [centre_spines[net] - w // 2 + HALF_PAD, centre_spines[net] + w // 2 - HALF_PAD]
        x1 = min(xs) - HALF_PAD
        x2 = max(xs) + HALF_PAD
        if x2 - x1 < 600:   # M3.d: a short track still meets the minimum area
            x2 = x1 + 600
        canvas.rect("Metal3", x1, ty - w // 2, x2, ty + w // 2, net, w)
    labels = {}
    # Metal2 spines right of the array, a via array at each of their tracks
    for net, sx in spines.items():
        w = track_width(net, widths)
        ys = [ty for (ch, n), ty in tracks.items() if n == net]
        y1 = min(ys) - w // 2
        y2 = max(ys) + w // 2
        if net in pin_nets:
            y1 = min(y1, bottom_y)
        canvas.rect("Metal2", sx - w // 2, y1, sx + w // 2, y2, net, w)
        for ty in ys:
            via_array(canvas, "Via2", Box(sx - w // 2, ty - w // 2, sx + w // 2, ty + w // 2), net)
        if net in pin_nets:
            labels[net] = ("Metal2", Box(sx - w // 2, y1, sx + w // 2, y1 + 1000))
    # Metal4 spines over the array
    for net, sx in centre_spines.items():
        w = track_width(net, widths)
        ys = sorted(ty for (ch, n), ty in tracks.items() if n == net)
        if not ys:
            raise RouteError(f"centre spine of net {net} has no track to join")
        y1 = ys[0] - w // 2
        y2 = ys[-1] + w // 2
        canvas.rect("Metal4", sx - w // 2, y1, sx + w // 2, y2, net, w)
        for ty in ys:
            via_array(canvas, "Via3", Box(sx - w // 2, ty - w // 2, sx + w // 2, ty + w // 2), net)
        if net in pin_nets:
            ym = rules.snap((y1 + y2) // 2)
            labels[net] = ("Metal4", Box(sx - w // 2, ym - 500, sx + w // 2, ym + 500))
    return labels, tracks
