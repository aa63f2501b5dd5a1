"""Net-tagged rectangles of the top cell and their spacing check."""
from dataclasses import dataclass, field

import klayout.db as db

from weave_ladder.common import kit
from weave_ladder.layout import rules


class RouteError(RuntimeError):
    """A route the router can't place; the message says which and where."""


@dataclass
class Canvas:
    shapes: list = field(default_factory=list)   # (layer name, db.Box, net or None, width_nm)

    def add(self, layer, box, net=None, width_nm=None):
        if box.width() <= 0 or box.height() <= 0:
            raise RouteError(f"empty {layer} box {box} on net {net}")
        width = width_nm if width_nm is not None else min(box.width(), box.height())
        self.shapes.append((layer, box, net, width))

    def rect(self, layer, x1, y1, x2, y2, net=None, width_nm=None):
        x1, y1, x2, y2 = (rules.snap(v) for v in (x1, y1, x2, y2))
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.add(layer, box, net, width_nm)
        return box

    def on(self, layer):
        return [s for s in self.shapes if s[0] == layer]

    def emit(self, layout, cell):
        """Draw every shape on the kit's '<layer>.drawing' layer of `cell`."""
        for layer, box, _net, _w in self.shapes:
            ln, dt = kit.layer(f"{layer}.drawing")
            cell.shapes(layout.layer(ln, dt)).insert(box)


def _net_regions(canvas, layer):
    regions, widest = {}, {}
    for _layer, box, net, width in canvas.on(layer):
        if net is None:
            continue
        regions.setdefault(net, db.Region()).insert(box)
        widest[net] = max(widest.get(net, 0), width)
    for region in regions.values():
        region.merge()
    return regions, widest


def check_spacing(canvas, layers=("Metal2", "Metal3")):
    """Refuse any two nets closer than the rules table allows on each routed layer, naming both
    nets and the place."""
    faults = []
    for layer in layers:
        regions, widest = _net_regions(canvas, layer)
        nets = sorted(regions)
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                space = rules.space_for(widest[a], widest[b], layer)
                near = regions[a].sized(space) & regions[b]
                if not near.is_empty():
                    box = near.bbox()
                    faults.append(f"{layer}: nets {a} and {b} closer than {space} nm near "
                                  f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um")
    if faults:
        raise RouteError("the router refuses this layout:\n  " + "\n  ".join(faults[:20]))
