# ==============================================================================
# size.py - OTA sizes from the gm/ID method
# ==============================================================================

import math

from flow import ota

# The OTA as designed at tt, 0.4 V control: the crossover target, Cc, B and
# each group's gm/ID, with the drain voltages of the operating point.
TARGET = {
    "gbw":      30e6,     # Hz, equation (3)
    "cl":       0.88e-12,
    "b":        1.0,
    "pair":     {"gm_id": 15, "vds": 0.5},
    "mirror_p": {"gm_id": 10, "vds": 0.6},
    "output_p": {"vds": 0.9},
    "mirror_n": {"gm_id": 16, "vds": 0.65},
}

# drawn widths of ota.spice, um
DRAWN = {"pair": 8, "mirror_p": 16, "output_p": 24, "mirror_n": 32}

# finger geometries the tables hold for each group
GEOMETRY = {
    "pair":     ("nfet_01v8", 2, 1),
    "mirror_p": ("pfet_01v8_lvt", 4, 1),
    "output_p": ("pfet_01v8_lvt", 4, 1.5),
    "mirror_n": ("nfet_01v8", 8, 4),
}


def size(tables, target=TARGET):
    """Widths, currents and the resulting gain, poles and margin of the OTA."""
    b = ota.check_ratio(target["b"])
    table = {group: tables[geometry] for group, geometry in GEOMETRY.items()}

    # input pair from the crossover
    gm1 = 2 * math.pi * target["gbw"] * target["cl"] / b
    id1 = ota.pair_current(target["gbw"], target["cl"], b, target["pair"]["gm_id"])
    w1 = id1 / table["pair"].density(target["pair"]["gm_id"], target["pair"]["vds"])

    # pmos mirror: diode at its gm/ID, output half at B times the diode's W/L
    density_p = table["mirror_p"].density(target["mirror_p"]["gm_id"], target["mirror_p"]["vds"])
    w3 = id1 / density_p
    l3, l5 = GEOMETRY["mirror_p"][2], GEOMETRY["output_p"][2]
    w5 = b * w3 * l5 / l3

    # nmos mirror carries B id1
    id7 = b * id1
    w7 = id7 / table["mirror_n"].density(target["mirror_n"]["gm_id"], target["mirror_n"]["vds"])

    # small signal at those densities
    pair = table["pair"].at(id1 / w1, target["pair"]["vds"])
    diode_p = table["mirror_p"].at(id1 / w3, target["mirror_p"]["vds"])
    output_p = table["output_p"].at(id7 / w5, target["output_p"]["vds"])
    mirror_n = table["mirror_n"].at(id7 / w7, target["mirror_n"]["vds"])
    gds5, gds8 = output_p.gds_id * id7, mirror_n.gds_id * id7
    a0 = ota.dc_gain(b, gm1, gds5, gds8)

    # parasitic poles, equations (5) and (8), with gate and drain capacitances
    c1 = (diode_p.cgg_w - diode_p.cdg_w) * w3 + output_p.cgg_w * w5 + pair.cdb_w * w1
    c2 = (mirror_n.cgg_w - mirror_n.cdg_w) * w7 + mirror_n.cgg_w * w7 + output_p.cdb_w * w5
    crossover = 2 * math.pi * target["gbw"]
    mirror = ota.mirror_pole(diode_p.gm_id * id1, c1)
    doublet_pole, doublet_zero = ota.doublet(mirror_n.gm_id * id7, c2)
    return {
        "pair_ua": id1 * 1e6, "pair_w_um": w1, "mirror_p_w_um": w3, "output_p_w_um": w5,
        "mirror_n_w_um": w7, "a0_db": 20 * math.log10(a0),
        "beta1": ota.beta(mirror, crossover), "beta2": ota.beta(doublet_pole, crossover),
        "pm_deg": ota.phase_margin(crossover, mirror, doublet_pole, doublet_zero),
    }
