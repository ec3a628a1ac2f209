"""Command bench of the model: block simulations at one corner, then gain, IIP3, P1dB and noise figure."""

import argparse
import math
import os
import sys

import numpy as np

from . import linearity, noise, switching
from .simulate import ModelError, Simulator, noise_density, phasor, trace, value_at

LO_FREQUENCY = 5e9
IF_FREQUENCY = 150e6
RF_FREQUENCY = LO_FREQUENCY + IF_FREQUENCY
SIDEBANDS = (1, -1, 3, -3, 5, -5)

LO_SETTLE = 2.5e-9
LO_STEP = 1e-12
PHASES = 32
NOISE_EVERY = 2

INPUT_SETTLE = 1e-9
INPUT_PERIODS = 4
INPUT_STEPS = 400

# the compression bench's powers that bracket P1dB at every corner (-12.2 to -9.6 dBm against the
# pin), under -30 dBm for the small-signal gain
COMPRESSION_POWERS = (-30, -14, -11, -8, -5)

# two tones 20 MHz apart at the transistor bench's lower level, over their 50 ns common period with the lo
TONE_OFFSETS = (140e6, 160e6)
TONE_DBM = -26
TONE_SETTLE = 5e-9
TONE_PERIOD = 50e-9

# the intercept is the figure that the step moves most, by about 0.02 dB from 1 ps to 2 ps
TONE_STEP = 2e-12

# lines of the branch currents that drive the conversion deck, as (m, n) of m f1 + n f2. The
# products 2 f1 - f2 and 2 f2 - f1 are left out, because the cascade carries them
TONE_LINES = ((1, 0), (0, 1), (-1, 1), (2, 0), (0, 2), (1, 1))
SINGLE_LINES = (1, 2)

# one tone at each power: 3 ns settling and the 20 ns common period of the rf, its second
# harmonic, the lo and the if
SINGLE_SETTLE = 3e-9
SINGLE_PERIOD = 20e-9

# compression is a ratio of if lines at one step, so a coarser step cancels in it
SINGLE_STEP = 4e-12


def sideband_frequency(order):
    return abs(order * LO_FREQUENCY + IF_FREQUENCY)


def sideband_label(order):
    return f"{'upper' if order > 0 else 'lower'}{abs(order)}"


# every deck starts from the chain's own solution, so that a starved or odd circuit that the
# whole chain solves still gets an operating point in a block deck

QUAD_BLOCKS = ("xquad", "xif")
QUAD_NODES = ("quad_a", "quad_b", "if_q_p", "if_q_n", "if_p", "if_n")
DRIVE_BLOCKS = ("xbias", "xlo") + QUAD_BLOCKS
DRIVE_NODES = QUAD_NODES + ("vb_cb", "vb_quad", "vb_lo", "lo_enable", "iref", "lo_p", "lo_n", "lo_q_p", "lo_q_n")
CHAIN_BLOCKS = DRIVE_BLOCKS + ("xinput",)
CHAIN_NODES = DRIVE_NODES + ("branch_a", "branch_b", "rf")


def node_voltages(waves, index=0):
    return {name: float(np.real(values[index])) for name, values in waves.items()
            if "#" not in name and name not in ("time", "frequency") and np.isfinite(values[index])}


def nodeset(voltages, blocks, nodes):
    """.nodeset lines for every node inside the given blocks and for the given top-level nodes."""
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(voltages.items())
             if name in nodes or name.split(".")[0] in blocks]
    if not any(name in nodes for name in voltages):
        raise ModelError("the chain's solution holds none of the nodes to start from")
    return "\n".join(lines)


# lo waveform at the quad bases

