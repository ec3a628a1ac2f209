#!/usr/bin/env python3
"""Recorded sweeps of the mixer: each runs signoff sim and writes its table under runs/."""

import argparse
import csv
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure
from measure import MeasureError

CONFIG = "signoff/navband_micromixer.toml"
# the sweeps that also simulate the bias block and the LO buffer from their extractions
SWEEP_CONFIGS = {"startup_extracted": "benches/extracted.toml"}
OUT = "build/signoff/sweeps"
SCRATCH = "build/sweeps"
RUNS = "runs"
CORNERS = ("tt", "slow_cold", "fast_hot")
RANGES = (0, 1)
LOAD_OHM = 1000.0
COMPRESSION_F_LO = 5e9
OVERDRIVE_POWERS = (-15, -10, -8, -6, -5, -2, 0)
OVERDRIVE_LO_DBM = -2
LO_POWERS = (-8, -6, -5, -4, -2, 0)
VCE_LIMIT_V = 1.5
# route capacitance that drawing the LO buffer may add on each quad LO pin and each LO collector
ROUTE_LO_Q_F = 20e-15
ROUTE_COLLECTOR_F = 30e-15
LO_ROUTE_FIGURES = ("lo_amp_v", "idd_ma", "vce_max_v")
# route capacitance that drawing may add on vb_cb, vb_quad and lo_enable (finding 34)
ROUTE_BIAS_F = 50e-15


class RecordError(Exception):
    pass


# conditions of each signoff sim call

def number_text(value):
    return f"{value:.6g}"


def band_lo():
    return [4.75e9 + 50e6 * step for step in range(21)]


def sweep_calls(name):
    """The signoff sim calls of a sweep: (call, bench, corners, conditions, samples)."""
    ranges = {"lowgain": list(RANGES)}
    supply_ends = {"vdd": [3.6], "temp": [-40, 105]}
    if name == "gain":
        return [("gain", "conv", CORNERS, {"f_lo": band_lo(), **ranges}, 0)]
    if name == "s11":
        return [("s11", "s11", CORNERS, ranges, 0),
                ("s11_hot_low_supply", "s11", ("slow_cold",), {"vdd": [3.0], "temp": [105], **ranges}, 0)]
    if name == "compression":
        return [("compression", "compression", ("tt", "slow_cold"), ranges, 0)]
    if name == "isolation":
        return [("isolation", "isolation", ("tt",), {"f_lo": [4.75e9, 5.75e9], "lowgain": [0]}, 200)]
    if name == "sequencing":
        return [("powerup", "powerup", CORNERS, {**supply_ends, "iref_on": [1], **ranges}, 0),
                ("powerup_no_iref", "powerup", CORNERS, {**supply_ends, "iref_on": [0], **ranges}, 0),
                ("vce_no_iref", "vce", CORNERS,
                 {**supply_ends, "iref_on": [0, 0.15, 0.3], "f_lo": [4.75e9], "lo_dbm": [-5, 0], **ranges}, 0),
                ("iref_step", "iref_step", CORNERS, {**supply_ends, "lo_dbm": [-5, 0], **ranges}, 0),
                ("range_switch", "range_switch", CORNERS, {**supply_ends, **ranges}, 0),
                ("startup", "startup", CORNERS, {**supply_ends, **ranges}, 0),
                ("startup_signals", "startup_signals", CORNERS,
                 {**supply_ends, "lo_dbm": [-5, -2], "rf_dbm": [-12], **ranges}, 0)]
    if name == "model":
        return [("model", "model", CORNERS, {}, 0)]
    if name == "overdrive":
        # every condition of every vce row is pinned, so that the rows share one run a point
        return [("overdrive", "vce", CORNERS,
                 {**supply_ends, "f_lo": [5e9], "iref_on": [1], "lo_dbm": [OVERDRIVE_LO_DBM],
                  "rf_dbm": list(OVERDRIVE_POWERS), **ranges}, 0)]
    if name == "lo_power":
        return [("lo_power_gain", "conv", CORNERS, {"f_lo": [5e9], "lo_dbm": list(LO_POWERS), **ranges}, 0),
                ("lo_power_isolation", "isolation", CORNERS,
                 {"f_lo": [4.75e9], "lo_dbm": list(LO_POWERS), "lowgain": [0]}, 10)]
    if name == "lo_route":
        return [("lo_route", "block_lo_buffer", ("slow_cold",),
                 {"f_lo": [5.75e9], "route_lo_q": [0, ROUTE_LO_Q_F], "route_collector": [0, ROUTE_COLLECTOR_F]}, 0)]
    if name == "bias_route":
        routes = {"route_bias": [0, ROUTE_BIAS_F]}
        return [("bias_route_startup", "startup", CORNERS, {**supply_ends, **routes, **ranges}, 0),
                ("bias_route_powerup", "powerup", CORNERS, {**supply_ends, "iref_on": [1], **routes, **ranges}, 0),
                ("bias_route_iref_step", "iref_step", CORNERS,
                 {**supply_ends, "lo_dbm": [-5, 0], **routes, **ranges}, 0)]
    if name == "startup_extracted":
        extracted = {"extracted_cells": [1]}
        return [("startup_extracted", "startup_signals", CORNERS,
                 {**supply_ends, "lo_dbm": [-5, -2], "rf_dbm": [-12], **extracted, **ranges}, 0),
                ("startup_extracted_overdrive", "startup_signals", CORNERS,
                 {**supply_ends, "lo_dbm": [OVERDRIVE_LO_DBM], "rf_dbm": [-8], **extracted, **ranges}, 0)]
    raise RecordError(f"there is no sweep {name}")


