"""Figures of the mixer benches, computed from the waveforms that the decks write."""

import argparse
import math
import os
import re
import sys

import numpy as np

IF_FREQUENCY = 150e6
COMMON_PERIOD = 20e-9
NPN_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")
# the level that benches/mixer_bench.inc gives the LO when a row sets none
NOMINAL_LO_DBM = -5.0


class MeasureError(Exception):
    pass


# waveform files

def read_raw(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    points = variables = None
    complex_data = False
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            complex_data = "complex" in line.lower()
        elif key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if variables is None:
                raise MeasureError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
    if not names or points is None:
        raise MeasureError(f"{path}: no variables or no point count")
    width = 2 if complex_data else 1
    if key == "binary":
        count = points * len(names) * width
        if len(data) - position < 8 * count:
            raise MeasureError(f"{path}: {points} points announced, fewer stored")
        table = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    else:
        try:
            numbers = [[float(part) for part in field.split()[-1].split(",")] for field in
                       data[position:].decode("latin-1").split("\n") if field.strip()]
        except ValueError as error:
            raise MeasureError(f"{path}: garbled value ({error})") from None
        if any(len(number) != width for number in numbers):
            raise MeasureError(f"{path}: a value is not {'complex' if complex_data else 'real'}")
        if len(numbers) != points * len(names):
            raise MeasureError(f"{path}: {points} points announced, fewer stored")
        table = np.array(numbers).ravel()
    table = table.reshape(points, len(names), width)
    if complex_data:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0]
    return {normal_name(name): table[:, index] for index, name in enumerate(names)}


def normal_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    if match:
        return match.group(1)
    match = re.fullmatch(r"i\((.*)\)", name)
    if match:
        return match.group(1) + "#branch"
    return name


def trace(waves, name):
    key = normal_name(name)
    if key not in waves:
        raise MeasureError(f"waveform {name} is missing")
    values = waves[key]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"waveform {name} holds a non-finite value")
    return values


# spectral figures

def whole_periods(time, frequency):
    span = time[-1] - time[0]
    cycles = span * frequency
    if len(time) < 8 or abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasureError(f"{span:.4g} s is no whole number of periods of {frequency:.6g} Hz")
    steps = np.diff(time)
    if np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise MeasureError("the time grid is not uniform")
    return span


def phasor(time, values, frequency):
    """Complex peak amplitude of the line at frequency (cosine reference), over whole periods."""
    whole_periods(time, frequency)
    samples = values[:-1]
    phase = 2 * math.pi * frequency * time[:-1]
    return 2 * np.mean(samples * np.exp(-1j * phase))


def quadrature_amplitude(time, values, frequency):
    """Peak amplitude of the line at frequency, over a whole number of its periods."""
    return abs(phasor(time, values, frequency))


def worst_return_loss_db(frequency, port, source, low, high, reference_ohm=50.0):
    """Largest S11 in dB over low..high from a port behind reference_ohm fed by source (EMF)."""
    band = (frequency >= low) & (frequency <= high)
    if not band.any():
        raise MeasureError("no frequency point lies in the band")
    if np.any(source[band] == 0):
        raise MeasureError("the source is zero")
    reflection = 2 * port[band] / source[band] - 1
    magnitude = np.abs(reflection)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("a reflection is not finite")
    return 20 * math.log10(max(magnitude.max(), 1e-15))


def line_margin_db(time, values, frequency, highest):
    """The line at frequency over the largest other line up to highest, in dB."""
    span = whole_periods(time, frequency)
    resolution = 1.0 / span
    lines = int(round(highest / resolution))
    target = int(round(frequency / resolution))
    samples = values[:-1]
    if lines >= len(samples) // 2:
        raise MeasureError("the sampling is too coarse for the highest line")
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    others = np.delete(spectrum[1:lines + 1], target - 1)
    wanted = spectrum[target]
    if wanted <= 0:
        raise MeasureError("the wanted line is empty")
    return 20 * math.log10(wanted / max(others.max(), 1e-30))


# time-domain figures