def lo_instants(simulator, lowgain, tag):
    period = 1 / LO_FREQUENCY
    runs = simulator.run("lo.sp", f"lo_{tag}", [f"lo_{tag}.raw", f"lo_op_{tag}.raw", f"lo_nodes_{tag}.raw"],
                         tag=tag, lowgain=lowgain, f_lo=LO_FREQUENCY, f_rf=RF_FREQUENCY, step=LO_STEP,
                         start=LO_SETTLE, stop=LO_SETTLE + period)
    waves = runs[f"lo_{tag}.raw"]
    time = trace(waves, "time")
    instants = LO_SETTLE + np.arange(PHASES) * period / PHASES
    base_p = np.interp(instants, time, trace(waves, "lo_q_p"))
    base_n = np.interp(instants, time, trace(waves, "lo_q_n"))
    operating = {
        "branch_a": float(np.mean(trace(waves, "vsense_a#branch")[:-1])),
        "branch_b": float(np.mean(trace(waves, "vsense_b#branch")[:-1])),
        "emitter": float(np.mean(trace(waves, "quad_a")[:-1] + trace(waves, "quad_b")[:-1]) / 2),
    }
    rest = runs[f"lo_op_{tag}.raw"]
    operating["rest"] = {name: float(np.real(trace(rest, f"vsense_{name}#branch")[0])) for name in ("a", "b")}
    if min(operating["branch_a"], operating["branch_b"]) <= 0:
        raise ModelError("a branch carries no current with the LO running")

    # the chain at rest, and at the first lo instant
    nodes = runs[f"lo_nodes_{tag}.raw"]
    first = int(np.argmin(np.abs(trace(nodes, "time") - instants[0])))
    starts = {"rest": node_voltages(runs[f"lo_op_{tag}.raw"]), "phase": node_voltages(nodes, first)}
    return base_p, base_n, operating, starts


# quad, loads and if buffer at static lo phases

def static_phases(simulator, lowgain, tag, base_p, base_n, operating, starts, with_noise):
    lines = []
    outputs = []
    for index, (high, low) in enumerate(zip(base_p, base_n)):
        lines += [f"alter vbase_p dc = {high:.6f}", f"alter vbase_n dc = {low:.6f}",
                  f"ac lin 1 {IF_FREQUENCY:g} {IF_FREQUENCY:g}",
                  f"write phase_{tag}_{index}.raw v(if_p) v(if_n)"]
        outputs.append(f"phase_{tag}_{index}.raw")
        if with_noise and index % NOISE_EVERY == 0:
            lines += [f"noise v(if_p,if_n) ibranch_a lin 1 {IF_FREQUENCY:g} {IF_FREQUENCY:g} 1",
                      f"write phase_noise_{tag}_{index}.raw"]
            outputs.append(f"phase_noise_{tag}_{index}.raw")
    waves = simulator.run("phases.sp", f"phases_{tag}", outputs, lowgain=lowgain, f_if=IF_FREQUENCY,
                          base_p=float(base_p[0]), base_n=float(base_n[0]), phases="\n".join(lines),
                          nodeset=nodeset(starts["phase"], QUAD_BLOCKS, QUAD_NODES), **operating)
    transfer = []
    densities = []
    for index in range(len(base_p)):
        ac = waves[f"phase_{tag}_{index}.raw"]
        transfer.append(value_at(ac, "if_p") - value_at(ac, "if_n"))
        if with_noise and index % NOISE_EVERY == 0:
            densities.append(noise_density(waves[f"phase_noise_{tag}_{index}.raw"]))
    return np.array(transfer), (float(np.mean(densities)) if densities else None)


# input stage with its bias, loaded by the quad at rest

