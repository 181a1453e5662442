# ==============================================================================
# ota.py - symmetrical OTA equations of the gm/ID method
# ==============================================================================
#
# Angular frequencies are in rad/s, conductances in S, capacitances in F.

import cmath
import math

# The OTA paper's output devices M6 (pmos) and M8 (nmos) are xm5 and xm8 in
# the ota subcircuit; its mirror diode M4 and its node 1 are xm3 and d1, its
# nmos diode M7 and node 2 are xm7 and d6.

# B is held to the usual range when the flow checks this OTA. The equations
# take any ratio, because the paper's own example sizes B at 2.04.
RATIO_RANGE = (0.5, 2.0)


def mirror_ratio(w_out, l_out, w_diode, l_diode):
    """B = (W/L)6 / (W/L)4, equation (4)."""
    return (w_out / l_out) / (w_diode / l_diode)


def check_ratio(b):
    low, high = RATIO_RANGE
    if not low <= b <= high:
        raise ValueError(f"mirror ratio B = {b:.3g} is outside {low:g} to {high:g}")
    return b


# ------------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------------

def dc_gain(b, gm1, gds6, gds8):
    """A0 = B gm1 / (gds6 + gds8), equation (2)."""
    return b * gm1 / (gds6 + gds8)


def early_voltage(vea6, vea8):
    """The two output devices' Early voltages in parallel."""
    return vea6 * vea8 / (vea6 + vea8)


def dc_gain_from_early(vea, gm_id1):
    """A0 = Vea (gm/ID)1, the second form of equation (2)."""
    return vea * gm_id1


def gain_bandwidth(b, gm1, cl):
    """GBW = B gm1 / (2 pi CL) in Hz, equation (3)."""
    return b * gm1 / (2 * math.pi * cl)


def pair_current(gbw, cl, b, gm_id1):
    """Id1 = 2 pi CL GBW / (B (gm/ID)1), equation (3) solved for the current."""
    return 2 * math.pi * cl * gbw / (b * gm_id1)


# ------------------------------------------------------------------------------
# Parasitic poles
# ------------------------------------------------------------------------------

def mirror_pole(gm4, c1):
    """p-mirror pole gm4 / C1, equation (5)."""
    return gm4 / c1


def doublet(gm7, c2, output_zero=math.inf):
    """n-mirror pole gm7 / C2 and its zero an octave above, equation (8).

    Only half the signal passes the n-mirror, so a zero of its output device
    (signed, negative in the right half-plane) moves the doublet's zero to
    2 p2 / (1 + p2 / z); with none it stays at 2 p2."""
    pole = gm7 / c2
    return pole, 2 * pole / (1 + pole / output_zero)


def feedforward_zero(gm, cdg):
    """Right half-plane zero -gm / Cdg of a mirror output device.

    The gate-to-drain transcapacitance of the charge model feeds current
    past the gate; the L = 4 um nmos mirror brings it within a few times
    the crossover."""
    return -gm / cdg


def beta(pole, crossover):
    """How far a pole lies beyond the crossover, equations (6) and (9)."""
    return pole / crossover


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def phase_margin(crossover, mirror, doublet_pole, doublet_zero=None, replica=(),
                 miller_zero=math.inf, mirror_zero=math.inf):
    """Phase margin in degrees at the crossover (rad/s).

    The three arctangents of the OTA paper's section IV.B, with a dominant
    pole far below the crossover, then the terms of this loop: the replica
    stage's poles beyond its dominant one, the Miller zero and the p-mirror
    output's feedforward zero. Zeros are signed, positive in the left
    half-plane, where they add phase. A replica pole may be complex (a pair
    is given as both members); a real one p costs atan(wT / p)."""
    if doublet_zero is None:
        doublet_zero = 2 * doublet_pole
    degrees = 90.0
    degrees -= math.degrees(math.atan(crossover / mirror))
    degrees -= math.degrees(math.atan(crossover / doublet_pole))
    degrees += math.degrees(math.atan(crossover / doublet_zero))
    for pole in replica:
        degrees -= math.degrees(cmath.phase(1 + 1j * crossover / pole))
    degrees += math.degrees(math.atan(crossover / miller_zero))
    degrees += math.degrees(math.atan(crossover / mirror_zero))
    return degrees


def miller_zero(cc, gm_p, rz):
    """Zero of the Miller branch, 1 / (Cc (Rz - 1/gm_p)); positive in the left half-plane."""
    offset = rz - 1 / gm_p
    if offset == 0:
        return math.inf
    return 1 / (cc * offset)