def sweep_config(name):
    return SWEEP_CONFIGS.get(name, CONFIG)


def sim_command(bench, corners, conditions, samples, folder, jobs, config=CONFIG):
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners)]
    for key, values in conditions.items():
        command += ["--at", f"{key}=" + ",".join(number_text(value) for value in values)]
    if samples:
        command += ["--samples", str(samples)]
    return command + ["--out", folder, "-j", str(jobs)]


def expected_points(corners, conditions, samples):
    keys = list(conditions)
    points = []
    for corner in corners:
        for values in itertools.product(*(conditions[key] for key in keys)):
            for sample in range(1, samples + 1) if samples else [None]:
                points.append(point_key(corner, dict(zip(keys, values)), sample))
    return points


# points as signoff names them (tt f_lo=4750000000.0 lowgain=0.0 sample 3)

def point_key(corner, conditions, sample=None):
    return (corner, tuple(sorted((key, float(f"{float(value):.9g}")) for key, value in conditions.items())), sample)


def parse_where(text):
    words = text.split()
    if not words:
        raise RecordError("an empty point")
    conditions, sample = {}, None
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            try:
                sample = int(words[index + 1])
            except ValueError:
                raise RecordError(f"garbled sample in '{text}'") from None
            index += 2
            continue
        if "=" not in word:
            raise RecordError(f"garbled condition '{word}' in '{text}'")
        key, value = word.split("=", 1)
        try:
            conditions[key] = float(value)
        except ValueError:
            raise RecordError(f"garbled value '{word}' in '{text}'") from None
        index += 1
    return point_key(words[0], conditions, sample)


def run_folder(out, bench, where):
    return os.path.join(out, "spec", bench, re.sub(r"[^\w.+-]", "_", where))


# tables and log of signoff sim

def config_entries(config_path, key="spec"):
    """Every entry of one array of tables in a configuration and the files it includes."""
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read {path}: {error}") from None
        includes = config.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        rows.extend(config.get(key, []))

    read(config_path)
    return rows


def row_figures(config_path):
    return {row["name"]: row["figure"] for row in config_entries(config_path)}