def input_stage(simulator, lowgain, tag, powers, starts, with_noise):
    period = 1 / RF_FREQUENCY
    span = INPUT_PERIODS * period
    lines = []
    outputs = []
    orders = SIDEBANDS if with_noise else (1,)
    for order in orders:
        frequency = sideband_frequency(order)
        label = sideband_label(order)
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"write input_{tag}_ac_{label}.raw v(rf) v(sense)"]
        outputs.append(f"input_{tag}_ac_{label}.raw")
        if with_noise:
            lines += [f"noise v(sense) vrf lin 1 {frequency:g} {frequency:g} 1",
                      f"write input_{tag}_noise_{label}.raw"]
            outputs.append(f"input_{tag}_noise_{label}.raw")

    # ngspice's reset drops every save, so each run names its vectors again after it
    single = []
    for power in powers:
        single += [f"alterparam rf_dbm = {power:g}", "reset", "save i(vsense_a) i(vsense_b) v(rf)",
                   f"tran {span / INPUT_STEPS:.6e} {INPUT_SETTLE + span:.6e} {INPUT_SETTLE:.6e} "
                   f"{span / INPUT_STEPS:.6e}",
                   "linearize i(vsense_a) i(vsense_b) v(rf)", f"write input_{tag}_{power:g}.raw", "destroy all"]
        outputs.append(f"input_{tag}_{power:g}.raw")
    outputs.append(f"input_{tag}_tones.raw")
    one, two = tone_frequencies()
    waves = simulator.run("input.sp", f"input_{tag}", outputs, tag=tag, lowgain=lowgain,
                          f_lo=LO_FREQUENCY, f_rf=RF_FREQUENCY, sidebands="\n".join(lines),
                          single="\n".join(single), step=TONE_STEP, f_one=one, f_two=two,
                          tone_dbm=f"{TONE_DBM:g}", tone_start=TONE_SETTLE,
                          tone_stop=TONE_SETTLE + TONE_PERIOD,
                          nodeset=nodeset(starts["rest"], CHAIN_BLOCKS, CHAIN_NODES))

    result = {"stage_noise": {}, "source_noise": {}}
    for order in orders:
        label = sideband_label(order)
        ac = waves[f"input_{tag}_ac_{label}.raw"]
        current = value_at(ac, "sense")
        if order == 1:
            result["gm"] = abs(current) / abs(value_at(ac, "rf"))
        if with_noise:
            result["stage_noise"][order] = noise_density(waves[f"input_{tag}_noise_{label}.raw"])
            result["source_noise"][order] = noise.source_density() * abs(current) ** 2

    result["emf"] = linearity.emf_from_dbm(powers)
    result["pin"] = []
    result["single"] = []
    single_lines = [order * RF_FREQUENCY for order in SINGLE_LINES]
    for power in powers:
        tran = waves[f"input_{tag}_{power:g}.raw"]
        result["pin"].append(abs(phasor(tran, trace(tran, "rf"), RF_FREQUENCY)))
        result["single"].append({name: branch_lines(tran, trace(tran, f"vsense_{name}#branch"), single_lines)
                                 for name in ("a", "b")})
    result["pin"] = np.array(result["pin"])

    tran = waves[f"input_{tag}_tones.raw"]
    emf = trace(tran, "rf_emf")
    branch_a = trace(tran, "vsense_a#branch")
    branch_b = trace(tran, "vsense_b#branch")
    tone_lines = [m * one + n * two for m, n in TONE_LINES]
    result["tone_emf"] = {1: phasor(tran, emf, one), 2: phasor(tran, emf, two)}
    result["tone_current"] = tone_phasors(tran, branch_a - branch_b, one, two, offset=0.0)
    result["branches"] = {name: branch_lines(tran, values, tone_lines)
                          for name, values in (("a", branch_a), ("b", branch_b))}
    return result


# two tones

def tone_frequencies(offset=LO_FREQUENCY):
    return offset + TONE_OFFSETS[0], offset + TONE_OFFSETS[1]


def tone_phasors(waves, values, one, two, offset):
    """The two tones and the two third-order products of a waveform, each shifted down by offset."""
    return {1: phasor(waves, values, one - offset), 2: phasor(waves, values, two - offset),
            "lower": phasor(waves, values, 2 * one - two - offset),
            "upper": phasor(waves, values, 2 * two - one - offset)}


def branch_lines(waves, values, frequencies):
    """Mean and the phasors of one branch current at the given frequencies, keyed by frequency."""
    lines = {0.0: complex(np.mean(values[:-1]))}
    for frequency in frequencies:
        lines[frequency] = phasor(waves, values, frequency)
    return lines


