"""Two-tone coefficients of the input stage and of the conversion, their cascade, IIP3 and P1dB.

A stage is y = a1 x + a3 x^3 of the tones' phasors. The coefficients are complex, because the
quad converts with the LO's phase and the stages' memory turns the products. Two tones x1 and
x2 give the products 3/4 a3 x1^2 x2* at 2 f1 - f2 and 3/4 a3 x2^2 x1* at 2 f2 - f1. Input
amplitudes are peak EMF of the 50 ohm source, and powers are available power per tone.
"""

import cmath
import math

import numpy as np

from benches import measure

from .simulate import ModelError

SOURCE_OHM = 50.0


def emf_from_dbm(dbm, source_ohm=SOURCE_OHM):
    return np.sqrt(8 * source_ohm * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def dbm_from_emf(emf, source_ohm=SOURCE_OHM):
    if not emf > 0:
        raise ModelError("an amplitude must be positive")
    return 10 * math.log10(emf ** 2 / (8 * source_ohm) / 1e-3)


def conversion_gain_db(transconductance, switching, transimpedance):
    """RF pin voltage to IF load voltage: the branch current, its share at the IF, then the load."""
    gain = abs(transconductance) * abs(switching) * abs(transimpedance)
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError("the conversion gain is not a positive number")
    return 20 * math.log10(gain)


def two_tone_coefficients(inputs, outputs):
    """Linear and cubic coefficients of a stage from one two-tone run.

    inputs and outputs map 1 and 2 to the phasors of the two tones, and the outputs map
    "lower" and "upper" to those of the products at 2 f1 - f2 and 2 f2 - f1. A stage
    y = a1 x + a3 x^3 gives 3/4 a3 x1^2 x2* at the lower product, so the cubic is read from
    the product itself, with the fifth-order share of that level, rather than from a
    single tone's compression. Returns ({1: a1, 2: a1}, {"lower": a3, "upper": a3}).
    """
    for side in (1, 2):
        if not (inputs.get(side) and outputs.get(side)):
            raise ModelError("a tone is missing at the input or output of a stage")
    for side in ("lower", "upper"):
        if not outputs.get(side):
            raise ModelError(f"no {side} third-order product")
    values = list(inputs.values()) + list(outputs.values())
    if not all(cmath.isfinite(value) for value in values):
        raise ModelError("a two-tone phasor is not finite")
    linear = {side: outputs[side] / inputs[side] for side in (1, 2)}
    cubic = {"lower": outputs["lower"] / (0.75 * inputs[1] ** 2 * inputs[2].conjugate()),
             "upper": outputs["upper"] / (0.75 * inputs[2] ** 2 * inputs[1].conjugate())}
    return linear, cubic


def two_tone_cascade(first, second, second_at_products):
    """Linear and cubic coefficients of two stages in cascade, each side of the two tones.

    first and second are (linear, cubic) of two_tone_coefficients. second_at_products maps
    "lower" and "upper" to the second stage's linear coefficient at each product's frequency,
    which carries the first stage's products. Returns ({1: t1, 2: t1}, {"lower": t3, "upper": t3}).
    """
    (a1, a3), (b1, b3) = first, second
    linear = {side: b1[side] * a1[side] for side in (1, 2)}
    cubic = {"lower": second_at_products["lower"] * a3["lower"] + b3["lower"] * a1[1] ** 2 * a1[2].conjugate(),
             "upper": second_at_products["upper"] * a3["upper"] + b3["upper"] * a1[2] ** 2 * a1[1].conjugate()}
    return linear, cubic


def two_tone_iip3_dbm(linear, cubic, source_ohm=SOURCE_OHM):
    """Intercept of the worse product against the mean fundamental, in dBm available per tone."""
    fundamental = math.sqrt(abs(linear[1]) * abs(linear[2]))
    return iip3_dbm(fundamental, max(abs(cubic["lower"]), abs(cubic["upper"])), source_ohm)


def iip3_dbm(linear, cubic, source_ohm=SOURCE_OHM):
    """Input third-order intercept in dBm of available power."""
    if cubic == 0 or linear == 0 or not (math.isfinite(linear) and math.isfinite(cubic)):
        raise ModelError("no third-order coefficient to intercept")
    emf = math.sqrt(4 / 3 * abs(linear / cubic))
    return dbm_from_emf(emf, source_ohm)


def compression_dbm(powers, loss_db, drop=1.0):
    """Input power where the gain has fallen drop dB below that of the lowest power."""
    try:
        return measure.compression_point(powers, loss_db, drop)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
