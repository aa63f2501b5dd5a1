"""Headroom of the gain cell's transconductor at every corner, as a markdown table."""
import sys
import tomllib

from weave_ladder.common import project
from weave_ladder.gaincell import bias, specification
from weave_ladder.ota import topology

# node, the devices below it, the devices above it
NODES = [
    ("tail", ("M1", "M2"), ("MT",)),
    ("f1, f2", ("M3", "M4"), ("M5", "M6", "M1", "M2")),
    ("n1", ("M6",), ("M10", "M8")),
    ("a", ("MABN",), ("M11",)),
    ("b", ("M12",), ("MABN", "MABP")),
    ("fb, out", ("MCNF", "MONF"), ("MCPF", "MOPF")),
]


def sized_devices(root):
    sizes = tomllib.loads((root / "designs" / "gaincell" / "sizes.toml").read_text())
    devices = {}
    for d in sizes["device"]:
        devices[d["name"]] = {"type": "n" if d["model"].endswith("nmos") else "p", "d": d["d"],
                              "g": d["g"], "s": d["s"], "w_um": d["w_um"], "l_um": d["l_um"],
                              "m": d["m"]}
    return devices, sizes


def main():
    root = project.project_root()
    spec = specification.load_spec(root / "specs" / "gaincell.toml")
    divider = specification.divider_of(spec)
    devices, _ = sized_devices(root)
    ops = {c: topology.solve(devices, c, bias.op_spec(spec, divider)) for c in spec["corners"]}

    # node voltage and least margin
    print("| node | " + " | ".join(spec["corners"]) + " |")
    print("|---|" + "---|" * len(spec["corners"]))
    for label, below, above in NODES:
        node = label.split(",")[0]
        cells = []
        for c in spec["corners"]:
            op = ops[c]
            margin = min(op.margin[n] for n in below + above)
            cells.append(f"{op.v[node]:.3f} V ({1e3 * margin:+.0f} mV)")
        print(f"| {label} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
