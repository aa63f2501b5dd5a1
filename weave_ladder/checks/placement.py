"""Common-centroid placement of a ladder DAC, read from its GDS (weave-ladder architecture,
section 7; design review DR-08).

Run: python3 -m weave_ladder.checks.placement [--design dac6] [--root .] [--gds PATH]
[--schematic PATH] [--cell NAME]; defaults: the cell named in designs/DESIGN/sizes.toml,
build/gds/CELL.gds and build/netlist/CELL.spice.

1. The GDS is extracted (weave_ladder.checks.extract). A unit is a gate (GatPoly over Activ)
   of an NMOS that is not a shorted dummy; a dummy has gate, source and drain on one net.
2. The schematic netlist is read with klayout.db's SPICE reader, its X...sg13_lv_nmos/pmos
   lines as MOS4 devices. Layout and schematic are compared with klayout.db's NetlistComparer,
   parallel devices combined, and the layout's anonymous nets take the names of the schematic
   nets they match. A unit belongs to the one schematic device with its gate net and its
   source and drain nets (either way round). A unit of a driver device is no ladder unit; a
   unit that matches no device, or more than one, fails with its place. The NMOS bulk is not
   compared (the extraction has no substrate net); signoff's lvs checks it.
3. The array centre is the centre of the bounding box of all ladder units' gates; the pitch is
   the most frequent x distance between neighbouring units of a row (units whose gate centres
   share one y; on a tie, the smaller distance). Each ladder element (one schematic device,
   weave_ladder.ladder.ladder_elements) must have as many units as the schematic's m, and its
   centroid (the mean of its units' gate centres) must lie within a tenth of the pitch of the
   centre, as a Euclidean distance.

It prints one line per element, then PASS or FAIL; on failure each fault on its own line, and
the exit code is 1. A missing, empty or garbled GDS or netlist, a missing cell, a ladder with no
units and a layout that does not match the schematic all fail; none of them is a pass.
"""
import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from weave_ladder import ladder
from weave_ladder.checks.extract import CheckError, extract, gate_box, terminal_nets
from weave_ladder.args import Parser, UsageError
from weave_ladder.kit import KitError
from weave_ladder.sizes import SizesError, load_sizes

LIMIT_PITCH = 0.1                     # an element's centroid within a tenth of the pitch
MODELS = {"SG13_LV_NMOS": "NMOS", "SG13_LV_PMOS": "PMOS"}


# -- the geometry: pure functions of unit positions ------------------------------------------

@dataclass(frozen=True)
class Unit:
    element: str     # the ladder element (schematic device) the unit belongs to
    box: tuple       # its gate's bounding box (left, bottom, right, top) in nm

    @property
    def x(self):
        return (self.box[0] + self.box[2]) / 2

    @property
    def y(self):
        return (self.box[1] + self.box[3]) / 2


@dataclass(frozen=True)
class Offset:
    units: int
    dx_nm: float     # centroid minus array centre
    dy_nm: float
    offset_nm: float


@dataclass(frozen=True)
class Judgement:
    centre: tuple    # (x, y) nm
    pitch_nm: int
    offsets: dict    # element -> Offset
    faults: list


def _um(v_nm):
    return f"{v_nm / 1000 + 0.0:.3f}"


def array_centre(units):
    """Centre (x, y) in nm of the bounding box of all units' gates."""
    if not units:
        raise CheckError("no ladder units")
    left = min(u.box[0] for u in units)
    bottom = min(u.box[1] for u in units)
    right = max(u.box[2] for u in units)
    top = max(u.box[3] for u in units)
    return (left + right) / 2, (bottom + top) / 2


