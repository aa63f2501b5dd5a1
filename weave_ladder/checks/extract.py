"""Devices and nets of a GDS, extracted with klayout.db on the kit's layers."""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from weave_ladder.common import kit


class CheckError(RuntimeError):
    """A check that can't run or finds a fault; the message says which and where."""


@dataclass
class Extracted:
    """`circuit` is the flattened top circuit, `regions` the merged layers of the flat layout
    (nm) by name, and `layers` the extraction's derived layers (for probe_net)."""
    layout: db.Layout
    top: db.Cell
    l2n: db.LayoutToNetlist
    circuit: db.Circuit
    regions: dict
    layers: dict = None


DBU_UM = 0.001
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

    # Another database unit is refused because the checks count positions in nm.
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise CheckError(f"{path} has a database unit of {layout.dbu:g} um, not the kit's "
                         f"{DBU_UM:g} um (1 nm), in which the checks count")
    top = layout.cell(cell_name)
    if top is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, top


def flat_region(layout, top, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def extract(gds_path, cell_name):
    """Extract devices and nets of `cell_name` in the GDS; returns an Extracted."""
    layout, top = read_gds(gds_path, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    # drawn and label layers
    drawn = {}
    for name in DRAWN:
        drawn[name] = l2n.make_layer(layout.layer(*kit.layer(f"{name}.drawing")), name)
    texts = {}
    for name in TEXTS:
        texts[name] = l2n.make_text_layer(layout.layer(*kit.layer(f"{name}.text")),
                                          f"{name}_text")

    # devices as the kit draws its thin-oxide MOS
    activ, poly, psd, nwell = drawn["Activ"], drawn["GatPoly"], drawn["pSD"], drawn["NWell"]
    gate = activ & poly
    nsd = activ - psd - nwell - poly
    psd_sd = (activ & psd & nwell) - poly
    ntap = (activ - psd) & nwell
    ptap = (activ & psd) - nwell
    pwell = l2n.make_polygon_layer(layout.layer(), "pwell")   # substrate, not drawn
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": nsd, "G": gate - psd - nwell, "P": poly, "W": pwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": psd_sd, "G": gate & psd & nwell, "P": poly, "W": nwell})

    # connectivity up to Metal4
    stack = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    for layer in [nsd, psd_sd, ntap, ptap, poly, nwell, pwell] + [drawn[n] for n in stack]:
        l2n.connect(layer)
    for layer in (nsd, psd_sd, ntap, ptap, poly):
        l2n.connect(layer, drawn["Cont"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    l2n.connect(ntap, nwell)
    for name, text_layer in texts.items():
        l2n.connect(drawn[name], text_layer)

    # flat netlist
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
    for terminal in device.device_class().terminal_definitions():
        net = device.net_for_terminal(terminal.id())
        out[terminal.name] = net.expanded_name() if net is not None else None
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
