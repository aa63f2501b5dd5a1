"""The one table of widths and spacings that the layout generators and the router use.

Drawn rule values are read by name from the technology file that the kit's own KLayout PCell
code reads (its techParams, in um), and lengths here are in nm. Each of the project's own
choices is held to the kit's rules it must meet, and a missing rule or a choice below its rule
stops with KitError.
"""
import json
import math
from functools import lru_cache

from weave_ladder.common import kit

# name: (key in the technology file, rule)
KIT_RULES = {
    # contacts and first metal
    "cont": ("Cnt_a", "Cnt.a: Cont width"),
    "cont_space": ("Cnt_b", "Cnt.b: Cont space"),
    "act_enc_cont": ("Cnt_c", "Cnt.c: Activ enclosure of Cont"),
    "poly_enc_cont": ("Cnt_d", "Cnt.d: GatPoly enclosure of Cont"),
    "polycont_to_act": ("Cnt_e", "Cnt.e: Cont on GatPoly space to Activ"),
    "poly_to_act": ("Gat_d", "Gat.d: GatPoly space to Activ"),
    "act_space": ("Act_b", "Act.b: Activ space"),
    "m1_width": ("M1_a", "M1.a: Metal1 width"),
    "m1_space": ("M1_b", "M1.b: Metal1 space"),
    "m1_space_wide": ("M1_e", "M1.e: Metal1 space beside a wide line"),
    "m1_endcap_cont": ("M1_c1", "M1.c1: Metal1 endcap enclosure of Cont"),
    # vias and upper metals
    "via1": ("V1_a", "V1.a: Via1 width"),
    "via": ("Vn_a", "V2.a, V3.a: Via2 and Via3 width"),
    "via1_space": ("V1_b", "V1.b: Via1 space"),
    "via_space": ("Vn_b", "V2.b, V3.b: Via2 and Via3 space"),
    "via1_array_space": ("V1_b1", "V1.b1: Via1 space in large arrays"),
    "via_array_space": ("Vn_b1", "V2.b1, V3.b1: via space in large arrays"),
    "m1_endcap_via": ("V1_c1", "V1.c1: Metal1 endcap enclosure of Via1"),
    "mx_endcap_via": ("Vn_c1", "Mn.c1, Vn.c1: Metal2..4 endcap enclosure of a via"),
    "mx_width": ("Mn_a", "M2.a, M3.a, M4.a: Metal2/3/4 width"),
    "mx_space": ("Mn_b", "M2.b, M3.b, M4.b: Metal2/3/4 space"),
    "mx_space_wide": ("Mn_e", "M2.e, M3.e, M4.e: Metal2/3/4 space beside a wide line"),
    "mx_wide_above": ("Mn_e_w", "M2.e, M3.e, M4.e: width above which a line is wide"),
    "mx_min_area": ("Mn_d", "M2.d, M3.d, M4.d: Metal2/3/4 area (um2; nm2 here)"),
    # implants and wells
    "psd_enc_act": ("pSD_c1", "pSD.c1: pSD enclosure of P+Activ"),
    "ptap_cont_psd": ("Cnt_g2", "Cnt.g2: Cont on a substrate tie, pSD enclosure"),
    "psd_to_ngate": ("pSD_j", "pSD.j: pSD space to an NFET gate"),
    "psd_to_nact": ("pSD_d", "pSD.d: pSD space to unrelated N+Activ"),
    "psd_to_nact_nwell": ("pSD_d1", "pSD.d1: pSD space to N+Activ in NWell"),
    "nwell_enc_pact": ("NW_c", "NW.c: NWell enclosure of P+Activ"),
    "nwell_enc_ntie": ("NW_e", "NW.e: NWell enclosure of an NWell tie"),
    "nwell_to_nact": ("NW_d", "NW.d: NWell space to external N+Activ"),
    "nwell_to_ptie": ("NW_f", "NW.f: NWell space to a substrate tie"),
    "latchup_tie": ("LU_a", "LU.a, LU.b: any Activ within this of its well or substrate tie"),
}