def unit_pitch(units):
    """The most frequent x distance (nm) between neighbouring units of a row; a row is the
    units whose gate centres share one y. On a tie, the smaller distance."""
    rows = {}
    for u in units:
        rows.setdefault(u.box[1] + u.box[3], []).append(u.box[0] + u.box[2])
    steps = Counter()
    for xs2 in rows.values():
        xs2.sort()
        steps.update((b - a) / 2 for a, b in zip(xs2, xs2[1:]))
    steps.pop(0.0, None)
    if not steps:
        raise CheckError("no row holds two ladder units side by side, so there is no pitch")
    most = max(steps.values())
    return min(d for d, n in steps.items() if n == most)


def element_offsets(units, centre):
    """{element: Offset} of each element's centroid from `centre`."""
    groups = {}
    for u in units:
        groups.setdefault(u.element, []).append(u)
    out = {}
    for name, us in groups.items():
        dx = sum(u.x for u in us) / len(us) - centre[0]
        dy = sum(u.y for u in us) / len(us) - centre[1]
        out[name] = Offset(len(us), dx, dy, (dx * dx + dy * dy) ** 0.5)
    return out


def centroid_faults(offsets, pitch_nm):
    """A message for each element whose centroid lies more than pitch / 10 from the centre."""
    limit = LIMIT_PITCH * pitch_nm
    return [f"{name}: centroid {_um(o.offset_nm)} um = {o.offset_nm / pitch_nm:.3f} pitch from "
            f"the array centre (dx = {_um(o.dx_nm)} um, dy = {_um(o.dy_nm)} um), over the limit "
            f"of {_um(limit)} um"
            for name, o in offsets.items() if o.offset_nm > limit]


def count_faults(units, want_m):
    """A message for each element of `want_m` ({element: m}) whose unit count differs."""
    got = Counter(u.element for u in units)
    faults = []
    for name, m in want_m.items():
        if got[name] == 0:
            faults.append(f"{name}: no unit in the layout (m = {m} in the schematic)")
        elif got[name] != m:
            faults.append(f"{name}: {got[name]} units in the layout, m = {m} in the schematic")
    faults += [f"{name}: {n} units in the layout of no schematic ladder element"
               for name, n in got.items() if name not in want_m]
    return faults


def judge(units, want_m):
    """Centre, pitch, offsets and faults of units placed as `units` (pure: no GDS); the
    elements in the order of want_m ({element: m}), then any others by name."""
    centre = array_centre(units)
    pitch = unit_pitch(units)
    order = {name: i for i, name in enumerate(want_m)}
    offsets = dict(sorted(element_offsets(units, centre).items(),
                          key=lambda kv: (order.get(kv[0], len(order)), kv[0])))
    return Judgement(centre, pitch, offsets,
                     count_faults(units, want_m) + centroid_faults(offsets, pitch))


# -- the schematic ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SchDevice:
    name: str        # upper case, without the X (the reader's name)
    kind: str        # NMOS or PMOS
    drain: str
    gate: str
    source: str
    m: int


class _MosDelegate(db.NetlistSpiceReaderDelegate):
    """Turns X... sg13_lv_nmos / sg13_lv_pmos lines into MOS4 devices of W = w x m (um)."""

    def __init__(self):
        super().__init__()
        self.devices = []

    def wants_subcircuit(self, name):
        return name.upper() in MODELS

    def element(self, circuit, el, name, model, value, nets, params):
        if el != "X" or model.upper() not in MODELS:
            return super().element(circuit, el, name, model, value, nets, params)
        kind = MODELS[model.upper()]
        if len(nets) != 4 or "W" not in params or "L" not in params:
            self.error(f"{name}: a MOS needs four nets, w and l")
        netlist = circuit.netlist()
        cls = netlist.device_class_by_name(kind)
        if cls is None:
            cls = db.DeviceClassMOS4Transistor()
            cls.name = kind
            netlist.add(cls)
        m = params.get("M", 1.0)
        dev = circuit.create_device(cls, name)
        for term, net in zip(("D", "G", "S", "B"), nets):
            if term == "B" and kind == "NMOS":
                continue     # the layout's extraction has no substrate net to compare
            dev.connect_terminal(term, net)
        dev.set_parameter("W", round(params["W"] * 1e6 * m, 6))
        dev.set_parameter("L", round(params["L"] * 1e6, 6))
        self.devices.append(SchDevice(name.upper(), kind, nets[0].name.upper(),
                                      nets[1].name.upper(), nets[2].name.upper(), round(m)))
        return True