def drive_sources(branches):
    """Current sources that draw each branch's lines from the quad's emitters, cosine phasors as sines."""
    lines = []
    for name, branch in branches.items():
        for index, (frequency, value) in enumerate(sorted(branch.items())):
            if frequency == 0:
                continue
            lines.append(f"ibranch_{name}_{index} branch_{name} 0 dc 0 sin(0 {abs(value):.6e} "
                         f"{frequency:.10g} 0 0 {np.degrees(np.angle(value)) + 90:.6f})")
    return "\n".join(lines)


# quad, loads and if buffer with the lo running, driven by the input stage's branch currents

def conversion(simulator, lowgain, name, rest, branches, start, settle, period, step):
    output = f"conversion_{name}.raw"
    return simulator.run("conversion.sp", f"conversion_{name}", [output], run=name, lowgain=lowgain,
                         f_lo=LO_FREQUENCY, shift_a=branches["a"][0.0].real - rest["a"],
                         shift_b=branches["b"][0.0].real - rest["b"], sources=drive_sources(branches), step=step,
                         start=settle, stop=settle + period,
                         nodeset=nodeset(start, CHAIN_BLOCKS, CHAIN_NODES))[output]


def conversion_tones(simulator, lowgain, tag, rest, branches, start):
    one, two = tone_frequencies()
    waves = conversion(simulator, lowgain, f"{tag}_tones", rest, branches, start, TONE_SETTLE, TONE_PERIOD,
                       TONE_STEP)
    drive = trace(waves, "vsense_a#branch") - trace(waves, "vsense_b#branch")
    output = trace(waves, "if_p") - trace(waves, "if_n")
    inputs = tone_phasors(waves, drive, one, two, offset=0.0)
    return {1: inputs[1], 2: inputs[2]}, tone_phasors(waves, output, one, two, offset=LO_FREQUENCY)


def conversion_single(simulator, lowgain, tag, rest, single, powers, start):
    """IF line at each power, the quad driven by the input stage's branch currents at that power."""
    voltages = []
    for power, branches in zip(powers, single):
        waves = conversion(simulator, lowgain, f"{tag}_{power:g}", rest, branches, start, SINGLE_SETTLE,
                           SINGLE_PERIOD, SINGLE_STEP)
        voltages.append(abs(phasor(waves, trace(waves, "if_p") - trace(waves, "if_n"), IF_FREQUENCY)))
    return np.array(voltages)


def at_products(linear):
    """A stage's linear coefficient at the two products, extrapolated along the line through the tones."""
    return {"lower": 2 * linear[1] - linear[2], "upper": 2 * linear[2] - linear[1]}


# device noise check

def check_device_noise(simulator, kelvin):
    frequency = IF_FREQUENCY
    outputs = ["devices_ac.raw", "devices_rsil.raw", "devices_rppd.raw", "devices_nmos.raw"]
    waves = simulator.run("devices.sp", "devices", outputs, frequency=frequency)
    shares = {}
    for device, node in (("rsil", "rsil_end"), ("rppd", "rppd_end"), ("nmos", "nmos_drain")):
        resistance = value_at(waves["devices_ac.raw"], node).real
        if not resistance > 0:
            raise ModelError(f"the kit's {device} shows no resistance")
        density = float(value_at(waves[f"devices_{device}.raw"], "onoise_spectrum")) ** 2
        shares[device] = density / (4 * noise.BOLTZMANN * kelvin * resistance)
        if not 0.8 <= shares[device] <= 1.25:
            raise ModelError(f"the kit's {device} gives {shares[device]:.2f} of its thermal noise in .noise")
    return shares


# one range

