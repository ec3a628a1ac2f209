"""Odd compression polynomials of the two stages, their cascade, IIP3 and input P1dB.

A stage is the memoryless polynomial y = a1 x + a3 x^3 + a5 x^5 of a tone's peak amplitude.
Its single-tone fundamental is a1 X + 3/4 a3 X^3 + 5/8 a5 X^5, which is what the transients
measure, and its two-tone third-order products are 3/4 a3 X^3 for tones of peak X each.
Input amplitudes are peak EMF of the 50 ohm source, and powers are available power, as in
the compression bench.
"""

import math

import numpy as np

from benches import measure

from .simulate import ModelError

SOURCE_OHM = 50.0


def fundamental_share(order):
    """Fundamental of cos^n for odd n."""
    if order < 1 or order % 2 == 0:
        raise ModelError(f"order {order} is not odd")
    return math.comb(order, (order - 1) // 2) / 2 ** (order - 1)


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


def weak_prefix(loss_db, limit_db):
    """The lowest powers, up to the last before the compression first reaches limit_db."""
    loss_db = np.asarray(loss_db, dtype=float)
    if not np.all(np.isfinite(loss_db)):
        raise ModelError("a compression is not finite")
    return np.cumprod(loss_db > -limit_db).astype(bool)


def fit_polynomial(amplitudes, fundamentals, orders=(1, 3, 5), tolerance_db=0.05):
    """Coefficients {order: a} fitted to the fundamental against input amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=float)
    if amplitudes.shape != fundamentals.shape or len(amplitudes) < len(orders) + 1:
        raise ModelError(f"a fit of {len(orders)} coefficients needs more amplitudes than that")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(fundamentals))):
        raise ModelError("an amplitude or fundamental is not finite")
    if np.any(amplitudes <= 0) or np.any(fundamentals <= 0):
        raise ModelError("amplitudes and fundamentals must be positive")
    if len(np.unique(amplitudes)) != len(amplitudes):
        raise ModelError("an amplitude is repeated")
    gains = fundamentals / amplitudes

    # fitted against amplitude over the largest one, so that the columns are of one size
    scale = amplitudes.max()
    basis = np.column_stack([fundamental_share(order) * (amplitudes / scale) ** (order - 1)
                             for order in orders])
    solution, _, rank, _ = np.linalg.lstsq(basis, gains, rcond=None)
    if rank < len(orders):
        raise ModelError("the amplitudes do not determine the polynomial")
    polynomial = {order: value / scale ** (order - 1) for order, value in zip(orders, solution)}
    error_db = np.max(np.abs(20 * np.log10(np.abs(basis @ solution / gains))))
    if not error_db <= tolerance_db:
        raise ModelError(f"the polynomial misses a measured gain by {error_db:.3f} dB")
    return polynomial


def cascade(first, conversion, second):
    """Linear and cubic coefficient of the first stage, a linear conversion, then the second stage."""
    for stage in (first, second):
        if 1 not in stage or 3 not in stage:
            raise ModelError("a stage needs a linear and a cubic coefficient")
    linear = second[1] * conversion * first[1]
    cubic = second[1] * conversion * first[3] + second[3] * (conversion * first[1]) ** 3
    return linear, cubic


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