def read_schematic(path, cell):
    """(netlist, {device name: SchDevice}) of the cell's subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic netlist {path}")
    delegate = _MosDelegate()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(delegate))
    except RuntimeError as err:
        raise CheckError(f"can't read {path} as a SPICE netlist: {err}") from None
    if netlist.circuit_by_name(cell) is None:
        raise CheckError(f"{path} has no subcircuit {cell}")
    for circuit in list(netlist.each_circuit()):
        if circuit.name.upper() != cell.upper():
            netlist.remove(circuit)
    return netlist, {d.name: d for d in delegate.devices}


# -- the layout ------------------------------------------------------------------------------

@dataclass
class Candidate:
    """An NMOS of the layout that is not a shorted dummy: a ladder unit or a driver."""
    name: str        # the extraction's device name, for messages
    box: tuple       # gate bounding box (nm)
    nets: dict       # 'G', 'S', 'D' -> layout net name


def _place(box):
    return f"the NMOS at ({_um((box[0] + box[2]) / 2)}, {_um((box[1] + box[3]) / 2)}) um"


def layout_candidates(extracted):
    """The NMOS that are not shorted dummies; the dummies are removed from the netlist."""
    found = []
    for dev in list(extracted.circuit.each_device()):
        if dev.device_class().name != "NMOS":
            continue
        nets = terminal_nets(dev)
        if nets["G"] is not None and nets["G"] == nets["S"] == nets["D"]:
            extracted.circuit.remove_device(dev)
            continue
        b = gate_box(extracted, dev)
        found.append(Candidate(dev.expanded_name(), (b.left, b.bottom, b.right, b.top),
                               {t: nets[t] for t in ("G", "S", "D")}))
    if not found:
        raise CheckError(f"no ladder units: cell {extracted.top.name} holds no NMOS that is not "
                         f"a shorted dummy")
    return found


def net_names(extracted, schematic):
    """Compare layout and schematic (parallel devices combined): (matched, {layout net name:
    schematic net name}) for the nets the comparer paired. A pair is taken whatever its status:
    where the compare fails, a paired net still names the units' element in the messages, and
    the failed compare is a fault of its own."""
    names = [n.expanded_name() for n in extracted.circuit.each_net()]
    if len(names) != len(set(names)):
        raise CheckError("the extraction names two nets alike; nets can't be traced")
    layout = extracted.circuit.netlist()
    layout.make_top_level_pins()
    layout.combine_devices()
    schematic.combine_devices()
    xref = db.NetlistCrossReference()
    matched = db.NetlistComparer().compare(layout, schematic, xref)
    out = {}
    for pair in xref.each_circuit_pair():
        for net in xref.each_net_pair(pair):
            if net.first() is not None and net.second() is not None:
                out[net.first().expanded_name()] = net.second().name.upper()
    return matched, out


def trace(candidates, layout_to_sch, sch_devices, element_of):
    """(ladder units, faults): each candidate's schematic device by its gate net and its source
    and drain nets (either way round). element_of maps a schematic device name to its ladder
    element's name; a candidate of another device (a driver) is no ladder unit."""
    index = {}
    for d in sch_devices.values():
        if d.kind == "NMOS":
            index.setdefault((d.gate, frozenset((d.source, d.drain))), []).append(d.name)
    units, faults = [], []
    for c in candidates:
        nets = {t: layout_to_sch.get(n) for t, n in c.nets.items()}
        if None in nets.values():
            lost = [f"{t} = {c.nets[t]}" for t in ("G", "S", "D") if nets[t] is None]
            faults.append(f"{_place(c.box)} ({c.name}): "
                          + (f"net {lost[0]} matches" if len(lost) == 1 else
                             f"nets {', '.join(lost)} match") + " no schematic net")
            continue
        hits = index.get((nets["G"], frozenset((nets["S"], nets["D"]))), [])
        if len(hits) != 1:
            which = "no schematic device" if not hits else \
                f"{len(hits)} schematic devices ({', '.join(sorted(hits))}), not one"
            faults.append(f"{_place(c.box)} ({c.name}): gate {nets['G'].lower()}, source and "
                          f"drain {nets['S'].lower()} and {nets['D'].lower()} match {which}")
        elif hits[0] in element_of:
            units.append(Unit(element_of[hits[0]], c.box))
    return units, faults


