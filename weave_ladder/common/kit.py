"""Facts of IHP SG13G2, read from the kit under $PDK_ROOT."""
import os
import re
import sys
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit, or a part of it the tool needs, is not where it should be."""


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; weave-ladder knows {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"no kit {kit} under PDK_ROOT ({root})")
    return root


def klayout_tech(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layer_table(kit=KIT):
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer properties file."""
    lyp = klayout_tech(kit) / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"no layer properties file in the kit: {lyp}")

    text = lyp.read_text()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>",
                                   text):
        layer, dtype = source.split("/")
        table[name.strip()] = (int(layer), int(dtype))
    if "Metal1.drawing" not in table:
        raise KitError(f"the layer properties file {lyp} holds no Metal1.drawing layer")
    return table


def layer(name, kit=KIT):
    table = layer_table(kit)
    if name not in table:
        raise KitError(f"layer '{name}' is not in the kit's layer table")
    return table[name]


@lru_cache(maxsize=None)
def pcell_library(kit=KIT):
    """Load the kit's SG13_dev PCell library into the klayout module; returns its name."""
    tech = klayout_tech(kit)

    # PCell source folders on the path
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        path = str(tech / sub)
        if not (tech / sub).is_dir():
            raise KitError(f"the kit has no PCell folder {path}")
        if path not in sys.path:
            sys.path.insert(0, path)

    import shutil
    import tempfile

    import klayout.db  # the PCell library registers itself here

    # The kit's library writes preprocessed PCell modules to fixed names in the temporary
    # folder and deletes them again. We give each process a folder of its own to avoid a race
    # between builds that run side by side (signoff builds its fault copies at once).
    own_tmp = tempfile.mkdtemp(prefix="wl-pycell-")
    saved = tempfile.tempdir
    tempfile.tempdir = own_tmp
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(own_tmp, ignore_errors=True)

    if klayout.db.Library.library_by_name("SG13_dev") is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return "SG13_dev"
