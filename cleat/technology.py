# IHP SG13G2 technology

from dataclasses import dataclass

KIT = "ihp-sg13g2"
GRID_NM = 5


@dataclass(frozen=True)
class Rule:
    value_um: float
    name: str

    @property
    def nm(self):
        return round(self.value_um * 1000)

    @property
    def nm2(self):
        return round(self.value_um * 1000 * 1000)


# Rule values from "SG13G2 Open Source Layout Rules"
RULES = {
    "active_width": Rule(0.15, "Act.a"),
    "active_space": Rule(0.21, "Act.b"),
    "active_over_gate": Rule(0.23, "Act.c"),
    "gate_length": Rule(0.13, "Gat.a"),
    "poly_space": Rule(0.18, "Gat.b"),
    "poly_over_active": Rule(0.18, "Gat.c"),
    "poly_to_active": Rule(0.07, "Gat.d"),
    "contact_size": Rule(0.16, "Cnt.a"),
    "contact_space": Rule(0.18, "Cnt.b"),
    "active_around_contact": Rule(0.07, "Cnt.c"),
    "poly_around_contact": Rule(0.07, "Cnt.d"),
    "poly_contact_to_active": Rule(0.14, "Cnt.e"),
    "contact_to_gate": Rule(0.11, "Cnt.f"),
    "metal1_width": Rule(0.16, "M1.a"),
    "metal1_space": Rule(0.18, "M1.b"),
    "metal1_end_over_contact": Rule(0.05, "M1.c1"),
    "metal1_area": Rule(0.09, "M1.d"),
    "via_size": Rule(0.19, "V1.a"),
    "via_space": Rule(0.22, "V1.b"),
    "metal_end_over_via": Rule(0.05, "V1.c1"),
    "metal_width": Rule(0.20, "Mn.a"),
    "metal_space": Rule(0.21, "Mn.b"),
    "metal_area": Rule(0.144, "Mn.d"),
    "nwell_width": Rule(0.62, "NW.a"),
    "nwell_around_pdiff": Rule(0.31, "NW.c"),
    "ndiff_to_nwell": Rule(0.31, "NW.d"),
    "nwell_around_ntap": Rule(0.24, "NW.e"),
    "ptap_to_nwell": Rule(0.24, "NW.f"),
    "tap_to_gate": Rule(0.30, "pSD.j"),
    "tap_reach": Rule(20.0, "LU.b"),
    "wide_metal_space": Rule(0.24, "Mn.e"),
    "mim_width": Rule(1.14, "Mim.a"),
    "mim_space": Rule(0.60, "Mim.b"),
    "metal5_around_mim": Rule(0.60, "Mim.c"),
    "mim_around_vmim": Rule(0.36, "Mim.d"),
    "topmetal1_to_mim": Rule(0.60, "Mim.e"),
    "mim_area": Rule(1.3, "Mim.f"),
    "topvia1_size": Rule(0.42, "TV1.a"),
    "metal5_around_topvia1": Rule(0.10, "TV1.c"),
    "topmetal1_around_topvia1": Rule(0.42, "TV1.d"),
    "topmetal1_width": Rule(1.64, "TM1.a"),
    "topmetal1_space": Rule(1.64, "TM1.b"),
    "topvia2_size": Rule(0.90, "TV2.a"),
    "topmetal1_around_topvia2": Rule(0.50, "TV2.c"),
    "topmetal2_around_topvia2": Rule(0.50, "TV2.d"),
    "topmetal2_width": Rule(2.00, "TM2.a"),
    "topmetal2_space": Rule(2.00, "TM2.b"),
}

# Rules that only the kit's Magic deck states, kept with its wording
MAGIC_RULES = {
    # Vmim contact of Magic: TV1.a plus twice MIM.d, which Magic's output fills with cuts
    "mimcc_width": Rule(1.14, "Magic: MiM contact width (TV1.a + 2 * MIM.d)"),
    "mim_around_mimcc": Rule(0.20, "Magic: cap_surround of the kit's cap_cmim"),
    "via4_to_mim": Rule(0.81, "Magic: Via4 cannot contact MiM cap bottom plate (MIM.i)"),
    "topvia1_to_mimcc": Rule(1.17, "Magic: MiM cap contact to TopVia1 spacing (MIM.c + MIM.d + M5.b)"),
}

# Magic draws vias one grid step larger on each side than the cut (V1.a plus 2 Vn.c)
MAGIC_VIA_NM = 200


def rule(key):
    if key in MAGIC_RULES:
        return MAGIC_RULES[key].nm
    return RULES[key].nm


def area_rule(key):
    return RULES[key].nm2


def rule_name(key):
    return RULES[key].name


# Magic layer names by device kind
MOS_LAYERS = {
    "nmos": {
        "diffusion": "ndiff",
        "diffusion_contact": "ndc",
        "gate": "nfet",
        "tie": "psd",
        "tie_contact": "psc",
        "well": None,
        "model": "sg13_lv_nmos",
        "off_rail": "VSS",
    },
    "pmos": {
        "diffusion": "pdiff",
        "diffusion_contact": "pdc",
        "gate": "pfet",
        "tie": "nsd",
        "tie_contact": "nsc",
        "well": "nwell",
        "model": "sg13_lv_pmos",
        "off_rail": "VDD",
    },
}

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

METALS = ["m1", "m2", "m3", "m4", "m5", "m6", "m7"]
VIAS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4",
        ("m5", "m6"): "via5", ("m6", "m7"): "via6"}

# Magic's names for the MIM, its Vmim contact, TopMetal1 and TopMetal2, and the top vias
MIM_LAYERS = {"mim": "mimcap", "contact": "mimcc", "top_metal1": "m6", "top_metal2": "m7",
              "top_via1": "via5", "top_via2": "via6"}


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported: Cleat draws for {KIT} only")
    return name


def kind_of_model(model):
    if model not in MODELS:
        raise KitError(f"model '{model}' is not a device Cleat draws (expected one of {', '.join(MODELS)})")
    return MODELS[model]