# -- the check -------------------------------------------------------------------------------

def check(gds, schematic, cell, sizes):
    """(Judgement, faults); raises CheckError where an input can't be read or no ladder
    unit is found."""
    extracted = extract(gds, cell)
    sch_netlist, sch_devices = read_schematic(schematic, cell)
    element_of = {e.name.upper(): e.name for e in ladder.ladder_elements(sizes)}
    faults = [f"{name}: no device X{name} in the schematic {schematic}"
              for key, name in element_of.items() if key not in sch_devices]
    want_m = {name: sch_devices[key].m for key, name in element_of.items() if key in sch_devices}
    candidates = layout_candidates(extracted)
    matched, layout_to_sch = net_names(extracted, sch_netlist)
    if not matched:
        faults.append(f"the layout of {cell} does not match its schematic (devices and nets, "
                      f"parallel devices combined); signoff's lvs tells where")
    units, trace_faults = trace(candidates, layout_to_sch, sch_devices, element_of)
    faults += trace_faults
    if not units:
        raise CheckError(f"no ladder units traced to the schematic's ladder elements in {cell}"
                         + "".join(f"\n  {f}" for f in faults))
    result = judge(units, want_m)
    return result, faults + result.faults


def report(result, order):
    """Lines for the elements in `order`, after the centre and the pitch."""
    p = result.pitch_nm
    lines = [f"ladder_units = {sum(o.units for o in result.offsets.values())}",
             f"centre_um = ({_um(result.centre[0])}, {_um(result.centre[1])})",
             f"pitch_um = {_um(p)}",
             f"limit_um = {_um(LIMIT_PITCH * p)}"]
    for name in order:
        o = result.offsets.get(name)
        if o is None:
            lines.append(f"{name}: units = 0")
            continue
        lines.append(f"{name}: units = {o.units}, offset_um = {_um(o.offset_nm)}, "
                     f"offset_pitch = {o.offset_nm / p + 0.0:.3f}")
    return lines


def main(argv=None):
    parser = Parser(prog="weave_ladder.checks.placement", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--design", default="dac6")
    parser.add_argument("--root", default=".", help="the project's root (default: here)")
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default: build/netlist/CELL.spice")
    parser.add_argument("--cell", help="default: the cell named in the sizes file")
    try:
        args = parser.parse_args(argv)
    except UsageError as err:
        print(str(err), file=sys.stderr)
        return 2
    root = Path(args.root)
    try:
        sizes = load_sizes(root / "designs" / args.design / "sizes.toml")
        cell = args.cell or sizes["cell"]["name"]
        gds = args.gds or str(root / "build" / "gds" / f"{cell}.gds")
        schematic = args.schematic or str(root / "build" / "netlist" / f"{cell}.spice")
        print(f"placement: cell {cell} of {gds}, schematic {schematic}")
        result, faults = check(gds, schematic, cell, sizes)
    except (CheckError, SizesError, KitError) as err:
        print(f"FAIL placement: {err}")
        return 1
    for line in report(result, [e.name for e in ladder.ladder_elements(sizes)]):
        print(line)
    if faults:
        for f in faults:
            print(f"FAIL placement: {f}")
        print("FAIL")
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
