"""The headroom of the gain cell's transconductor at every corner, from the sizing engine's own
DC operating point (weave_ladder/ota.py on the committed designs/gaincell/sizes.toml): each node
of the signal path and the saturation margin (V_DS - 2 / (gm/ID)) of the devices that meet there.
Prints a markdown table for the design notes (the gain cell's transconductor, section Headroom).

    python3 benches/ota_headroom.py
"""
import sys
import tomllib

from weave_ladder import comp, ota, project

# node: (devices whose margin the node sets: below it, above it)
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
    devs = {}
    for d in sizes["device"]:
        devs[d["name"]] = {"type": "n" if d["model"].endswith("nmos") else "p", "d": d["d"],
                           "g": d["g"], "s": d["s"], "w_um": d["w_um"], "l_um": d["l_um"],
                           "m": d["m"]}
    return devs, sizes


def main():
    root = project.project_root()
    spec = comp.load_spec(root / "specs" / "gaincell.toml")
    divider = comp.divider_of(spec)
    devs, _ = sized_devices(root)
    ops = {c: ota.solve(devs, c, comp.op_spec(spec, divider)) for c in spec["corners"]}
    print("| node | " + " | ".join(spec["corners"]) + " |")
    print("|---|" + "---|" * len(spec["corners"]))
    for label, below, above in NODES:
        node = label.split(",")[0]
        cells = []
        for c in spec["corners"]:
            op = ops[c]
            m = min(op.margin[n] for n in below + above)
            cells.append(f"{op.v[node]:.3f} V ({1e3 * m:+.0f} mV)")
        print(f"| {label} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