def measure_range(simulator, lowgain, with_noise):
    tag = "low" if lowgain else "high"
    base_p, base_n, operating, starts = lo_instants(simulator, lowgain, tag)
    transfer, quad_noise = static_phases(simulator, lowgain, tag, base_p, base_n, operating, starts, with_noise)
    function, transimpedance = switching.switching_function(transfer)
    coefficients = {order: switching.harmonic(function, order) for order in SIDEBANDS}
    switched = abs(coefficients[1])
    powers = np.array(() if lowgain else COMPRESSION_POWERS, dtype=float)
    stage = input_stage(simulator, lowgain, tag, powers, starts, with_noise)

    # input stage, then the quad's conversion of the class-AB branch currents into the loads
    first = linearity.two_tone_coefficients(stage["tone_emf"], stage["tone_current"])
    drive, output = conversion_tones(simulator, lowgain, tag, operating["rest"], stage["branches"], starts["rest"])
    second = linearity.two_tone_coefficients(drive, output)
    linear, cubic = linearity.two_tone_cascade(first, second, at_products(second[0]))
    silent = {"lower": 0.0, "upper": 0.0}
    converted_alone = linearity.two_tone_cascade((first[0], silent), second, at_products(second[0]))

    figures = {
        "gm_ms": 1e3 * stage["gm"],
        "switching": switched,
        "zt_ohm": abs(transimpedance),
        "gain_db": linearity.conversion_gain_db(stage["gm"], switched, transimpedance),
        "input_iip3_dbm": linearity.two_tone_iip3_dbm(*first),
        "conversion_iip3_dbm": linearity.two_tone_iip3_dbm(*converted_alone),
        "iip3_dbm": linearity.two_tone_iip3_dbm(linear, cubic),
    }
    if not lowgain:
        voltages = conversion_single(simulator, lowgain, tag, operating["rest"], stage["single"], powers,
                                     starts["rest"])
        loss_db = 20 * np.log10(voltages / stage["emf"] / (voltages[0] / stage["emf"][0]))
        figures["p1db_dbm"] = linearity.compression_dbm(powers, loss_db)

        # as the compression bench reads it, against the pin voltage, whose share of the emf
        # rises as the input stage compresses
        pin_db = 20 * np.log10(stage["pin"] / stage["emf"] / (stage["pin"][0] / stage["emf"][0]))
        figures["p1db_pin_dbm"] = linearity.compression_dbm(powers, loss_db - pin_db)
    if with_noise:
        figures["nf_ssb_db"] = noise.noise_figure_db(coefficients, transimpedance, stage["stage_noise"],
                                                     stage["source_noise"], quad_noise)
        figures["nf_dsb_db"] = noise.noise_figure_db(coefficients, transimpedance, stage["stage_noise"],
                                                     stage["source_noise"], quad_noise, signal=(1, -1))
        shares = noise.noise_shares(coefficients, transimpedance, stage["stage_noise"],
                                    stage["source_noise"], quad_noise)
        figures.update({f"noise_{key}_share": value for key, value in shares.items()})
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    options = parser.parse_args(arguments)
    try:
        if not options.folder or not os.path.isdir(options.folder):
            raise ModelError("no run folder (SIGNOFF_DIR)")
        if options.temp is None:
            raise ModelError("no temperature (SIGNOFF_TEMP)")
        simulator = Simulator(options.folder, options.header, options.netlist)
        shares = check_device_noise(simulator, options.temp + 273.15)
        high = measure_range(simulator, 0, with_noise=True)
        low = measure_range(simulator, 1, with_noise=False)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures = [("gain_high_db", high["gain_db"]), ("gain_low_db", low["gain_db"]),
               ("iip3_low_dbm", low["iip3_dbm"]), ("iip3_high_dbm", high["iip3_dbm"]),
               ("p1db_high_dbm", high["p1db_dbm"]), ("p1db_pin_high_dbm", high["p1db_pin_dbm"]),
               ("nf_ssb_high_db", high["nf_ssb_db"])]
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    print("nf_ssb_high_db is an estimate from .noise at static LO phases, since ngspice has no "
          "periodic noise analysis")
    for tag, part in (("high", high), ("low", low)):
        print(f"{tag} range: " + ", ".join(f"{key} {value:.4g}" for key, value in part.items()))
    print("device noise in .noise against 4kTR: "
          + ", ".join(f"{key} {value:.3f}" for key, value in shares.items()))
    return 0
