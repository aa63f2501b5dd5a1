"""The project's own router: Manhattan trunks in channels, joined by spines.

Every device pin is a Metal2 pad whose stub runs into its channel, where each net owns one
Metal3 track. A net with tracks in several channels, or a cell pin, gets a Metal2 spine right of
the array whose foot carries the label. The nets in `centre_spines` (out and dump) get Metal4
spines over the array instead, because a track fed from its middle has a quarter of the IR drop
of an end-fed one.
"""
from dataclasses import dataclass

from klayout.db import Box

from weave_ladder.layout import rules
from weave_ladder.layout.shapes import RouteError

HALF_PAD = rules.PAD_M2_NM // 2

# Metal encloses each via by 55 nm on all sides, which covers the 0.05 um endcap rules.
VIA_ENC = 55


@dataclass(frozen=True)
class Pin:
    net: str
    x: int          # centre of the Metal2 pad (nm)
    y: int
    channel: str


@dataclass
class Channel:
    name: str
    y_lo: int
    y_hi: int


def track_width(net, widths):
    """Width of a net's tracks and spines: its entry in `widths`, else the plain wire."""
    return widths.get(net, rules.WIRE_NM)


def channel_height(nets, widths):
    """Height that the tracks of `nets` take, spaces between them included."""
    track_widths = [track_width(n, widths) for n in nets]
    if not track_widths:
        return 0
    spaces = [rules.space_for(a, b, "Metal3")
              for a, b in zip(track_widths, track_widths[1:])]
    return sum(track_widths) + sum(spaces)


def via_array(canvas, layer, box, net):
    """As many vias as fit in `box` with VIA_ENC around them; at least one, or an error."""
    via = rules.rule("via")
    space = rules.rule("via_space")
    nx = max(0, (box.width() - 2 * VIA_ENC + space) // (via + space))
    ny = max(0, (box.height() - 2 * VIA_ENC + space) // (via + space))

    # large arrays need the wider space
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
    for pin in pins:
        if pin.channel not in by_name:
            raise RouteError(f"pin of net {pin.net} at ({pin.x}, {pin.y}) nm names unknown "
                             f"channel {pin.channel}")
        present.setdefault(pin.channel, set()).add(pin.net)

    tracks = {}
    for name, nets in present.items():
        channel = by_name[name]
        nets = _ordered(nets, net_order)
        need = channel_height(nets, widths)
        if need > channel.y_hi - channel.y_lo:
            raise RouteError(f"channel {name} holds {len(nets)} tracks in "
                             f"{channel.y_hi - channel.y_lo} nm but needs {need} nm")
        y = channel.y_lo
        previous = None
        for net in nets:
            w = track_width(net, widths)
            if previous is not None:
                y += rules.space_for(previous, w, "Metal3")
            tracks[(name, net)] = y + w // 2
            y += w
            previous = w
    return tracks


def place_spines(tracks, pin_nets, spine_x0, widths, net_order=(), centre_spines=None):
    """{net: spine centre x} of the Metal2 spines right of the array, for the nets in two or more
    channels and the cell's pins, less those with a centre spine."""
    centre_spines = centre_spines or {}
    count = {}
    for (_channel, net) in tracks:
        count[net] = count.get(net, 0) + 1
    missing = [n for n in pin_nets if n not in count]
    if missing:
        raise RouteError(f"cell pins with no pin in any channel: {', '.join(missing)}")
    nets = [n for n in count if (count[n] > 1 or n in pin_nets) and n not in centre_spines]

    xs = {}
    x = spine_x0
    previous = None
    for net in _ordered(nets, net_order):
        w = track_width(net, widths)
        if previous is not None:
            x += rules.space_for(previous, w, "Metal2")
        xs[net] = x + w // 2
        x += w
        previous = w
    return xs


def route(canvas, pins, channels, spine_x0, widths, pin_nets, bottom_y, net_order=(),
          centre_spines=None):
    """Draw stubs, tracks and spines into `canvas`; returns ({pin net: (layer, label box)},
    tracks). What can't be placed raises RouteError."""
    centre_spines = centre_spines or {}
    tracks = assign_tracks(pins, channels, widths, net_order)
    spines = place_spines(tracks, pin_nets, spine_x0, widths, net_order, centre_spines)

    # stubs and their Via2
    for pin in pins:
        track_y = tracks[(pin.channel, pin.net)]
        lo, hi = min(pin.y, track_y), max(pin.y, track_y)
        canvas.rect("Metal2", pin.x - HALF_PAD, lo - HALF_PAD, pin.x + HALF_PAD, hi + HALF_PAD,
                    pin.net, rules.WIRE_NM)
        half = rules.rule("via") // 2
        canvas.rect("Via2", pin.x - half, track_y - half, pin.x + half, track_y + half, pin.net)

    # tracks, out to their spines
    xs_by_track = {}
    for pin in pins:
        xs_by_track.setdefault((pin.channel, pin.net), []).append(pin.x)
    for (channel, net), track_y in sorted(tracks.items()):
        w = track_width(net, widths)
        xs = list(xs_by_track[(channel, net)])
        if net in spines:
            xs.append(spines[net] + w // 2 - HALF_PAD)
        if net in centre_spines:
            xs += [centre_spines[net] - w // 2 + HALF_PAD, centre_spines[net] + w // 2 - HALF_PAD]
        x1 = min(xs) - HALF_PAD
        x2 = max(xs) + HALF_PAD

        # A short track is stretched to 0.6 um to meet the Metal3 area rule (M3.d).
        if x2 - x1 < 600:
            x2 = x1 + 600
        canvas.rect("Metal3", x1, track_y - w // 2, x2, track_y + w // 2, net, w)

    # Metal2 spines right of the array
    labels = {}
    for net, spine_x in spines.items():
        w = track_width(net, widths)
        ys = [track_y for (_, n), track_y in tracks.items() if n == net]
        y1 = min(ys) - w // 2
        y2 = max(ys) + w // 2
        if net in pin_nets:
            y1 = min(y1, bottom_y)
        canvas.rect("Metal2", spine_x - w // 2, y1, spine_x + w // 2, y2, net, w)
        for track_y in ys:
            via_array(canvas, "Via2", Box(spine_x - w // 2, track_y - w // 2, spine_x + w // 2,
                                          track_y + w // 2), net)
        if net in pin_nets:
            labels[net] = ("Metal2", Box(spine_x - w // 2, y1, spine_x + w // 2, y1 + 1000))

    # Metal4 spines over the array
    for net, spine_x in centre_spines.items():
        w = track_width(net, widths)
        ys = sorted(track_y for (_, n), track_y in tracks.items() if n == net)
        if not ys:
            raise RouteError(f"centre spine of net {net} has no track to join")
        y1 = ys[0] - w // 2
        y2 = ys[-1] + w // 2
        canvas.rect("Metal4", spine_x - w // 2, y1, spine_x + w // 2, y2, net, w)
        for track_y in ys:
            via_array(canvas, "Via3", Box(spine_x - w // 2, track_y - w // 2, spine_x + w // 2,
                                          track_y + w // 2), net)
        if net in pin_nets:
            middle_y = rules.snap((y1 + y2) // 2)
            labels[net] = ("Metal4", Box(spine_x - w // 2, middle_y - 500, spine_x + w // 2,
                                         middle_y + 500))
    return labels, tracks
