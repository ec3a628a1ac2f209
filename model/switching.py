"""Switching function of the quad and its Fourier coefficients."""

import numpy as np

from .simulate import ModelError


def harmonic(samples, order):
    """Complex Fourier coefficient c_n of a waveform sampled uniformly over one whole period.

    The waveform is the sum over n of c_n exp(j n w t), so a cosine of unit peak gives 0.5 at
    orders 1 and -1, and a square wave between -1 and +1 gives 2/pi.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1 or len(samples) < 8:
        raise ModelError("a switching waveform needs at least 8 samples of one period")
    if not np.all(np.isfinite(samples)):
        raise ModelError("a switching sample is not finite")
    if 2 * abs(order) >= len(samples):
        raise ModelError(f"{len(samples)} samples cannot resolve order {order}")
    phase = 2 * np.pi * order * np.arange(len(samples)) / len(samples)
    return complex(np.mean(samples * np.exp(-1j * phase)))


def switching_function(transfer):
    """Static transfer over the LO period divided by its value with the quad fully switched.

    Returns the function and that full-switch transfer, the transimpedance of the loads and IF buffer.
    """
    transfer = np.asarray(transfer, dtype=complex)
    if len(transfer) == 0 or not np.all(np.isfinite(transfer)):
        raise ModelError("no finite static transfer")
    full = transfer[np.argmax(np.abs(transfer))]
    if abs(full) == 0:
        raise ModelError("the quad passes no current at any phase")
    function = transfer / full
    if np.min(function.real) > -0.5 or np.max(function.real) < 0.5:
        raise ModelError("the quad does not commutate over the LO period")
    return function, full
