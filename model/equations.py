# ==============================================================================
# equations.py - ring frequency, swing error and jitter equations
# ==============================================================================

import math

STAGES = 4


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def frequency(delay, stages=STAGES):
    """f = 1 / (2 N td)."""
    if not delay > 0:
        raise ModelError(f"stage delay {delay} s is not positive")
    return 1 / (2 * stages * delay)


def period(delay, stages=STAGES):
    """T = 2 N td."""
    return 1 / frequency(delay, stages)


def mean_delay(plain, loaded, stages=STAGES):
    """Mean stage delay of a ring whose last stage also drives the buffer."""
    return ((stages - 1) * plain + loaded) / stages


def error_pct(model, reference):
    """Signed error of the model against the reference, in % of the reference."""
    if not reference > 0:
        raise ModelError(f"reference frequency {reference} is not positive")
    return 100 * (model - reference) / reference


def relative_gain(low, mid, high, span):
    """Kvco / f = (f_high - f_low) / (span f_mid), per volt of control."""
    if not mid > 0:
        raise ModelError(f"mid-control frequency {mid} is not positive")
    if not span > 0:
        raise ModelError(f"control span {span} V is not positive")
    return (high - low) / (span * mid)


def charge_delay(capacitance, swing, current):
    """td = C V / I, the first guess before any stage has been simulated."""
    if not current > 0:
        raise ModelError(f"tail current {current} A is not positive")
    return capacitance * swing / current


# ------------------------------------------------------------------------------
# Swing error
# ------------------------------------------------------------------------------

def gain_db(ratio):
    if not ratio > 0:
        raise ModelError(f"gain {ratio} is not positive")
    return 20 * math.log10(ratio)


def systematic_error(output, balanced, gain):
    """vlow - vref = (vbp - vbal) / A0, the OTA output's excursion from its balanced level."""
    if not gain > 0:
        raise ModelError(f"OTA gain {gain} is not positive")
    return (output - balanced) / gain


def swing_error(systematic, sigma, spread=3):
    """Systematic error plus or minus spread sigma, whichever is larger, sign kept."""
    if sigma < 0:
        raise ModelError(f"offset sigma {sigma} is negative")
    high, low = systematic + spread * sigma, systematic - spread * sigma
    return high if abs(high) >= abs(low) else low


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def delay_sigma(noise, slope):
    """sigma_td = vn / |dv/dt|, the output noise moved along the edge."""
    if noise < 0:
        raise ModelError(f"noise {noise} V is negative")
    if slope == 0:
        raise ModelError("edge slope is zero")
    return noise / abs(slope)


def period_jitter(sigma, stages=STAGES):
    """sigma_T = sqrt(2 N) sigma_td, independent noise at each of 2 N crossings."""
    if sigma < 0:
        raise ModelError(f"delay sigma {sigma} s is negative")
    return math.sqrt(2 * stages) * sigma
