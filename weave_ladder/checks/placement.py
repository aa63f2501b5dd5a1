"""Common-centroid placement of a ladder DAC, read from its GDS (weave-ladder architecture,
section 7; design review DR-08)."""
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from weave_ladder.checks.extract import CheckError, extract, gate_box, terminal_nets
from weave_ladder.common.args import Parser, UsageError
from weave_ladder.common.kit import KitError
from weave_ladder.common.sizes import SizesError, load_sizes
from weave_ladder.divider import ladder

LIMIT_PITCH = 0.1
MODELS = {"SG13_LV_NMOS": "NMOS", "SG13_LV_PMOS": "PMOS"}


# unit geometry

@dataclass(frozen=True)
class Unit:
    """A ladder unit: its element (the schematic device it belongs to) and its gate's bounding
    box (left, bottom, right, top) in nm."""
    element: str
    box: tuple

    @property
    def x(self):
        return (self.box[0] + self.box[2]) / 2

    @property
    def y(self):
        return (self.box[1] + self.box[3]) / 2


@dataclass(frozen=True)
class Offset:
    """An element's centroid minus the array centre."""
    units: int
    dx_nm: float
    dy_nm: float
    offset_nm: float


@dataclass(frozen=True)
class Judgement:
    """The array centre (x, y) in nm, the pitch, {element: Offset} and the faults."""
    centre: tuple
    pitch_nm: int
    offsets: dict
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
    # doubled centres keep the sums whole
    rows = {}
    for u in units:
        rows.setdefault(u.box[1] + u.box[3], []).append(u.box[0] + u.box[2])
    steps = Counter()
    for doubled_x in rows.values():
        doubled_x.sort()
        steps.update((b - a) / 2 for a, b in zip(doubled_x, doubled_x[1:]))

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
    for name, members in groups.items():
        dx = sum(u.x for u in members) / len(members) - centre[0]
        dy = sum(u.y for u in members) / len(members) - centre[1]
        out[name] = Offset(len(members), dx, dy, (dx * dx + dy * dy) ** 0.5)
    return out


def centroid_faults(offsets, pitch_nm):
    """A message for each element whose centroid lies more than LIMIT_PITCH pitches from the
    centre, as a Euclidean distance."""
    limit = LIMIT_PITCH * pitch_nm
    return [f"{name}: centroid {_um(offset.offset_nm)} um = {offset.offset_nm / pitch_nm:.3f} "
            f"pitch from the array centre (dx = {_um(offset.dx_nm)} um, dy = "
            f"{_um(offset.dy_nm)} um), over the limit of {_um(limit)} um"
            for name, offset in offsets.items() if offset.offset_nm > limit]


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
                          key=lambda item: (order.get(item[0], len(order)), item[0])))
    return Judgement(centre, pitch, offsets,
                     count_faults(units, want_m) + centroid_faults(offsets, pitch))


# schematic

@dataclass(frozen=True)
class SchDevice:
    """A schematic MOS by the reader's name (upper case, without the X)."""
    name: str
    kind: str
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
        device_class = netlist.device_class_by_name(kind)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = kind
            netlist.add(device_class)

        m = params.get("M", 1.0)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            # The extraction has no substrate net, so the NMOS bulk is left out here. Signoff's
            # lvs checks it.
            if terminal == "B" and kind == "NMOS":
                continue
            device.connect_terminal(terminal, net)
        device.set_parameter("W", round(params["W"] * 1e6 * m, 6))
        device.set_parameter("L", round(params["L"] * 1e6, 6))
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


# layout

@dataclass
class Candidate:
    """An NMOS of the layout that is not a shorted dummy (a ladder unit or a driver): the
    extraction's name, the gate's bounding box in nm and {'G', 'S', 'D': layout net name}."""
    name: str
    box: tuple
    nets: dict


def _place(box):
    return f"the NMOS at ({_um((box[0] + box[2]) / 2)}, {_um((box[1] + box[3]) / 2)}) um"


def layout_candidates(extracted):
    """The NMOS that are not shorted dummies (gate, source and drain on one net); the dummies
    are removed from the netlist."""
    found = []
    for device in list(extracted.circuit.each_device()):
        if device.device_class().name != "NMOS":
            continue
        nets = terminal_nets(device)
        if nets["G"] is not None and nets["G"] == nets["S"] == nets["D"]:
            extracted.circuit.remove_device(device)
            continue
        gate = gate_box(extracted, device)
        found.append(Candidate(device.expanded_name(),
                               (gate.left, gate.bottom, gate.right, gate.top),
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
    for device in sch_devices.values():
        if device.kind == "NMOS":
            key = (device.gate, frozenset((device.source, device.drain)))
            index.setdefault(key, []).append(device.name)

    units, faults = [], []
    for candidate in candidates:
        place = f"{_place(candidate.box)} ({candidate.name})"
        nets = {t: layout_to_sch.get(n) for t, n in candidate.nets.items()}
        if None in nets.values():
            lost = [f"{t} = {candidate.nets[t]}" for t in ("G", "S", "D") if nets[t] is None]
            faults.append(f"{place}: "
                          + (f"net {lost[0]} matches" if len(lost) == 1 else
                             f"nets {', '.join(lost)} match") + " no schematic net")
            continue
        hits = index.get((nets["G"], frozenset((nets["S"], nets["D"]))), [])
        if len(hits) != 1:
            which = "no schematic device" if not hits else \
                f"{len(hits)} schematic devices ({', '.join(sorted(hits))}), not one"
            faults.append(f"{place}: gate {nets['G'].lower()}, source and "
                          f"drain {nets['S'].lower()} and {nets['D'].lower()} match {which}")
        elif hits[0] in element_of:
            units.append(Unit(element_of[hits[0]], candidate.box))
    return units, faults


# check and report

def check(gds, schematic, cell, sizes):
    """(Judgement, faults); raises CheckError where an input can't be read or no ladder
    unit is found. Each ladder element must have as many units as its m in the schematic."""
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
    pitch = result.pitch_nm
    lines = [f"ladder_units = {sum(o.units for o in result.offsets.values())}",
             f"centre_um = ({_um(result.centre[0])}, {_um(result.centre[1])})",
             f"pitch_um = {_um(pitch)}",
             f"limit_um = {_um(LIMIT_PITCH * pitch)}"]
    for name in order:
        offset = result.offsets.get(name)
        if offset is None:
            lines.append(f"{name}: units = 0")
            continue
        lines.append(f"{name}: units = {offset.units}, offset_um = {_um(offset.offset_nm)}, "
                     f"offset_pitch = {offset.offset_nm / pitch + 0.0:.3f}")
    return lines


def main(argv=None):
    parser = Parser(prog="weave_ladder.checks.placement",
                    description="Check the common-centroid placement of a ladder DAC in its "
                                "GDS: each element's centroid within a tenth of the unit pitch "
                                "of the array centre. Prints one line per element, then PASS or "
                                "FAIL (exit 1).")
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