def read_values(path, figures, bench):
    """Figures of each point, from the rows of bench in values.csv."""
    if not os.path.isfile(path):
        raise RecordError(f"no table {path}")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path} has no row, where and value columns")
        for line in reader:
            figure = figures.get(line["row"])
            if figure is None:
                raise RecordError(f"{path} names a row {line['row']} that the configuration lacks")
            source, name = figure.split(".", 1)
            if source != bench:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: garbled value '{line['value']}' of {line['row']}") from None
            key = parse_where(line["where"])
            entry = points.setdefault(key, {"where": line["where"], "figures": {}})
            known = entry["figures"].get(name)
            if known is not None and not math.isclose(known, value, rel_tol=1e-6, abs_tol=1e-9):
                raise RecordError(f"{path}: {name} at {line['where']} is both {known} and {value}")
            entry["figures"][name] = value
    return points


def read_summaries(path, bench):
    """The line that signoff sim printed for each point (all samples of a point share one)."""
    if not os.path.isfile(path):
        raise RecordError(f"no log {path}")
    summaries = {}
    pattern = re.compile(rf"^{re.escape(bench)} (\S.*?)( mismatch)?: (.*)$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.rstrip("\n"))
            if match:
                corner, conditions, _ = parse_where(match.group(1))
                summaries[(corner, conditions)] = (match.group(1), match.group(3))
    return summaries


def summary_figures(text, names):
    """Figures of a bench that no row reads, from the 'name=number, ...' line that signoff sim printed."""
    pairs = []
    for item in text.split(","):
        match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", item)
        if not match:
            raise RecordError(f"garbled figure '{item.strip()}'")
        pairs.append(match.groups())
    return named_numbers(pairs, names, f"'{text.strip()}'", every=True)


def named_numbers(pairs, names, where, every=False):
    """The numbers of names among (name, text) pairs, all present; with every, each pair must parse."""
    found = {}
    for name, text in pairs:
        if every or name in names:
            try:
                found[name] = float(text)
            except ValueError:
                raise RecordError(f"{where}: garbled value of {name}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{where}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def post_reason(folder):
    """The measurement's own complaint in a run folder, if it made one."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        return ""
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.startswith("measure:")]
    return lines[-1] if lines else ""


def outcomes(out, log, bench, points, figures):
    """Figures or the reason they are missing, for every expected point."""
    values = read_values(os.path.join(out, "spec", "values.csv"), figures, bench)
    summaries = read_summaries(log, bench)
    found = []
    for key in points:
        corner, conditions, sample = key
        entry = values.get(key)
        summary = summaries.get((corner, conditions))
        where = entry["where"] if entry else summary[0] if summary else None
        if where is not None and sample is not None and entry is None:
            where = f"{where} sample {sample}"
        folder = run_folder(out, bench, where) if where else None
        if entry:
            found.append((key, folder, entry["figures"], ""))
            continue
        if summary is None:
            reason = "signoff ran no such point"
        else:
            reason = post_reason(folder) or summary[1]
        found.append((key, folder, {}, one_line(reason)))
    return found


def one_line(text):
    return re.sub(r"\s+", " ", text).strip()


# curves from the waveform files

def s11_curve_db(frequency, port, source, reference_ohm=50.0):
    """S11 in dB at every point, for a port behind reference_ohm fed by source (EMF)."""
    frequency = np.real(np.asarray(frequency))
    if len(frequency) == 0 or len(frequency) != len(port) or len(port) != len(source):
        raise MeasureError("the frequency, port and source vectors differ in length")
    if np.any(source == 0):
        raise MeasureError("the source is zero")
    magnitude = np.abs(2 * np.asarray(port) / np.asarray(source) - 1)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("a reflection is not finite")
    return frequency, 20 * np.log10(np.maximum(magnitude, 1e-15))


def s11_run_curve(folder):
    waves = measure.read_raw(os.path.join(folder, "s11.raw"))
    return s11_curve_db(measure.trace(waves, "frequency"), measure.trace(waves, "rf"),
                        measure.trace(waves, "rf_emf"))


def load_power_dbm(amplitude, load_ohm=LOAD_OHM):
    if not amplitude > 0:
        raise MeasureError("no IF line")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)


def compression_point_figures(waves, f_lo):
    """Conversion gain and IF power in the load at one input power."""
    time = measure.trace(waves, "time")
    output = measure.trace(waves, "if_p") - measure.trace(waves, "if_n")
    amplitude = measure.quadrature_amplitude(time, output, measure.IF_FREQUENCY)
    return measure.conversion_gain_db(waves, f_lo), load_power_dbm(amplitude)


def deck_text(path, pattern, missing):
    """The first group of a pattern in a deck, which must be there."""
    try:
        with open(path) as handle:
            match = re.search(pattern, handle.read())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not match:
        raise RecordError(f"{path} {missing}")
    return match.group(1)


def deck_powers(path="benches/compression.sp"):
    return [float(word) for word in deck_text(path, r"(?im)^\s*foreach\s+power\s+(.+)$", "has no foreach power line").split()]


# statistics of the mismatch samples

def sample_summary(samples, first=10):
    """Mean, standard deviation, worst (least) and worst of the first samples, by sample number."""
    ran = {sample: value for sample, value in samples.items() if value is not None}
    if len(ran) < 2:
        raise MeasureError("fewer than two samples ran")
    if any(not math.isfinite(value) for value in ran.values()):
        raise MeasureError("a sample is not finite")
    values = np.array(list(ran.values()))
    leading = sorted(samples)[:first]
    missing = [sample for sample in leading if samples[sample] is None]
    return {"samples": len(samples), "failed": len(samples) - len(ran),
            "mean_db": float(values.mean()), "std_db": float(values.std(ddof=1)),
            "worst_db": float(values.min()),
            "worst_first_db": None if missing or len(leading) < first else min(samples[sample] for sample in leading)}


# runs and tables

def commit_text():
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True)

    try:
        head = git("rev-parse", "--short", "HEAD")
        # the tables that the sweeps write themselves do not change what a sweep simulates
        state = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)runs")
    except OSError:
        return "an unknown commit"
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + " with uncommitted changes" * bool(state.stdout.strip())


def simulate(name, jobs, command_text):
    os.makedirs(SCRATCH, exist_ok=True)
    record = {"command": command_text, "commit": commit_text(), "calls": []}
    for call, bench, corners, conditions, samples in sweep_calls(name):
        out = os.path.join(OUT, call)
        command = sim_command(bench, corners, conditions, samples, out, jobs, sweep_config(name))
        print(" ".join(command), flush=True)
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise RecordError(f"cannot start signoff: {error}") from None
        log = os.path.join(SCRATCH, f"{call}.log")
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise RecordError(f"signoff sim for {call} failed (exit {result.returncode}), see {log}")
        record["calls"].append({"call": call, "command": " ".join(command), "exit": result.returncode})
    with open(os.path.join(SCRATCH, f"{name}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return record


def last_record(name):
    path = os.path.join(SCRATCH, f"{name}.json")
    if not os.path.isfile(path):
        raise RecordError(f"no record of a {name} run in {path}; run without --tabulate first")
    with open(path) as handle:
        return json.load(handle)


def call_outcomes(call, bench, corners, conditions, samples, figures):
    out = os.path.join(OUT, call)
    return outcomes(out, os.path.join(SCRATCH, f"{call}.log"), bench,
                    expected_points(corners, conditions, samples), figures)


def write_table(path, record, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        folders = ", ".join(os.path.join(OUT, call["call"]) for call in record["calls"])
        handle.write(f"# generated by {record['command']} at {record['commit']}, from the runs in {folders}, "
                     "and not edited by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"{path}: {len(rows)} rows")


def cell(value, digits=4):
    if value is None:
        return ""
    return f"{value:.{digits}f}"


def failures(rows, reason_index=-1):
    return sum(1 for row in rows if row[reason_index])


def tabulate_gain(record, figures):
    rows = []
    for call, bench, corners, conditions, samples in sweep_calls("gain"):
        for (corner, values, _), _, found, reason in call_outcomes(call, bench, corners, conditions, samples, figures):
            values = dict(values)
            rows.append([corner, int(values["lowgain"]), f"{values['f_lo']:.0f}",
                         f"{values['f_lo'] + measure.IF_FREQUENCY:.0f}", cell(found.get("gain_db"), 3),
                         cell(found.get("if_margin_db"), 2), cell(found.get("idd_ma"), 3), reason])
    write_table(os.path.join(RUNS, "gain_band.csv"), record,
                ["corner", "lowgain", "f_lo_hz", "f_rf_hz", "gain_db", "if_margin_db", "idd_ma", "failure"], rows)
    return failures(rows)


def tabulate_s11(record, figures):
    rows = []
    for call, bench, corners, conditions, samples in sweep_calls("s11"):
        for (corner, values, _), folder, found, reason in call_outcomes(call, bench, corners, conditions, samples,
                                                                        figures):
            values = dict(values)
            case = corner if call == "s11" else f"{corner}_{values['vdd']:.1f}v_{values['temp']:g}c"
            lowgain = int(values["lowgain"])
            if reason:
                rows.append([case, lowgain, "", "", reason])
                continue
            try:
                frequency, curve = s11_run_curve(folder)
            except MeasureError as error:
                rows.append([case, lowgain, "", "", one_line(f"measure: {error}")])
                continue
            if not math.isclose(curve.max(), found["s11_db"], abs_tol=1e-3):
                raise RecordError(f"the S11 curve of {folder} peaks at {curve.max():.4f} dB, "
                                  f"signoff has {found['s11_db']:.4f} dB")
            rows += [[case, lowgain, f"{point:.0f}", f"{value:.3f}", ""] for point, value in zip(frequency, curve)]
    write_table(os.path.join(RUNS, "s11_band.csv"), record, ["case", "lowgain", "f_hz", "s11_db", "failure"], rows)
    return failures(rows)


def tabulate_compression(record, figures):
    powers = deck_powers()
    curve_rows, point_rows = [], []
    for call, bench, corners, conditions, samples in sweep_calls("compression"):
        for (corner, values, _), folder, found, reason in call_outcomes(call, bench, corners, conditions, samples,
                                                                        figures):
            lowgain = int(dict(values)["lowgain"])
            point_rows.append([corner, lowgain, cell(found.get("p1db_dbm"), 2), reason])
            for power in powers:
                path = os.path.join(folder or "", f"compression_{measure.power_label(power)}.raw")
                try:
                    gain, if_dbm = compression_point_figures(measure.read_raw(path), COMPRESSION_F_LO)
                except MeasureError as error:
                    curve_rows.append([corner, lowgain, f"{power:g}", "", "", one_line(f"measure: {error}")])
                    continue
                curve_rows.append([corner, lowgain, f"{power:g}", f"{gain:.3f}", f"{if_dbm:.3f}", ""])
    write_table(os.path.join(RUNS, "compression.csv"), record,
                ["corner", "lowgain", "rf_dbm", "gain_db", "if_dbm", "failure"], curve_rows)
    write_table(os.path.join(RUNS, "p1db.csv"), record, ["corner", "lowgain", "p1db_dbm", "failure"], point_rows)
    return failures(curve_rows) + failures(point_rows)


def tabulate_isolation(record, figures):
    sample_rows, summary_rows = [], []
    for call, bench, corners, conditions, samples in sweep_calls("isolation"):
        by_lo = {}
        for (corner, values, sample), _, found, reason in call_outcomes(call, bench, corners, conditions, samples,
                                                                        figures):
            f_lo = dict(values)["f_lo"]
            value = found.get("lo_if_db")
            by_lo.setdefault(f_lo, {})[sample] = value
            sample_rows.append([corner, f"{f_lo:.0f}", sample, cell(value, 2), reason])
        for f_lo, samples_at in by_lo.items():
            try:
                summary = sample_summary(samples_at)
            except MeasureError as error:
                summary_rows.append([f"{f_lo:.0f}", len(samples_at), len(samples_at), "", "", "", "",
                                     f"measure: {error}"])
                continue
            summary_rows.append([f"{f_lo:.0f}", summary["samples"], summary["failed"], cell(summary["mean_db"], 2),
                                 cell(summary["std_db"], 2), cell(summary["worst_db"], 2),
                                 cell(summary["worst_first_db"], 2),
                                 "" if summary["worst_first_db"] is not None else "a sample of the first 10 failed"])
    write_table(os.path.join(RUNS, "isolation_samples.csv"), record,
                ["corner", "f_lo_hz", "sample", "lo_if_db", "failure"], sample_rows)
    write_table(os.path.join(RUNS, "isolation_summary.csv"), record,
                ["f_lo_hz", "samples", "failed", "mean_db", "std_db", "worst_db", "worst_first_10_db", "failure"],
                summary_rows)
    return failures(sample_rows) + sum(int(row[2]) > 0 or bool(row[-1]) for row in summary_rows)


def deck_lo_dbm(bench, folder="benches"):
    """The LO level that a bench's deck sets when signoff names none, as the tables print it."""
    path = os.path.join(folder, f"{bench}.sp")
    text = deck_text(path, r"(?im)^\.param\b[^\n]*?\blo_dbm=(\S+)", "sets no lo_dbm")
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{path}: garbled lo_dbm '{text}'") from None


def lo_text(level):
    """An LO level for a table: 'off' for the decks' -300 dBm, which turns the source off."""
    return "off" if level <= -200 else f"{level:g}"


def stress_points(sweep, figures):
    """Each point of a sweep of walking benches: call, bench, corner, conditions, LO text, peak, figures, failure
    and run folder."""
    for call, bench, corners, conditions, samples in sweep_calls(sweep):
        for (corner, values, _), folder, found, reason in call_outcomes(call, bench, corners, conditions, samples,
                                                                        figures):
            values = dict(values)
            level = values["lo_dbm"] if "lo_dbm" in values else deck_lo_dbm(bench)
            peak = found.get("vce_peak_v", found.get("vce_max_v"))
            yield call, bench, corner, values, lo_text(level), peak, found, reason, folder


def tabulate_sequencing(record, figures):
    rows = []
    for call, _, corner, values, level, peak, found, reason, _ in stress_points("sequencing", figures):
        rows.append([call, corner, f"{values['temp']:g}", int(values["lowgain"]), f"{values.get('iref_on', 1):g}",
                     level, cell(peak, 4), cell(found.get("settle_ns"), 1), reason])
    write_table(os.path.join(RUNS, "sequencing.csv"), record,
                ["case", "corner", "temp", "lowgain", "iref_fraction", "lo_dbm", "vce_peak_v", "settle_ns", "failure"],
                rows)
    return failures(rows)


def tabulate_bias_route(record, figures):
    rows = []
    for _, bench, corner, values, level, peak, _, reason, _ in stress_points("bias_route", figures):
        rows.append([bench, corner, f"{values['temp']:g}", int(values["lowgain"]), level,
                     f"{values['route_bias'] * 1e15:g}", cell(peak, 4), reason])
    write_table(os.path.join(RUNS, "bias_route.csv"), record,
                ["bench", "corner", "temp", "lowgain", "lo_dbm", "route_bias_ff", "vce_peak_v", "failure"], rows)
    return failures(rows)


def worst_device(folder):
    """The device that the walking post named first, the one with the largest collector-emitter voltage."""
    path = os.path.join(folder or "", "post.log")
    if not os.path.isfile(path):
        raise RecordError(f"no post log in the run folder '{folder}'")
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"device (\S+): ", line)
            if match:
                return match.group(1)
    raise RecordError(f"{path} names no device")


def tabulate_startup_extracted(record, figures):
    rows = []
    for _, _, corner, values, level, peak, _, reason, folder in stress_points("startup_extracted", figures):
        rows.append([corner, f"{values['temp']:g}", int(values["lowgain"]), level, f"{values['rf_dbm']:g}",
                     cell(peak, 4), worst_device(folder) if peak is not None else "", reason])
    write_table(os.path.join(RUNS, "startup_extracted.csv"), record,
                ["corner", "temp", "lowgain", "lo_dbm", "rf_dbm", "vce_max_v", "device", "failure"], rows)
    return failures(rows)


def safe_rf_dbm(rows, limit=VCE_LIMIT_V):
    """Highest RF power up to which every point of every case holds the limit, and the first that fails.

    A point without a figure fails the call unless a lower power already passed the limit.
    """
    by_power = {}
    for row in rows:
        by_power.setdefault(float(row["rf_dbm"]), []).append(row)
    if not by_power:
        raise MeasureError("no overdrive points")
    safe = None
    for power in sorted(by_power):
        values, missing = [], []
        for row in by_power[power]:
            if row["failure"] or row["vce_max_v"] in ("", None):
                missing.append(f"{row['corner']}, {row['temp']} C: {row['failure']}")
                continue
            value = float(row["vce_max_v"])
            if not math.isfinite(value):
                raise MeasureError(f"a collector-emitter voltage at {power:g} dBm is not finite")
            values.append(value)
        if values and max(values) > limit:
            return safe, power
        if missing:
            raise MeasureError(f"no figure at {power:g} dBm ({'; '.join(missing)})")
        safe = power
    return safe, None


def tabulate_overdrive(record, figures):
    rows = []
    for call, bench, corners, conditions, samples in sweep_calls("overdrive"):
        for (corner, values, _), _, found, reason in call_outcomes(call, bench, corners, conditions, samples, figures):
            values = dict(values)
            rows.append([corner, f"{values['temp']:g}", int(values["lowgain"]), f"{values['lo_dbm']:g}",
                         f"{values['rf_dbm']:g}", cell(found.get("vce_max_v"), 4), reason])
    write_table(os.path.join(RUNS, "overdrive.csv"), record,
                ["corner", "temp", "lowgain", "lo_dbm", "rf_dbm", "vce_max_v", "failure"], rows)
    return failures(rows)


def tabulate_lo_power(record, figures):
    gain_rows, isolation_rows = [], []
    for call, bench, corners, conditions, samples in sweep_calls("lo_power"):
        found_points = call_outcomes(call, bench, corners, conditions, samples, figures)
        if bench == "conv":
            for (corner, values, _), _, found, reason in found_points:
                values = dict(values)
                gain_rows.append([corner, int(values["lowgain"]), f"{values['lo_dbm']:g}",
                                  cell(found.get("gain_db"), 3), cell(found.get("if_margin_db"), 2),
                                  cell(found.get("idd_ma"), 3), reason])
            continue
        by_case = {}
        for (corner, values, sample), _, found, reason in found_points:
            by_case.setdefault((corner, dict(values)["lo_dbm"]), {})[sample] = found.get("lo_if_db")
        for (corner, lo_dbm), samples_at in by_case.items():
            try:
                summary = sample_summary(samples_at)
            except MeasureError as error:
                isolation_rows.append([corner, f"{lo_dbm:g}", len(samples_at), len(samples_at), "", "", "",
                                       f"measure: {error}"])
                continue
            isolation_rows.append([corner, f"{lo_dbm:g}", summary["samples"], summary["failed"],
                                   cell(summary["mean_db"], 2), cell(summary["std_db"], 2),
                                   cell(summary["worst_db"], 2), ""])
    write_table(os.path.join(RUNS, "lo_power_gain.csv"), record,
                ["corner", "lowgain", "lo_dbm", "gain_db", "if_margin_db", "idd_ma", "failure"], gain_rows)
    write_table(os.path.join(RUNS, "lo_power_isolation.csv"), record,
                ["corner", "lo_dbm", "samples", "failed", "mean_db", "std_db", "worst_db", "failure"],
                isolation_rows)
    return failures(gain_rows) + sum(int(row[3]) > 0 or bool(row[-1]) for row in isolation_rows)


def tabulate_lo_route(record, figures):
    rows = []
    for call, bench, corners, conditions, samples in sweep_calls("lo_route"):
        summaries = read_summaries(os.path.join(SCRATCH, f"{call}.log"), bench)
        for corner, values, _ in expected_points(corners, conditions, samples):
            named = dict(values)
            row = [corner, f"{named['f_lo']:.0f}", f"{named['route_lo_q'] * 1e15:g}",
                   f"{named['route_collector'] * 1e15:g}"]
            summary = summaries.get((corner, values))
            if summary is None:
                rows.append(row + [""] * len(LO_ROUTE_FIGURES) + ["signoff ran no such point"])
                continue
            try:
                found = summary_figures(summary[1], LO_ROUTE_FIGURES)
            except RecordError as error:
                reason = post_reason(run_folder(os.path.join(OUT, call), bench, summary[0]))
                rows.append(row + [""] * len(LO_ROUTE_FIGURES) + [one_line(reason or f"{summary[1]} ({error})")])
                continue
            rows.append(row + [cell(found["lo_amp_v"], 4), cell(found["idd_ma"], 3), cell(found["vce_max_v"], 4), ""])
    write_table(os.path.join(RUNS, "lo_route.csv"), record,
                ["corner", "f_lo_hz", "route_lo_q_ff", "route_collector_ff", *LO_ROUTE_FIGURES, "failure"], rows)
    return failures(rows)


MODEL_FIGURES = ("gain_high_db", "gain_low_db", "iip3_low_dbm", "iip3_high_dbm", "p1db_high_dbm", "nf_ssb_high_db")


def printed_figures(path, names):
    """The figures that a command bench printed as 'name = number' lines in its log."""
    if not os.path.isfile(path):
        raise RecordError(f"no log {path}")
    pairs = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                pairs.append(match.groups())
    return named_numbers(pairs, names, path)


def tabulate_model(record, figures):
    rows = []
    for call, bench, corners, conditions, samples in sweep_calls("model"):
        out = os.path.join(OUT, call)
        for corner in corners:
            log = os.path.join(run_folder(out, bench, corner), "command.log")
            try:
                found = printed_figures(log, MODEL_FIGURES)
            except RecordError as error:
                rows.append([corner] + [""] * len(MODEL_FIGURES) + [one_line(str(error))])
                continue
            rows.append([corner] + [cell(found[name], 3) for name in MODEL_FIGURES] + [""])
    write_table(os.path.join(RUNS, "model.csv"), record, ["corner", *MODEL_FIGURES, "failure"], rows)
    return failures(rows)


TABULATE = {"gain": tabulate_gain, "s11": tabulate_s11, "compression": tabulate_compression,
            "isolation": tabulate_isolation, "sequencing": tabulate_sequencing,
            "model": tabulate_model, "overdrive": tabulate_overdrive, "lo_power": tabulate_lo_power,
            "lo_route": tabulate_lo_route, "bias_route": tabulate_bias_route,
            "startup_extracted": tabulate_startup_extracted}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=list(TABULATE))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--tabulate", action="store_true", help="rewrite the tables from the last runs")
    arguments = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3", "benches/record.py", *[word for word in words if word != "--tabulate"]])
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    try:
        if arguments.tabulate:
            record = last_record(arguments.sweep)
        else:
            record = simulate(arguments.sweep, arguments.jobs, command)
        failed = TABULATE[arguments.sweep](record, row_figures(sweep_config(arguments.sweep)))
    except (RecordError, MeasureError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"record: {failed} rows of the {arguments.sweep} sweep hold a failure", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
