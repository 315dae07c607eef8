"""Design equations of the shunt-series tail loop."""

import math

import numpy as np

# half of the tail current is sensed, in one side's mirror
BETA = 0.5


def parallel(*resistances):
    """Resistances in parallel."""
    if any(r <= 0 for r in resistances):
        raise ValueError("resistances must be positive")
    return 1.0 / sum(1.0 / r for r in resistances)


def current_amp_gain(gm_s, ro_1, ro_m2):
    """A = gMs (ro1 || roM2): current gain from the gate node into the tail device.

    ro1 and roM2 are the output resistances at the gate node of Ms, the k partner
    pulling it down and the k Iref device pulling it up.
    """
    return gm_s * parallel(ro_1, ro_m2)


def loop_gain(a, k, beta=BETA):
    """T = beta k A at DC: the 1:k partner and the sensed half scale the amplifier's gain."""
    return beta * k * a


def output_resistance(r_f, a, ro, k, beta=BETA):
    """Rof = Rf + (1 + beta k A) ro, seen at the drain of Ms.

    The paper's form has (1 + A) because its loop gain is A. Here the loop gain is
    beta k A, and that product is what multiplies ro.
    """
    return r_f + (1.0 + loop_gain(a, k, beta)) * ro


def tail_current(i_ref):
    """Itail = 2 Iref.

    The 1:1 feedback copy reads one half of the tail, with IB subtracted, and the
    loop settles where that half equals Iref. The requirements word it as Iref at
    twice the tail, which a 1:1 copy of one half cannot give.
    """
    return 2.0 * i_ref


def loop_response(frequency, t0, dominant, poles=(), zeros=()):
    """T(f) with a dominant pole and the other poles and zeros inside the loop (Hz)."""
    s = 1j * np.asarray(frequency, dtype=float)
    response = t0 / (1 + s / dominant)
    for pole in poles:
        response = response / (1 + s / pole)
    for zero in zeros:
        response = response * (1 + s / zero)
    return response


def crossover(t0, dominant, poles=(), zeros=()):
    """Frequency where |T| falls to 1, and the phase margin there (deg)."""
    if t0 <= 1:
        raise ValueError(f"loop gain {t0:.3g} never crosses 1")
    low, high = dominant, dominant * t0 * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_response(middle, t0, dominant, poles, zeros)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)

    # sum the phase of each factor, so that a lag past 180 deg gives a negative margin
    phase = -math.degrees(math.atan(frequency / dominant)) - extra_lag(frequency, poles, zeros)
    return frequency, 180.0 + phase


def extra_lag(frequency, poles=(), zeros=()):
    """Phase lag (deg) of the non-dominant poles and zeros at one frequency."""
    lag = sum(math.degrees(math.atan(frequency / p)) for p in poles)
    lag -= sum(math.degrees(math.atan(frequency / z)) for z in zeros)
    return lag


def tail_admittance(frequency, ro, c_s, t):
    """Y(f) = (1/ro + j 2 pi f Cs) / (1 + T(f)), at the tail node."""
    return (1.0 / ro + 2j * math.pi * np.asarray(frequency) * c_s) / (1 + t)


def drain_feedthrough(frequency, gm, c_gd, r_gate, dominant):
    """Current of Ms per volt on its drain through its own Cgd into the gate node.

    The gate node is the loop's dominant pole, r_gate against the capacitance there,
    so above that pole the divider Cgd / C(gate) acts as a conductance gm Cgd / C(gate).
    """
    omega = 2j * math.pi * np.asarray(frequency)
    return gm * omega * c_gd * r_gate / (1 + np.asarray(frequency) * 1j / dominant)


def drain_admittance(frequency, ro, c_db, feedthrough, t):
    """Admittance into the drain of Ms with the loop closed: (1/ro + j 2 pi f Cdb + the Cgd
    feedthrough) / (1 + T)."""
    return (1.0 / ro + 2j * math.pi * np.asarray(frequency) * c_db + feedthrough) / (1 + t)


def common_mode_current(frequency, ro, c_node, c_drain, feedthrough, follow, t):
    """Common-mode current into a pair's drains per volt of VCM, complex.

    The tail node follows VCM by `follow` into ro, c_node and Ms's Cgd feedthrough, and
    the pair's Cgd (c_drain, both halves) injects into the drains. The loop senses the
    drain current wherever it comes from, so it divides all of it by 1 + T(f).
    """
    omega = 2j * math.pi * np.asarray(frequency)
    return (follow * (1.0 / ro + omega * c_node + feedthrough) + omega * c_drain) / (1 + t)


def source_capacitance(c_sb_pair, c_sb_switch, c_db_tail, c_wiring=0.0):
    """Cs: what the tail node charges under common mode.

    Gate and source of an input device move together, so Cgs carries no
    common-mode current and is left out.
    """
    return c_sb_pair + c_sb_switch + c_db_tail + c_wiring


def matched_cmrr_db(gm_total, epsilon, admittance):
    """Matched-source CMRR = Gm / (epsilon |Y| / 2), in dB."""
    return 20 * math.log10(gm_total / (epsilon * abs(admittance) / 2))


def pole(conductance, capacitance):
    """Pole of a node, in Hz."""
    if conductance <= 0 or capacitance <= 0:
        raise ValueError("a pole needs positive conductance and capacitance")
    return conductance / (2 * math.pi * capacitance)


def cascode_resistance(gm, gmb, ro, r_source):
    """Resistance into a cascode's drain: ro + Rs + (gm + gmb) ro Rs."""
    if ro <= 0 or r_source <= 0:
        raise ValueError("resistances must be positive")
    return ro + r_source + (gm + gmb) * ro * r_source


def dc_gain(gm, r_out):
    """A0 = Gm Rout."""
    return gm * r_out


def unity_gain_frequency(gm, c_load, c_out):
    """UGB = Gm / (2 pi (CL + Cout)), in Hz."""
    if c_load + c_out <= 0:
        raise ValueError("the output needs a positive capacitance")
    return gm / (2 * math.pi * (c_load + c_out))


def mirror_doublet(frequency, poles, loop=0.0):
    """Gm(f) / Gm of a pair whose one half reaches the output through a mirror.

    The mirror path H has the poles given (Hz). Without a tail loop the two halves
    add as (1 + H) / 2, a pole-zero doublet. A loop that senses the mirrored half
    with loop gain T(f) holds that half's current, and leaves 1 - (1 - H) / (2 (1 + T)).
    """
    s = 1j * np.asarray(frequency, dtype=float)
    mirror = 1.0
    for pole in poles:
        mirror = mirror / (1 + s / pole)
    return 1 - (1 - mirror) / (2 * (1 + loop))


def follower_margin(lags):
    """Phase margin (deg) of a one-pole follower: 90 deg less the other lags at the UGB."""
    return 90.0 - sum(lags)