# given in um2
AREA_RULES = ("mx_min_area",)

# name: (value in nm, the KIT_RULES it must meet)
# out and dump are 3 um wide because their IR drop is a ratio error. A Metal1 pad under a Via1
# is 0.19 um plus 0.06 um on each side.
CHOICES = {
    "psd_enc_ptap": (100, ("psd_enc_act", "ptap_cont_psd")),
    "wire": (300, ("mx_width",)),
    "wide_wire": (1000, ("mx_width",)),
    "out_wire": (3000, ("mx_width",)),
    "pad_m1": (310, ("m1_width",)),
    "pad_m2": (300, ("mx_width",)),
}

GRID_NM = 5


def tech_file():
    """The kit's technology file that its KLayout PCell code reads."""
    return kit.klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


@lru_cache(maxsize=None)
def tech_params():
    """{rule name: value} of the kit's technology file; a missing or garbled file: KitError."""
    path = tech_file()
    if not path.is_file():
        raise kit.KitError(f"no technology file in the kit: {path}")
    try:
        params = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError, TypeError) as err:
        raise kit.KitError(f"the kit's technology file {path} can't be read: {err}") from None
    if not isinstance(params, dict):
        raise kit.KitError(f"the kit's technology file {path} holds no techParams table")
    return params


def kit_value(key, params=None):
    """The kit's value of rule `key` in the file's unit, '0.15u' read as um; KitError if it is
    missing or not a positive finite number."""
    params = tech_params() if params is None else params
    if key not in params:
        raise kit.KitError(f"rule {key} is not in the kit's technology file")
    value = params[key]
    if isinstance(value, str) and value.endswith("u"):
        value = value[:-1]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise kit.KitError(f"rule {key} of the kit's technology file is not a number: "
                           f"{params[key]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise kit.KitError(f"rule {key} of the kit's technology file is not a positive "
                           f"number: {params[key]!r}")
    return value


@lru_cache(maxsize=None)
def _kit_rules_nm():
    out = {}
    for name, (key, _rule) in KIT_RULES.items():
        scale = 1e6 if name in AREA_RULES else 1e3
        out[name] = int(round(kit_value(key) * scale))
    for name, (value, needs) in CHOICES.items():
        for need in needs:
            if value < out[need]:
                raise kit.KitError(f"the project's {name} = {value} nm is below the kit's "
                                   f"{KIT_RULES[need][1]} ({out[need]} nm)")
    return out


def rule(name):
    """The value of one rule or choice in nm; an unknown name is an error."""
    if name in CHOICES:
        # checks every choice against the kit's rules
        _kit_rules_nm()
        return CHOICES[name][0]
    if name not in KIT_RULES:
        raise KeyError(f"no rule '{name}' in the layout rules table")
    return _kit_rules_nm()[name]


# drawn widths and pads
WIRE_NM = CHOICES["wire"][0]
WIDE_WIRE_NM = CHOICES["wide_wire"][0]
OUT_WIRE_NM = CHOICES["out_wire"][0]
PAD_M1_NM = CHOICES["pad_m1"][0]
PAD_M2_NM = CHOICES["pad_m2"][0]


def snap(value_nm):
    """Round a coordinate to the kit's drawing grid."""
    return int(GRID_NM * round(value_nm / GRID_NM))


def space_for(width_a_nm, width_b_nm, layer):
    """Spacing between two lines on Metal2, 3 or 4, by the wider one (M2.e, M3.e, M4.e)."""
    if layer not in ("Metal2", "Metal3", "Metal4"):
        raise KeyError(f"no spacing rule for layer {layer} in the router")
    if max(width_a_nm, width_b_nm) > rule("mx_wide_above"):
        return rule("mx_space_wide")
    return rule("mx_space")
