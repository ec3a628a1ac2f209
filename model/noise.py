"""Single-sideband noise figure of the mixer, an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure
is built from small-signal .noise runs. The input stage's differential output current noise
at each sideband f_n = |n f_lo + f_if| reaches the IF weighted by the squared Fourier
coefficient |c_n|^2 of the quad's switching function. The quad, loads and IF buffer add the
mean of their output noise at 150 MHz over static LO phases. The noise of the LO drive and
the cyclostationary correlation of the quad's own noise are not modelled.
"""

import math

from .simulate import ModelError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def source_density(source_ohm=50.0):
    """EMF noise power density of the source resistor at 290 K, in V^2/Hz."""
    return 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm


def output_noise(switching, transimpedance, stage_noise, source_noise, quad_noise):
    """IF output noise density in V^2/Hz.

    switching: {n: c_n}; stage_noise and source_noise: {n: A^2/Hz} of differential branch
    current at sideband n from the input stage and from the source; quad_noise: output V^2/Hz
    of the quad, loads and buffer, already averaged over the LO phases.
    """
    missing = (set(switching) ^ set(stage_noise)) | (set(switching) ^ set(source_noise))
    if missing:
        raise ModelError(f"sidebands {sorted(missing)} lack a coefficient or a density")
    converted = sum(abs(switching[n]) ** 2 * (stage_noise[n] + source_noise[n]) for n in switching)
    total = abs(transimpedance) ** 2 * converted + quad_noise
    if not (math.isfinite(total) and total > 0) or quad_noise < 0:
        raise ModelError("the output noise is not a positive number")
    return total


def noise_figure_db(switching, transimpedance, stage_noise, source_noise, quad_noise, signal=(1,)):
    """Noise figure against the source noise of the signal sidebands; (1,) gives single sideband."""
    total = output_noise(switching, transimpedance, stage_noise, source_noise, quad_noise)
    wanted = abs(transimpedance) ** 2 * sum(abs(switching[n]) ** 2 * source_noise[n] for n in signal)
    if not wanted > 0:
        raise ModelError("the signal sidebands carry no source noise")
    return 10 * math.log10(total / wanted)


def noise_shares(switching, transimpedance, stage_noise, source_noise, quad_noise):
    """Fractions of the IF output noise from the input stage, the source and the quad side."""
    total = output_noise(switching, transimpedance, stage_noise, source_noise, quad_noise)
    scale = abs(transimpedance) ** 2 / total
    return {
        "stage": scale * sum(abs(switching[n]) ** 2 * stage_noise[n] for n in switching),
        "source": scale * sum(abs(switching[n]) ** 2 * source_noise[n] for n in switching),
        "quad": quad_noise / total,
    }
