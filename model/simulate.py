"""Block decks of the model, run through ngspice in the sign-off's run folder."""

import os
import re
import string
import subprocess

import numpy as np

from benches import measure

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

# ngspice often exits 0 after a failed analysis, so its log is read as well. A singular matrix
# before gmin stepping is normal here, and an operating point that fell back to a transient
# one can leave the bias metastable, so it fails the run.
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|iteration limit|too many iterations"
                     r"|transient op|no such vector|unable to find|could not find", re.IGNORECASE)


class ModelError(Exception):
    pass


class DeckTemplate(string.Template):
    delimiter = "@"


def spice_number(value):
    return f"{value:.10g}"


class Simulator:
    def __init__(self, folder, header, netlist):
        for path in (header, netlist):
            if not path or not os.path.isfile(path):
                raise ModelError(f"no simulation input {path!r}")
        self.folder = folder
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)

    def render(self, deck, values):
        with open(os.path.join(DECKS, deck)) as handle:
            template = DeckTemplate(handle.read())
        values = dict(values, header=self.header, netlist=self.netlist, decks=DECKS)
        try:
            return template.substitute(values)
        except (KeyError, ValueError) as error:
            raise ModelError(f"{deck}: no value for {error}") from None

    def run(self, deck, name, outputs, **values):
        """Runs one deck and returns the waveforms of each output file, keyed by file name."""
        text = self.render(deck, {key: spice_number(value) if isinstance(value, float) else value
                                  for key, value in values.items()})
        path = os.path.join(self.folder, f"model_{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        for output in outputs:
            target = os.path.join(self.folder, output)
            if os.path.exists(target):
                os.remove(target)
        log_path = os.path.join(self.folder, f"model_{name}.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        with open(log_path, errors="replace") as log:
            for line in log:
                if FAILURE.search(line):
                    raise ModelError(f"{name}: {line.strip()} (see {log_path})")
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode} (see {log_path})")
        waves = {}
        for output in outputs:
            try:
                waves[output] = measure.read_raw(os.path.join(self.folder, output))
            except measure.MeasureError as error:
                raise ModelError(f"{name}: {error}") from None
        return waves


def trace(waves, name):
    try:
        return measure.trace(waves, name)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def value_at(waves, name):
    """The single point of an .ac or .noise run."""
    values = trace(waves, name)
    if len(values) != 1:
        raise ModelError(f"{name} holds {len(values)} points, not one")
    return values[0]


def phasor(waves, values, frequency):
    """Complex peak amplitude of one line of a transient quantity over its whole periods."""
    try:
        return measure.phasor(trace(waves, "time"), values, frequency)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def noise_density(waves):
    """Output noise power density of a .noise point, in V^2/Hz, after every device's share is checked."""
    for key, values in waves.items():
        if key.startswith("onoise") and not np.all(np.isfinite(values)):
            raise ModelError(f"{key} is not finite, as a device with negative noise gives")
    density = value_at(waves, "onoise_spectrum")
    if not density > 0:
        raise ModelError("the output noise is not positive")
    return float(density) ** 2

