"""Layout rules of a ladder DAC read from its GDS: end dummies, the p+ guard ring, the n+ ring."""
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from weave_ladder.checks.extract import CheckError, extract, gate_box, terminal_nets
from weave_ladder.common.args import Parser, UsageError
from weave_ladder.common.kit import KitError
from weave_ladder.common.sizes import SizesError, load_sizes
from weave_ladder.divider import ladder

ROW_TOLERANCE_NM = 100


@dataclass(frozen=True)
class Unit:
    """A ladder unit by its gate centre (nm) and its name in the extraction."""
    x: int
    y: int
    dummy: bool
    name: str


def _um(v_nm):
    return f"{v_nm / 1000:.3f}"


def rows_of(units):
    """Units grouped into rows by gate centre y (within ROW_TOLERANCE_NM), bottom row first,
    each row sorted by x."""
    rows = []
    for u in sorted(units, key=lambda u: (u.y, u.x)):
        if rows and abs(u.y - rows[-1][0].y) <= ROW_TOLERANCE_NM:
            rows[-1].append(u)
        else:
            rows.append([u])
    return [sorted(r, key=lambda u: u.x) for r in rows]


def end_dummy_faults(rows):
    """A message for each row end that is not a dummy unit."""
    faults = []
    for i, row in enumerate(rows):
        for side, unit in (("left", row[0]), ("right", row[-1])):
            if not unit.dummy:
                faults.append(f"end_dummy: row {i} (y = {_um(unit.y)} um) ends at its {side} in "
                              f"a unit that is not a dummy, at ({_um(unit.x)}, {_um(unit.y)}) um")
    return faults


def ring_faults(rule, ring, inner, net_of, want_net):
    """Faults of a tie ring: `ring` is the tie's region, `inner` what a closed ring (a polygon
    with a hole) on want_net must enclose, and net_of gives the net of a ring polygon."""
    if inner.is_empty():
        return [f"{rule}: nothing to enclose"]

    closed = []
    for poly in ring.merged().each():
        if poly.holes() == 0:
            continue
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if (inner - hole).is_empty():
                closed.append(poly)

    if not closed:
        box = inner.bbox()
        return [f"{rule}: no closed ring encloses the area ({_um(box.left)}, {_um(box.bottom)}) "
                f"to ({_um(box.right)}, {_um(box.top)}) um"]

    faults = []
    for poly in closed:
        net = net_of(poly)
        if net == want_net:
            return []
        box = poly.bbox()
        faults.append(f"{rule}: the ring at ({_um(box.left)}, {_um(box.bottom)}) um is on net "
                      f"{net}, not {want_net}")
    return faults


def ladder_units(extracted, unit_l_um):
    """Every NMOS of the unit's gate length; a dummy has gate, source and drain on vss."""
    units = []
    for device in extracted.circuit.each_device():
        if device.device_class().name != "NMOS" or abs(device.parameter("L") - unit_l_um) > 1e-3:
            continue
        nets = terminal_nets(device)
        dummy = nets["G"] == nets["S"] == nets["D"] == "vss"
        box = gate_box(extracted, device)
        units.append(Unit(box.center().x, box.center().y, dummy, device.expanded_name()))
    if not units:
        raise CheckError(f"no ladder unit (NMOS of L = {unit_l_um} um) in the layout")
    return units


def _activ_of(extracted, kind, keep):
    """Activ (source, drain and gate) of the devices of one kind that `keep` accepts."""
    source_drain = extracted.regions["nsd" if kind == "NMOS" else "psd_sd"]
    area = db.Region()
    for device in extracted.circuit.each_device():
        if device.device_class().name == kind and keep(device):
            area.insert(gate_box(extracted, device))
    if area.is_empty():
        return area
    return (area + source_drain.interacting(area)).merged()


def _net_of(extracted, layer_name):
    layer = extracted.layers[layer_name]
    dbu = extracted.layout.dbu

    def net_of(poly):
        """The net at a point 2 nm inside the polygon's first edge. A ring's box centre would
        lie in its hole, where there is no net."""
        edge = next(poly.each_edge())
        mid = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        inside = [db.Point(mid.x + dx, mid.y + dy)
                  for dx, dy in ((0, 2), (0, -2), (2, 0), (-2, 0))
                  if poly.inside(db.Point(mid.x + dx, mid.y + dy))]
        if not inside:
            raise CheckError(f"no point inside the ring at {poly.bbox()} to read its net")
        net = extracted.l2n.probe_net(layer, db.DPoint(inside[0].x * dbu, inside[0].y * dbu))
        return net.expanded_name() if net is not None else None
    return net_of


def check(gds, cell, unit_l_um, pmos_in_design=0):
    """(ladder units, faults) of the three rules; raises CheckError where the GDS can't be
    read. Every ladder row must end in a dummy at both ends, a closed p+ ring on vss must
    enclose all ladder Activ and a closed n+ ring on vdd that of every PMOS. pmos_in_design
    is the PMOS count of the design's device list; where it is not zero and the layout shows
    no PMOS, the nwell_ring rule has nothing to judge, and that is a fault."""
    extracted = extract(gds, cell)
    units = ladder_units(extracted, unit_l_um)

    # end dummies
    faults = end_dummy_faults(rows_of(units))

    # p+ guard ring
    ladder_activ = _activ_of(extracted, "NMOS",
                             lambda d: abs(d.parameter("L") - unit_l_um) <= 1e-3)
    faults += ring_faults("guard_ring", extracted.regions["ptap"], ladder_activ,
                          _net_of(extracted, "ptap"), "vss")

    # n+ ring
    pmos_activ = _activ_of(extracted, "PMOS", lambda d: True)
    if not pmos_activ.is_empty():
        faults += ring_faults("nwell_ring", extracted.regions["ntap"], pmos_activ,
                              _net_of(extracted, "ntap"), "vdd")
    elif pmos_in_design:
        faults.append(f"nwell_ring: the design has {pmos_in_design} PMOS, but the layout shows "
                      f"none (no gate on Activ inside pSD and NWell), so there is nothing to "
                      f"judge")
    return units, faults


def main(argv=None):
    parser = Parser(prog="weave_ladder.checks.rules",
                    description="Check the layout rules of a ladder DAC in its GDS (end "
                                "dummies, the p+ guard ring on vss, the n+ ring on vdd). Prints "
                                "each rule with PASS or FAIL and the place, exit 1 on a fault.")
    parser.add_argument("--design", default="dac6")
    parser.add_argument("--root", default=".")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2

    try:
        sizes = load_sizes(Path(args.root) / "designs" / args.design / "sizes.toml")
        cell = sizes["cell"]["name"]
        gds = args.gds or str(Path(args.root) / "build" / "gds" / f"{cell}.gds")
        pmos = sum(d.model == "sg13_lv_pmos" for d in ladder.driver_devices(sizes))
        units, faults = check(gds, cell, sizes["unit"]["l_um"], pmos)
    except (CheckError, SizesError, KitError) as err:
        print(f"FAIL layout rules: {err}")
        return 1

    rows = rows_of(units)
    print(f"{cell}: {len(units)} ladder units in {len(rows)} rows, "
          f"{sum(u.dummy for u in units)} of them dummies")
    for rule in ("end_dummy", "guard_ring", "nwell_ring"):
        rule_faults = [f for f in faults if f.startswith(rule + ":")]
        print(f"{'FAIL' if rule_faults else 'PASS'} {rule}")
        for f in rule_faults:
            print(f"  {f}")
    if faults:
        print(f"FAIL layout rules: {len(faults)} faults")
        return 1
    print("PASS layout rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