def window_average(time, values, width):
    """Mean over the preceding width of time, at every sample."""
    if width <= 0:
        raise MeasureError("the averaging width must be positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    start = np.interp(time - width, time, area)
    averaged = (area - start) / width
    averaged[time - time[0] < width] = np.nan
    return averaged


def settle_time(time, values, start, tolerance=0.01, final=None):
    """Time from start until values stay within tolerance (relative) of their final value."""
    if start < time[0] or start > time[-1]:
        raise MeasureError("the settling start lies outside the run")
    if final is None:
        final = values[-1]
    if not math.isfinite(final) or final == 0:
        raise MeasureError("the final value is zero or unknown")
    outside = ~(np.abs(values - final) <= tolerance * abs(final))
    outside &= time >= start
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform has not settled by the end of the run")
    return time[last + 1] - start


def compression_point(input_dbm, gain_db, drop=1.0):
    """Input power where the gain has fallen drop dB below its small-signal value."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(input_dbm) < 2 or len(input_dbm) != len(gain_db):
        raise MeasureError("compression needs at least two input powers with their gains")
    order = np.argsort(input_dbm)
    input_dbm, gain_db = input_dbm[order], gain_db[order]
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("a gain is not finite")
    limit = gain_db[0] - drop
    for index in range(1, len(gain_db)):
        if gain_db[index] <= limit:
            low, high = gain_db[index - 1], gain_db[index]
            share = (low - limit) / (low - high)
            return input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])
    raise MeasureError(f"the gain never fell by {drop} dB up to {input_dbm[-1]} dBm")


def worst(figures, highest=True):
    """Name and value of the largest (or smallest) figure."""
    if not figures:
        raise MeasureError("nothing to pick a worst from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    pick = max if highest else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


# netlist walk for collector-emitter voltages

def read_netlist(paths):
    lines = []
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"no netlist {path}")
        with open(path) as handle:
            for raw in handle:
                text = raw.split(";")[0].rstrip()
                if text.startswith("+") and lines:
                    lines[-1] += " " + text[1:]
                elif text.strip() and not text.lstrip().startswith("*"):
                    lines.append(text.strip())
    subcircuits = {}
    top = []
    current = None
    control = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if control or head == ".control":
            control = head != ".endc"
        elif head == ".subckt":
            ports = words[2:words.index("params:")] if "params:" in words else words[2:]
            current = (words[1].lower(), [w.lower() for w in ports if "=" not in w], [])
            subcircuits[current[0]] = current
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            instance = (head, nodes[:-1], nodes[-1])
            (current[2] if current else top).append(instance)
    return subcircuits, top


def npn_terminals(subcircuits, top):
    """Hierarchical collector and emitter nodes of every npn13G2."""
    found = {}

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            path = prefix + name
            outer = [mapping.get(node, node if node in ("0", "gnd!") else
                                 (prefix + node).rstrip(".")) for node in nodes]
            outer = [node if node != "gnd!" else "0" for node in outer]
            if model in NPN_MODELS:
                if len(outer) < 3:
                    raise MeasureError(f"{path} has too few nodes")
                found[path] = (outer[0], outer[2])
            elif model in subcircuits:
                _, ports, children = subcircuits[model]
                if len(ports) != len(outer):
                    raise MeasureError(f"{path} has {len(outer)} nodes, {model} has {len(ports)} ports")
                walk(children, path + ".", dict(zip(ports, outer)))

    walk(top, "", {})
    if not found:
        raise MeasureError("no npn13G2 in the netlist")
    return found


def largest_vce(waves, terminals, report=0):
    peaks = {}
    for device, (collector, emitter) in terminals.items():
        vc = trace(waves, collector) if collector != "0" else 0.0
        ve = trace(waves, emitter) if emitter != "0" else 0.0
        peaks[device] = float(np.max(vc - ve))
    for device in sorted(peaks, key=peaks.get, reverse=True)[:report]:
        print(f"device {device}: {peaks[device]:.4f} V")
    return worst(peaks)


# benches

def conversion_gain_db(waves, f_lo):
    """RF pin line at f_lo + IF to the differential IF line of the load, in dB."""
    time = trace(waves, "time")
    output = trace(waves, "if_p") - trace(waves, "if_n")
    if_amplitude = quadrature_amplitude(time, output, IF_FREQUENCY)
    rf_amplitude = quadrature_amplitude(time, trace(waves, "rf"), f_lo + IF_FREQUENCY)
    if rf_amplitude <= 0 or if_amplitude <= 0:
        raise MeasureError("no RF or no IF line")
    return 20 * math.log10(if_amplitude / rf_amplitude)


def run_npns(folder):
    return npn_terminals(*read_netlist([os.path.join(folder, "run.sp"),
                                        os.path.join(folder, "cells.spice")]))


# nodes that each walking post reads beside the npn terminals, as ngspice's save names them
POST_NODES = {
    "vce": (),
    "vce_supply": ("i(vvcc)",),
    "powerup": ("i(vvcc)", "xdut.vb_cb", "xdut.vb_quad"),
    "standby": ("i(vvcc)", "xdut.vb_cb", "xdut.vb_quad", "if_p", "if_n"),
    "lo_buffer": ("lo_q_p", "lo_q_n", "lo_p", "lo_n", "i(vsrc_n)", "i(vcc)"),
}


def save_list(folder, post):
    """Every node that a walking post reads from the run in folder: its own and the npn terminals."""
    if post not in POST_NODES:
        raise MeasureError(f"no node list for the post {post}")
    nodes = list(POST_NODES[post])
    for collector, emitter in sorted(run_npns(folder).values()):
        for node in (collector, emitter):
            if node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


def bench_conv(folder, f_lo, reference_current):
    waves = read_raw(os.path.join(folder, "conv.raw"))
    gain = conversion_gain_db(waves, f_lo)
    margin = line_margin_db(trace(waves, "time"), trace(waves, "if_p") - trace(waves, "if_n"),
                            IF_FREQUENCY, 10e9)
    supply = -np.mean(trace(waves, "vvcc#branch")[:-1])
    reference = np.mean(trace(waves, "r_reference")[:-1])
    if reference <= 0:
        raise MeasureError("the reference resistor carries no voltage")
    branch_a = np.mean(trace(waves, "xdut.xinput.e_d")[:-1]) * reference_current / reference
    branch_b = np.mean(trace(waves, "xdut.xinput.e_m")[:-1]) * reference_current / reference
    return [("gain_db", gain),
            ("if_margin_db", margin),
            ("idd_ma", 1e3 * supply),
            ("branch_a_ma", 1e3 * branch_a),
            ("branch_b_ma", 1e3 * branch_b)]


def bench_s11(folder):
    waves = read_raw(os.path.join(folder, "s11.raw"))
    frequency = np.real(trace(waves, "frequency"))
    value = worst_return_loss_db(frequency, trace(waves, "rf"), trace(waves, "rf_emf"), 4.9e9, 5.9e9)
    return [("s11_db", value)]


def bench_lo_buffer(folder, f_lo):
    waves = read_raw(os.path.join(folder, "lo_buffer.raw"))
    time = trace(waves, "time")
    amplitude = quadrature_amplitude(time, trace(waves, "lo_q_p") - trace(waves, "lo_q_n"), f_lo)
    voltage = phasor(time, trace(waves, "lo_p") - trace(waves, "lo_n"), f_lo)
    current = phasor(time, trace(waves, "vsrc_n#branch"), f_lo)
    if abs(current) == 0:
        raise MeasureError("no LO current")
    impedance = voltage / current
    reflection = abs((impedance - 100) / (impedance + 100))
    supply = -np.mean(trace(waves, "vcc#branch")[:-1])
    return [("lo_amp_v", amplitude), ("zin_re_ohm", impedance.real), ("zin_im_ohm", impedance.imag),
            ("s11_db", 20 * math.log10(max(reflection, 1e-15))), ("idd_ma", 1e3 * supply)]


def bench_quad(folder, f_lo):
    """IF line across the quad loads over the differential branch line at f_lo + IF, in ohm."""
    waves = read_raw(os.path.join(folder, "quad.raw"))
    time = trace(waves, "time")
    output = phasor(time, trace(waves, "if_q_p") - trace(waves, "if_q_n"), IF_FREQUENCY)
    drive = phasor(time, trace(waves, "vsense_a#branch") - trace(waves, "vsense_b#branch"),
                   f_lo + IF_FREQUENCY)
    if abs(drive) == 0:
        raise MeasureError("no RF line in the branch currents")
    lo = quadrature_amplitude(time, trace(waves, "lo_q_p") - trace(waves, "lo_q_n"), f_lo)
    return [("zt_ohm", abs(output) / abs(drive)), ("lo_amp_v", lo)]


def bench_if_buffer(folder):
    """Differential voltage gain of the IF buffer at the IF, from its inputs to its outputs."""
    waves = read_raw(os.path.join(folder, "if_buffer.raw"))
    time = trace(waves, "time")
    drive = phasor(time, trace(waves, "if_q_p") - trace(waves, "if_q_n"), IF_FREQUENCY)
    output = phasor(time, trace(waves, "if_p") - trace(waves, "if_n"), IF_FREQUENCY)
    if abs(drive) == 0 or abs(output) == 0:
        raise MeasureError("no IF line at the inputs or the outputs")
    gain = output / drive
    # a follower inverts nothing, so an output against its input is a swapped pair
    if gain.real <= 0:
        angle = math.degrees(np.angle(gain))
        raise MeasureError(f"the output is in antiphase with the input ({angle:.0f} degrees)")
    return [("gain_db", 20 * math.log10(abs(gain)))]


def bench_ripple(folder, f_ripple):
    """Differential IF line from a supply ripple at f_ripple, and its ratio to the ripple."""
    waves = read_raw(os.path.join(folder, "ripple.raw"))
    time = trace(waves, "time")
    output = quadrature_amplitude(time, trace(waves, "if_p") - trace(waves, "if_n"), IF_FREQUENCY)
    ripple = quadrature_amplitude(time, trace(waves, "vcc") - trace(waves, "vcc_source"), f_ripple)
    if ripple <= 0 or output <= 0:
        raise MeasureError("no ripple on the supply or no IF line")
    return [("if_line_mv", 1e3 * output), ("supply_to_if_db", 20 * math.log10(output / ripple))]


def bench_isolation(folder, f_lo, lo_dbm=NOMINAL_LO_DBM):
    waves = read_raw(os.path.join(folder, "isolation.raw"))
    time = trace(waves, "time")
    output = trace(waves, "if_p") - trace(waves, "if_n")
    amplitude = quadrature_amplitude(time, output, f_lo)
    load_dbm = 10 * math.log10(max(amplitude, 1e-15) ** 2 / (2 * 1000.0) / 1e-3)
    return [("lo_if_db", lo_dbm - load_dbm)]


def line_dbm(amplitude, ohm):
    """Power of a line of peak amplitude in ohm, in dBm."""
    if not amplitude > 0:
        raise MeasureError("a line is empty")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def available_dbm(emf_amplitude, ohm):
    """Available power of a generator of peak EMF behind ohm, in dBm."""
    if not emf_amplitude > 0:
        raise MeasureError("a generator is silent")
    return 10 * math.log10(emf_amplitude ** 2 / (8 * ohm) / 1e-3)


def bench_leakage(folder, f_lo, rf_source_ohm=50.0, lo_source_ohm=100.0, load_ohm=1000.0):
    """LO line into the RF source resistor and RF line in the IF load, each against its available power."""
    waves = read_raw(os.path.join(folder, "leakage.raw"))
    time = trace(waves, "time")
    f_rf = f_lo + IF_FREQUENCY
    rf_emf = trace(waves, "rf_emf")
    lo_available = available_dbm(
        quadrature_amplitude(time, trace(waves, "lo_emf_p") - trace(waves, "lo_emf_n"), f_lo), lo_source_ohm)
    rf_available = available_dbm(quadrature_amplitude(time, rf_emf, f_rf), rf_source_ohm)
    lo_at_rf = quadrature_amplitude(time, trace(waves, "rf") - rf_emf, f_lo)
    rf_at_if = quadrature_amplitude(time, trace(waves, "if_p") - trace(waves, "if_n"), f_rf)
    return [("lo_rf_db", lo_available - line_dbm(lo_at_rf, rf_source_ohm)),
            ("rf_if_db", rf_available - line_dbm(rf_at_if, load_ohm))]


def bench_vce(folder, waveform="vce.raw", supply=False):
    """Largest collector-emitter voltage, and with supply the mean supply current of the run in uA."""
    waves = read_raw(os.path.join(folder, waveform))
    _, value = largest_vce(waves, run_npns(folder), report=4)
    figures = [("vce_max_v", value)]
    if supply:
        time = trace(waves, "time")
        current = window_mean(time, -trace(waves, "vvcc#branch"), time[0], time[-1])
        figures.append(("idd_ua", 1e6 * current))
    return figures


def bench_powerup(folder, settle_from, waveform="powerup.raw"):
    waves = read_raw(os.path.join(folder, waveform))
    time = trace(waves, "time")
    supply = window_average(time, -trace(waves, "vvcc#branch"), 4e-9)
    times = {
        "supply": settle_time(time, supply, settle_from),
        "vb_cb": settle_time(time, trace(waves, "xdut.vb_cb"), settle_from),
        "vb_quad": settle_time(time, trace(waves, "xdut.vb_quad"), settle_from),
    }
    _, slowest = worst(times)
    _, peak = largest_vce(waves, run_npns(folder), report=4)
    return [("settle_ns", 1e9 * slowest), ("vce_peak_v", peak)]


def window_mean(time, values, start, stop):
    """Mean of values over start to stop, which must lie inside the run and hold points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def bench_standby(folder, standby_until, settle_from, window=200e-9, waveform="standby.raw"):
    """Supply current and IF output level over the window before iref steps on, then the wake-up time and stress."""
    if settle_from < standby_until:
        raise MeasureError("the wake-up is timed from before the end of standby")
    waves = read_raw(os.path.join(folder, waveform))
    time = trace(waves, "time")
    current = window_mean(time, -trace(waves, "vvcc#branch"), standby_until - window, standby_until)
    # the IF outputs' level in standby: the higher of the two, averaged over the same window
    outputs = np.maximum(trace(waves, "if_p"), trace(waves, "if_n"))
    level = window_mean(time, outputs, standby_until - window, standby_until)
    wake = bench_powerup(folder, settle_from, waveform)
    return [("standby_ua", 1e6 * current), ("if_standby_v", level)] + wake


def decision_thresholds(time, iref, standby, full_scale=200e-6):
    """iref at which the standby decision reads present on the way up and absent on the way down.

    iref must rise to one peak and fall again; standby is the header gate, high in standby. The
    first fall of standby through half its swing on the rising side is the turn-on, the last rise
    through it on the falling side the fall-back. Returns both in % of full_scale.
    """
    peak = int(np.argmax(iref))
    if not 0 < peak < len(iref) - 1:
        raise MeasureError("iref does not rise to a peak and fall again")
    high, low = float(np.max(standby)), float(np.min(standby))
    if high - low < 1.0:
        raise MeasureError("the standby signal does not swing")
    half = 0.5 * (high + low)
    rising = np.nonzero(standby[:peak + 1] < half)[0]
    falling = np.nonzero(standby[peak:] < half)[0]
    if len(rising) == 0 or standby[0] < half or standby[-1] < half or len(falling) == 0:
        raise MeasureError("the decision does not read present on the way up and absent at the end")
    on = np.interp(half, [standby[rising[0]], standby[rising[0] - 1]],
                   [iref[rising[0]], iref[rising[0] - 1]])
    last = peak + falling[-1]
    off = np.interp(half, [standby[last], standby[last + 1]], [iref[last], iref[last + 1]])
    return 100 * on / full_scale, 100 * off / full_scale


def bench_decision(folder, waveform="decision.raw"):
    waves = read_raw(os.path.join(folder, waveform))
    on, off = decision_thresholds(trace(waves, "time"), trace(waves, "viref_meter#branch"),
                                  trace(waves, "standby"))
    return [("on_pct", on), ("off_pct", off)]


def bench_compression(folder, f_lo, powers):
    gains = []
    for power in powers:
        waves = read_raw(os.path.join(folder, f"compression_{power_label(power)}.raw"))
        gains.append(conversion_gain_db(waves, f_lo))
    return [("p1db_dbm", compression_point(powers, gains))]


def power_label(power):
    return f"{power:g}"


def two_tone_intercept(time, emf, output, f_lo, offsets, source_ohm=50.0):
    """Available power per tone, worst third-order product and input intercept of one run.

    emf is the sum of the two generators behind the source resistance, output the IF voltage.
    Returns (tone_dbm, product amplitude, iip3_dbm).
    """
    low, high = sorted(offsets)
    if low <= 0 or high == low:
        raise MeasureError("the tone offsets must be positive and apart")
    emf_one = quadrature_amplitude(time, emf, f_lo + low)
    emf_two = quadrature_amplitude(time, emf, f_lo + high)
    if min(emf_one, emf_two) <= 0:
        raise MeasureError("a tone is missing from the source")
    if abs(20 * math.log10(emf_one / emf_two)) > 0.1:
        raise MeasureError("the two tones differ by more than 0.1 dB")
    tone_dbm = 10 * math.log10(emf_one * emf_two / (8 * source_ohm) / 1e-3)

    fundamental = math.sqrt(quadrature_amplitude(time, output, low)
                            * quadrature_amplitude(time, output, high))
    products = {"lower": quadrature_amplitude(time, output, 2 * low - high),
                "upper": quadrature_amplitude(time, output, 2 * high - low)}
    _, product = worst(products)
    if fundamental <= 0 or product <= 0:
        raise MeasureError("no IF tone or no third-order product")
    return tone_dbm, product, tone_dbm + 10 * math.log10(fundamental / product)


def bench_twotone(folder, f_lo, levels, offsets=(140e6, 160e6), slope_tolerance=0.5):
    """Intercept at the lowest level, and the slope of the third-order product between levels."""
    if len(levels) < 2:
        raise MeasureError("the slope needs two levels")
    results = []
    for level in levels:
        waves = read_raw(os.path.join(folder, f"twotone_{power_label(level)}.raw"))
        output = trace(waves, "if_p") - trace(waves, "if_n")
        results.append(two_tone_intercept(trace(waves, "time"), trace(waves, "rf_emf"), output,
                                          f_lo, offsets))
    results.sort()
    (weak_dbm, weak_product, weak_iip3), (strong_dbm, strong_product, strong_iip3) = results[0], results[-1]
    if strong_dbm - weak_dbm < 1:
        raise MeasureError("the levels lie less than 1 dB apart")
    slope = 20 * math.log10(strong_product / weak_product) / (strong_dbm - weak_dbm)
    if abs(slope - 3) > slope_tolerance:
        raise MeasureError(f"the third-order product rises {slope:.2f} dB per dB, not 3")
    return [("iip3_dbm", weak_iip3), ("iip3_strong_dbm", strong_iip3), ("im3_slope", slope),
            ("tone_dbm", weak_dbm)]


def finite_number(text, name):
    """A finite number from its text, or an error that names it."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number: {text!r}")
    return value


def environment_number(name, given):
    if given is not None:
        return given
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set and no value was given")
    return finite_number(text, name)


def lo_level_dbm(default=NOMINAL_LO_DBM):
    """LO power of the run, from SIGNOFF_LO_DBM where a row sets it, else the deck's own level."""
    if "SIGNOFF_LO_DBM" not in os.environ:
        return default
    return environment_number("SIGNOFF_LO_DBM", None)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["conv", "s11", "isolation", "leakage", "vce", "powerup",
                                          "compression", "lo_buffer", "quad", "if_buffer", "ripple", "twotone",
                                          "standby", "decision"])
    parser.add_argument("--waveform", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--f-lo", type=float, default=None)
    parser.add_argument("--reference-current", type=float, default=0.5e-3)
    parser.add_argument("--settle-from", type=float, default=1.5e-6)
    parser.add_argument("--standby-until", type=float, default=3e-6)
    parser.add_argument("--supply", action="store_true")
    parser.add_argument("--powers", default="-30,-18,-14,-11,-8,-5")
    parser.add_argument("--f-ripple", type=float, default=5.15e9)
    parser.add_argument("--levels", default="-26,-20")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        if options.bench == "conv":
            figures = bench_conv(folder, environment_number("SIGNOFF_F_LO", options.f_lo),
                                 options.reference_current)
        elif options.bench == "s11":
            figures = bench_s11(folder)
        elif options.bench == "lo_buffer":
            figures = bench_lo_buffer(folder, environment_number("SIGNOFF_F_LO", options.f_lo))
            figures += bench_vce(folder, "lo_buffer.raw")
        elif options.bench == "quad":
            figures = bench_quad(folder, environment_number("SIGNOFF_F_LO", options.f_lo))
        elif options.bench == "if_buffer":
            figures = bench_if_buffer(folder)
        elif options.bench == "ripple":
            figures = bench_ripple(folder, options.f_ripple)
        elif options.bench == "isolation":
            figures = bench_isolation(folder, environment_number("SIGNOFF_F_LO", options.f_lo),
                                      lo_level_dbm())
        elif options.bench == "leakage":
            figures = bench_leakage(folder, environment_number("SIGNOFF_F_LO", options.f_lo))
        elif options.bench == "vce":
            figures = bench_vce(folder, options.waveform or "vce.raw", options.supply)
        elif options.bench == "twotone":
            levels = [float(word) for word in options.levels.split(",")]
            figures = bench_twotone(folder, environment_number("SIGNOFF_F_LO", options.f_lo), levels)
        elif options.bench == "standby":
            figures = bench_standby(folder, options.standby_until, options.settle_from,
                                    waveform=options.waveform or "standby.raw")
        elif options.bench == "decision":
            figures = bench_decision(folder, options.waveform or "decision.raw")
        elif options.bench == "powerup":
            figures = bench_powerup(folder, options.settle_from, options.waveform or "powerup.raw")
        else:
            powers = [float(word) for word in options.powers.split(",")]
            figures = bench_compression(folder, environment_number("SIGNOFF_F_LO", options.f_lo),
                                        powers)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
