"""Devices and nets of a GDS, extracted with klayout.db's LayoutToNetlist on the kit's layers.

The project's layout checks read the GDS through this, not the generator's intent. Layers come
from the kit's layer table (weave_ladder.kit, read from the kit under $PDK_ROOT). Device
recognition, as the kit draws its thin-oxide devices:
    NMOS: GatPoly over Activ outside pSD and NWell; source and drain: the rest of that Activ
    PMOS: GatPoly over Activ inside pSD and NWell
    n+ well tie: Activ in NWell outside pSD; p+ substrate tie: Activ in pSD outside NWell
Conduction: diffusion and poly through Cont to Metal1, Via1 .. Via3 up to Metal4; a well tie
joins its NWell. Net names come from the labels on Metal1 .. Metal4 in the top cell.
The checks count positions in database units as nm, so a GDS whose database unit is not the
kit's 1 nm is refused, as are a missing, cut or garbled file and a missing cell.
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from weave_ladder import kit


class CheckError(RuntimeError):
    """A check that can't run or finds a fault; the message says which and where."""


@dataclass
class Extracted:
    layout: db.Layout
    top: db.Cell
    l2n: db.LayoutToNetlist
    circuit: db.Circuit        # the top circuit, flattened
    regions: dict              # name -> db.Region of the flat layout (nm)
    layers: dict = None        # name -> the extraction's layer (for probe_net): ptap, ntap


DBU_UM = 0.001      # the kit's database unit: the checks count positions in it as nm
DRAWN = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2",
         "Metal3", "Via3", "Metal4"]
TEXTS = ["Metal1", "Metal2", "Metal3", "Metal4"]


def read_gds(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"can't read {path} as GDS: {err}") from None
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise CheckError(f"{path} has a database unit of {layout.dbu:g} um, not the kit's "
                         f"{DBU_UM:g} um (1 nm), in which the checks count")
    top = layout.cell(cell_name)
    if top is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, top


def flat_region(layout, top, name):
    ln, dt = kit.layer(name)
    li = layout.find_layer(ln, dt)
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def extract(gds_path, cell_name):
    """Extract devices and nets of `cell_name` in the GDS; returns an Extracted."""
    layout, top = read_gds(gds_path, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    lay = {}

    def drawn(name):
        ln, dt = kit.layer(f"{name}.drawing")
        lay[name] = l2n.make_layer(layout.layer(ln, dt), name)
        return lay[name]

    for name in DRAWN:
        drawn(name)
    texts = {}
    for name in TEXTS:
        ln, dt = kit.layer(f"{name}.text")
        texts[name] = l2n.make_text_layer(layout.layer(ln, dt), f"{name}_text")
    activ, poly, psd, nwell = lay["Activ"], lay["GatPoly"], lay["pSD"], lay["NWell"]
    gate = activ & poly
    nsd = activ - psd - nwell - poly
    psd_sd = (activ & psd & nwell) - poly
    ntap = (activ - psd) & nwell
    ptap = (activ & psd) - nwell
    pwell = l2n.make_polygon_layer(layout.layer(), "pwell")   # the substrate: not drawn
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": nsd, "G": gate - psd - nwell, "P": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": psd_sd, "G": gate & psd & nwell, "P": poly, "W": nwell})
    conductors = [nsd, psd_sd, ntap, ptap, poly, nwell, pwell] + \
        [lay[n] for n in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")]
    for layer in conductors:
        l2n.connect(layer)
    for a in (nsd, psd_sd, ntap, ptap, poly):
        l2n.connect(a, lay["Cont"])
    stack = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    for a, b in zip(stack, stack[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(ntap, nwell)
    for name, t in texts.items():
        l2n.connect(lay[name], t)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit {top.name} after extraction")
    regions = {name: flat_region(layout, top, f"{name}.drawing") for name in DRAWN}
    layers = {"ptap": ptap, "ntap": ntap, "nsd": nsd, "psd_sd": psd_sd}
    for name, layer in layers.items():
        regions[name] = layer.merged()
    return Extracted(layout, top, l2n, circuit, regions, layers)


def terminal_nets(device):
    """{'S': net name, 'G': ..., 'D': ..., 'B': ...} of an extracted MOS device."""
    out = {}
    for t in device.device_class().terminal_definitions():
        net = device.net_for_terminal(t.id())
        out[t.name] = net.expanded_name() if net is not None else None
    return out


def gate_regions(extracted):
    """Gate areas (GatPoly over Activ) of the flat layout, one polygon a gate."""
    if "_gates" not in extracted.regions:
        extracted.regions["_gates"] = extracted.regions["Activ"] & extracted.regions["GatPoly"]
    return extracted.regions["_gates"]


def gate_box(extracted, device):
    """Bounding box (nm, top cell coordinates) of the gate that a device stands on: the gate
    polygon under the device's position (the extractor places a MOS device at its gate)."""
    dbu = extracted.layout.dbu
    x = round(device.trans.disp.x / dbu)
    y = round(device.trans.disp.y / dbu)
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    hit = gate_regions(extracted).interacting(probe)
    if hit.count() != 1:
        raise CheckError(f"device {device.expanded_name()} at ({x / 1000:.3f}, {y / 1000:.3f}) um "
                         f"stands on {hit.count()} gates, not one")
    return hit.bbox()
