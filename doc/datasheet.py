#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the recorded runs and the last sign-off reports."""

import argparse
import csv
import json
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import record

CONFIG = "signoff/navband_micromixer.toml"
CORE_CONFIG = "signoff/navband_core.toml"
REPORT = "build/signoff/navband_micromixer/report.json"
CORE_REPORT = "build/signoff/navband_core/report.json"
PAGE = "doc/datasheet.md"
RUN_TABLES = {
    "gain": "runs/gain_band.csv",
    "s11": "runs/s11_band.csv",
    "compression": "runs/compression.csv",
    "p1db": "runs/p1db.csv",
    "isolation": "runs/isolation_samples.csv",
    "isolation_summary": "runs/isolation_summary.csv",
    "sequencing": "runs/sequencing.csv",
    "overdrive": "runs/overdrive.csv",
    "lo_power_gain": "runs/lo_power_gain.csv",
    "lo_power_isolation": "runs/lo_power_isolation.csv",
    "startup_extracted": "runs/startup_extracted.csv",
}
MODEL_TABLE = "runs/model.csv"
MODEL_COLUMNS = ["corner", "gain_high_db", "gain_low_db", "iip3_low_dbm", "iip3_high_dbm", "p1db_high_dbm",
                 "nf_ssb_high_db"]
RANGE_NAMES = {0: "high", 1: "low"}
# each case's sequence and, where the LO runs, its frequency and the RF; the LO levels come from the table
SEQUENCING_CASES = {
    "powerup": ("iref 0.5 us behind a 1 us supply ramp", ""),
    "powerup_no_iref": ("iref absent, 1 us supply ramp", ""),
    "vce_no_iref": ("", "4.75 GHz, RF at -12 dBm"),
    "iref_step": ("iref removed in 1 ns", "4.75 GHz, RF at -12 dBm"),
    "range_switch": ("lowgain toggled into the range given", "5 GHz, RF at -12 dBm"),
    "startup": ("20 ns supply edge with iref present", ""),
    "startup_signals": ("20 ns supply edge with iref present", "4.75 GHz, RF at -12 dBm"),
}
PINS = [
    ("vcc", "supply", "3.0 to 3.6 V supply, rising in 20 ns or more"),
    ("gnd", "supply", "ground and substrate"),
    ("rf", "input", "RF input, 4.9 to 5.9 GHz, 50 ohm, AC-coupled on chip"),
    ("lo_p", "input", "LO input, positive side, 100 ohm differential with lo_n, AC-coupled on chip"),
    ("lo_n", "input", "LO input, negative side"),
    ("if_p", "output", "IF output, positive side, DC-coupled emitter follower"),
    ("if_n", "output", "IF output, negative side"),
    ("iref", "input", "200 uA bias reference into the pin, which sits at 1.8 to 2.2 V; iref absent is standby"),
    ("lowgain", "input", "CMOS level, 0 selects the high-gain range and vcc the low-gain range"),
]


class DatasheetError(Exception):
    pass


# inputs

def read_table(path, columns):
    """Comment line and rows of a recorded table; every column named must be there."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise DatasheetError(f"{path} holds no table")
    reader = csv.DictReader(body)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path} lacks the columns {', '.join(missing)}")
    rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return (comments[0] if comments else ""), rows


def number(row, column):
    """A recorded figure, or None where the run failed."""
    text = (row.get(column) or "").strip()
    if not text:
        return None
    try:
        return record.measure.finite_number(text, column)
    except record.MeasureError as error:
        raise DatasheetError(f"garbled {error}") from None


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    for name, check in report["checks"].items():
        if "status" not in check or any("name" not in item or "status" not in item for item in check.get("items", [])):
            raise DatasheetError(f"{path}: the check {name} has no status or an item without one")
    return report


def read_block_diagram(path="README.md"):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        match = re.search(r"```\n(.*?)```", handle.read(), re.S)
    if not match:
        raise DatasheetError(f"{path} holds no block diagram")
    return match.group(1).rstrip("\n")


def check_pins(path="spice/navband_micromixer.spice"):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        match = re.search(r"(?im)^\.subckt\s+navband_micromixer\s+(.*)$", handle.read())
    if not match:
        raise DatasheetError(f"{path} has no navband_micromixer subcircuit")
    ports = match.group(1).split()
    ports = ports[:ports.index("params:")] if "params:" in ports else ports
    if ports != [pin for pin, _, _ in PINS]:
        raise DatasheetError(f"the ports of navband_micromixer are {' '.join(ports)}, the pin table differs")


# picks

def extreme(rows, column, highest):
    """The row with the largest (or smallest) figure, skipping failed runs."""
    measured = [(number(row, column), row) for row in rows]
    measured = [(value, row) for value, row in measured if value is not None]
    if not measured:
        raise DatasheetError(f"no run has a {column}")
    pick = max if highest else min
    return pick(measured, key=lambda pair: pair[0])


def failed(rows):
    return [row for row in rows if (row.get("failure") or "").strip()]


def select(rows, **conditions):
    return [row for row in rows if all(row[key] == str(value) for key, value in conditions.items())]


def corner_spread(rows, column, by):
    """Largest spread of a figure across corners, over the values of column by."""
    groups = {}
    for row in rows:
        value = number(row, column)
        if value is not None:
            groups.setdefault(row[by], []).append(value)
    spreads = [(max(values) - min(values), key) for key, values in groups.items() if len(values) > 1]
    if not spreads:
        raise DatasheetError(f"no {by} has {column} at two corners")
    return max(spreads)


def typical(rows, column, unit, digits, highest=False, **conditions):
    """Worst of a figure at tt under the conditions given, or nothing where no run has it."""
    values = [number(row, column) for row in select(rows, corner="tt", **conditions)]
    values = [value for value in values if value is not None]
    if not values:
        return ""
    return f"{(max if highest else min)(values):.{digits}f} {unit}"


def ghz(hertz_text):
    return f"{float(hertz_text) / 1e9:.2f} GHz"


def span(values, unit, digits):
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return f"{low} {unit}" if low == high else f"{low} to {high} {unit}"


# plots

def plot_setup():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
    if os.path.getsize(path) > 100_000:
        raise DatasheetError(f"{path} is over 100 kB")


CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}


def plot_gain(pyplot, rows, path):
    figure, axes = pyplot.subplots(figsize=(8, 3.6))
    for lowgain, style in ((0, "-"), (1, "--")):
        for corner, colour in CORNER_COLOURS.items():
            points = [(float(row["f_rf_hz"]) / 1e9, number(row, "gain_db"))
                      for row in select(rows, corner=corner, lowgain=lowgain)]
            points = [point for point in points if point[1] is not None]
            if points:
                axes.plot(*zip(*points), style, color=colour, marker=".", markersize=3,
                          label=f"{corner}, {RANGE_NAMES[lowgain]} range")
    for limit in (10, 2):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("RF frequency (GHz), IF 150 MHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, figure, path)


def plot_s11(pyplot, rows, path):
    figure, axes = pyplot.subplots(figsize=(8, 3.6))
    cases = list(dict.fromkeys(row["case"] for row in rows))
    colours = dict(zip(cases, ["tab:blue", "tab:orange", "tab:red", "tab:purple", "tab:green", "tab:brown"]))
    for case in cases:
        for lowgain, style in ((0, "-"), (1, "--")):
            points = [(float(row["f_hz"]) / 1e9, number(row, "s11_db"))
                      for row in select(rows, case=case, lowgain=lowgain) if row["f_hz"]]
            if points:
                axes.plot(*zip(*points), style, color=colours[case], label=f"{case}, {RANGE_NAMES[lowgain]} range")
    axes.axhline(-10, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, figure, path)


def plot_compression(pyplot, rows, points, model, path):
    figure, axes = pyplot.subplots(figsize=(8, 3.8))
    styles = {("tt", 0): ("tab:blue", "-"), ("slow_cold", 0): ("tab:orange", "-"),
              ("tt", 1): ("tab:blue", "--"), ("slow_cold", 1): ("tab:orange", "--")}
    for (corner, lowgain), (colour, style) in styles.items():
        curve = [(number(row, "rf_dbm"), number(row, "if_dbm")) for row in select(rows, corner=corner, lowgain=lowgain)]
        curve = [pair for pair in curve if pair[1] is not None]
        if not curve:
            continue
        label = f"{corner}, {RANGE_NAMES[lowgain]} range"
        axes.plot(*zip(*curve), style, color=colour, marker="o", markersize=3, label=label)
        start = min(curve)
        axes.plot([start[0], 0], [start[1], start[1] - start[0]], ":", color=colour, linewidth=0.8)
        for row in select(points, corner=corner, lowgain=lowgain):
            p1db = number(row, "p1db_dbm")
            if p1db is not None:
                axes.axvline(p1db, color=colour, linestyle=style, linewidth=0.8, alpha=0.6)
    right = 2.0
    if model:
        for column, colour, name in (("iip3_high_dbm", "tab:green", "high"), ("iip3_low_dbm", "tab:purple", "low")):
            for row in select(model, corner="tt"):
                value = number(row, column)
                if value is not None:
                    axes.axvline(value, color=colour, linewidth=1.2, label=f"model IIP3, {name} range, tt")
                    right = max(right, value + 2)
    axes.set_xlabel("available RF power (dBm), 5.15 GHz")
    axes.set_ylabel("IF power in 1 kohm (dBm)")
    axes.set_xlim(-32, right)
    axes.legend(fontsize=7)
    save(pyplot, figure, path)


def plot_isolation(pyplot, rows, path):
    figure, axes = pyplot.subplots(figsize=(8, 3.2))
    for f_lo, colour in zip(sorted({row["f_lo_hz"] for row in rows}, key=float), ["tab:blue", "tab:red"]):
        values = [number(row, "lo_if_db") for row in select(rows, f_lo_hz=f_lo)]
        values = [value for value in values if value is not None]
        axes.hist(values, bins=30, alpha=0.55, color=colour, label=f"f_lo {ghz(f_lo)}, {len(values)} samples")
    axes.axvline(30, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("LO-to-IF isolation (dB)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    save(pyplot, figure, path)


# page

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def model_rows(model, gain):
    """Rows of the characteristics table that come from runs/model.csv."""
    if model is None:
        reason = "not recorded, runs/model.csv does not exist yet"
        return [["Low-range IIP3", "worst corner", "at least -3 dBm", reason, "", "", "model", ""],
                ["High-range single-sideband NF (stretch, an estimate from .noise)", "", "at most 14 dB",
                 reason, "", "", "model", ""],
                ["Model gain less extracted gain, high range", "tt, 5.15 GHz", "within 1 dB", reason, "", "",
                 "model and extracted", ""]]
    rows = []
    model_gain = [number(row, "gain_high_db") for row in select(model, corner="tt")]
    extracted_gain = [number(row, "gain_db") for row in select(gain, corner="tt", lowgain=0, f_rf_hz="5150000000")]
    if model_gain and extracted_gain and model_gain[0] is not None and extracted_gain[0] is not None:
        error = model_gain[0] - extracted_gain[0]
        rows.append(["Model gain less extracted gain, high range", "tt, 5.15 GHz", "within 1 dB", f"{error:+.2f} dB",
                     "tt", f"{model_gain[0]:.2f} dB against {extracted_gain[0]:.2f} dB", "model and extracted",
                     f"{MODEL_TABLE}, {RUN_TABLES['gain']}"])
    else:
        rows.append(["Model gain less extracted gain, high range", "tt, 5.15 GHz", "within 1 dB",
                     "no tt gain in both tables", "", "", "model and extracted", ""])
    for column, name, limit, highest, unit in (
            ("iip3_low_dbm", "Low-range IIP3", "at least -3 dBm", False, "dBm"),
            ("iip3_high_dbm", "High-range IIP3", "", False, "dBm"),
            ("p1db_high_dbm", "High-range input P1dB", "at least -12 dBm (stretch)", False, "dBm"),
            ("nf_ssb_high_db", "High-range single-sideband NF (stretch, an estimate from .noise)", "at most 14 dB",
             True, "dB")):
        value, row = extreme(model, column, highest)
        rows.append([name, "5.15 GHz", limit, f"{value:.2f} {unit}", row["corner"],
                     typical(model, column, unit, 2, highest), "model", MODEL_TABLE])
    return rows


def characteristics(tables, model, report):
    gain, s11, p1db = tables["gain"][1], tables["s11"][1], tables["p1db"][1]
    summary, sequencing = tables["isolation_summary"][1], tables["sequencing"][1]
    rows = []

    for lowgain, limit in ((0, "at least 10 dB"), (1, "at least 2 dB")):
        chosen = select(gain, lowgain=lowgain)
        value, row = extreme(chosen, "gain_db", False)
        band = [number(one, "gain_db") for one in select(chosen, corner="tt")]
        band = [one for one in band if one is not None]
        rows.append([f"Conversion gain, {RANGE_NAMES[lowgain]} range", "RF 4.9 to 5.9 GHz at -30 dBm", limit,
                     f"{value:.2f} dB", f"{row['corner']}, RF {ghz(row['f_rf_hz'])}",
                     span(band, "dB", 2) if band else "", "extracted", RUN_TABLES["gain"]])
    spread, frequency = corner_spread(select(gain, lowgain=0), "gain_db", "f_rf_hz")
    at_band_centre = corner_spread(select(gain, lowgain=0, f_rf_hz="5150000000"), "gain_db", "f_rf_hz")[0]
    rows.append(["High-range gain spread across corners", "RF 4.9 to 5.9 GHz", "within 3 dB", f"{spread:.2f} dB",
                 f"RF {ghz(frequency)}", f"{at_band_centre:.2f} dB at 5.15 GHz", "extracted", RUN_TABLES["gain"]])
    for lowgain, limit in ((0, "at least 20 dB"), (1, "")):
        value, row = extreme(select(gain, lowgain=lowgain), "if_margin_db", False)
        rows.append([f"IF line over every other line to 10 GHz, {RANGE_NAMES[lowgain]} range", "RF 4.9 to 5.9 GHz",
                     limit, f"{value:.1f} dB", f"{row['corner']}, RF {ghz(row['f_rf_hz'])}",
                     typical(gain, "if_margin_db", "dB", 1, lowgain=lowgain), "extracted", RUN_TABLES["gain"]])
    value, row = extreme(select(gain, corner="tt"), "idd_ma", True)
    rows.append(["Supply current, 3.3 V, 27 C", "LO applied, both ranges", "at most 16 mA", f"{value:.2f} mA",
                 f"tt, {RANGE_NAMES[int(row['lowgain'])]} range",
                 " and ".join(f"{typical(gain, 'idd_ma', 'mA', 2, True, lowgain=lowgain, f_rf_hz='5150000000')} "
                              f"({RANGE_NAMES[lowgain]})" for lowgain in (0, 1)) + " at 5.15 GHz",
                 "extracted", RUN_TABLES["gain"]])
    value, row = extreme(gain, "idd_ma", True)
    rows.append(["Supply current over the corners", "LO applied, both ranges", "", f"{value:.2f} mA",
                 f"{row['corner']}, {RANGE_NAMES[int(row['lowgain'])]} range", "", "extracted", RUN_TABLES["gain"]])

    corners = [row for row in s11 if row["case"] in record.CORNERS]
    crossing = [row for row in s11 if row["case"] not in record.CORNERS]
    for name, chosen in (("RF-pin S11, both ranges", corners), ("RF-pin S11 at 3.0 V and 105 C, ss", crossing)):
        value, row = extreme(chosen, "s11_db", True)
        at_tt = [number(one, "s11_db") for one in select(chosen, case="tt")]
        at_tt = [one for one in at_tt if one is not None]
        rows.append([name, "4.9 to 5.9 GHz, no pad or ESD", "at most -10 dB", f"{value:.2f} dB",
                     f"{row['case']}, {RANGE_NAMES[int(row['lowgain'])]} range, {ghz(row['f_hz'])}",
                     f"{max(at_tt):.2f} dB" if at_tt else "", "extracted", RUN_TABLES["s11"]])

    value, row = extreme(summary, "worst_first_10_db", False)
    means = ", ".join(f"{number(one, 'mean_db'):.1f} dB mean at {ghz(one['f_lo_hz'])}" for one in summary
                      if number(one, "mean_db") is not None)
    rows.append(["LO-to-IF isolation, worst of the first 10 mismatch samples", "tt, high range, LO at -5 dBm",
                 "at least 30 dB", f"{value:.1f} dB", f"f_lo {ghz(row['f_lo_hz'])}", means, "extracted",
                 RUN_TABLES["isolation_summary"]])
    value, row = extreme(summary, "worst_db", False)
    rows.append(["LO-to-IF isolation, worst of every mismatch sample", "tt, high range, LO at -5 dBm", "",
                 f"{value:.1f} dB", f"f_lo {ghz(row['f_lo_hz'])}, {row['samples']} samples", "", "extracted",
                 RUN_TABLES["isolation_summary"]])

    for lowgain, limit in ((0, "at least -12 dBm (stretch)"), (1, "")):
        chosen = select(p1db, lowgain=lowgain)
        try:
            value, row = extreme(chosen, "p1db_dbm", False)
        except DatasheetError:
            reasons = "; ".join(f"{one['corner']}: {one['failure']}" for one in failed(chosen))
            rows.append([f"Input P1dB, {RANGE_NAMES[lowgain]} range", "5.15 GHz, f_lo 5 GHz", limit,
                         f"not found ({reasons})", "", "", "extracted", RUN_TABLES["p1db"]])
            continue
        missing = [one["corner"] for one in failed(chosen)]
        rows.append([f"Input P1dB, {RANGE_NAMES[lowgain]} range", "5.15 GHz, f_lo 5 GHz", limit, f"{value:.2f} dBm",
                     row["corner"] + (f" (not found at {', '.join(missing)})" if missing else ""),
                     typical(chosen, "p1db_dbm", "dBm", 2), "extracted", RUN_TABLES["p1db"]])
    rows += model_rows(model, gain)
    ripple = report["figures"].get("spec.supply_ripple_to_if")
    rows.append(["Supply ripple to IF line", "10 mV at 5.15 GHz on vcc, high range", "",
                 "not in the sign-off report" if ripple is None else f"{ripple:.1f} dB", "tt" if ripple is not None else "",
                 "", "extracted", "sign-off row supply_ripple_to_if"])

    value, name, where = largest_vce(report)
    rows.append(["Largest npn13G2 collector-emitter voltage", "3.6 V, -40 and 105 C, every collector-emitter row",
                 "at most 1.5 V", f"{value:.3f} V", f"{name}, {where}", "", "extracted", f"sign-off row {name}"])
    biased = [one for one in sequencing if one["case"] not in UNBIASED_CASES]
    value, row = extreme(biased, "settle_ns", True)
    rows.append(["Bias settling", "1 us ramp and 20 ns supply edge, 3.6 V", "at most 1000 ns", f"{value:.0f} ns",
                 f"{row['case']}, {row['corner']}, {row['temp']} C", typical(biased, "settle_ns", "ns", 0, True),
                 "extracted", RUN_TABLES["sequencing"]])
    return rows


# sequencing cases that run with iref absent, where the core stays in standby
UNBIASED_CASES = ("powerup_no_iref",)


def signal_words(case, rows, signal):
    """The LO levels of a case's rows with its frequency and RF, or that both are off."""
    levels = sorted({row.get("lo_dbm") or "" for row in rows}, key=lambda level: (level != "off", level))
    if levels == ["off"] and not signal:
        return "LO and RF off"
    if "off" in levels or "" in levels or not signal:
        raise DatasheetError(f"{RUN_TABLES['sequencing']}: the LO levels of {case} ({', '.join(levels)}) "
                             "do not fit its description")
    levels = sorted(levels, key=float)
    return f"LO at {' and '.join(levels)} dBm and {signal}"


def sequencing_rows(rows):
    """Worst of each sequencing case, and of each iref level where a case runs at several."""
    found = []
    groups = {}
    for row in rows:
        # tables recorded before the iref levels were added ran vce_no_iref with iref absent only
        level = row.get("iref_fraction") or ("0" if row["case"] == "vce_no_iref" else "1")
        groups.setdefault((row["case"], level), []).append(row)
    levels = {}
    for case, level in groups:
        levels.setdefault(case, []).append(level)
    for (case, level), chosen in groups.items():
        if case not in SEQUENCING_CASES:
            raise DatasheetError(f"{RUN_TABLES['sequencing']} has a case {case} that the datasheet does not describe")
        sequence, signal = SEQUENCING_CASES[case]
        if case == "vce_no_iref":
            sequence = "iref absent" if float(level) == 0 else f"iref at {100 * float(level):g}% of 200 uA"
        description = f"{sequence}, {signal_words(case, chosen, signal)}"
        value, row = extreme(chosen, "vce_peak_v", True)
        settle = [number(one, "settle_ns") for one in chosen]
        settle = [one for one in settle if one is not None]
        if case in UNBIASED_CASES:
            # with iref absent the core stays in standby, so there is no bias to settle
            settling = "none, standby"
        else:
            settling = f"{max(settle):.0f} ns" if settle else "not printed"
        found.append([case, description, f"{value:.3f} V",
                      f"{row['corner']}, {row['temp']} C, {RANGE_NAMES[int(row['lowgain'])]} range",
                      settling, len(failed(chosen))])
    missing = [case for case in SEQUENCING_CASES if case not in levels and case != "iref_step"]
    if missing:
        raise DatasheetError(f"{RUN_TABLES['sequencing']} has no case {', '.join(missing)}")
    return found


def startup_extracted_rows(rows):
    """Largest collector-emitter voltage of the extracted supply-edge sweep at each RF level."""
    found = []
    for power in sorted({row["rf_dbm"] for row in rows}, key=float):
        chosen = select(rows, rf_dbm=power)
        levels = sorted({row["lo_dbm"] for row in chosen}, key=float)
        value, row = extreme(chosen, "vce_max_v", True)
        found.append([f"LO at {' and '.join(levels)} dBm and 4.75 GHz, RF at {power} dBm", f"{value:.3f} V",
                      f"{row['device']}, {row['corner']}, {row['temp']} C, {RANGE_NAMES[int(row['lowgain'])]} range",
                      len(failed(chosen))])
    return found


def edge_at_rating(rows, rating):
    """What the extracted supply-edge sweep shows at the RF rating, or that it does not reach it."""
    power = rating.split()[0]
    chosen = [row for row in rows if float(row["rf_dbm"]) == float(power)]
    if not chosen:
        return f"the 20 ns supply edge is not recorded at {power} dBm"
    value, row = extreme(chosen, "vce_max_v", True)
    note = (f"on the 20 ns supply edge at {power} dBm, with every cell extracted, {value:.3f} V at most ({row['corner']}, "
            f"{row['temp']} C, {RANGE_NAMES[int(row['lowgain'])]} range, LO at {row['lo_dbm']} dBm, "
            f"{RUN_TABLES['startup_extracted']})")
    missing = failed(chosen)
    return note + (f", {len(missing)} of {len(chosen)} runs failed" if missing else "")


def overdrive_rating(rows):
    """The absolute maximum RF input from the overdrive sweep, and the note beside it."""
    try:
        safe, first_over = record.safe_rf_dbm(rows)
    except (record.MeasureError, ValueError) as error:
        raise DatasheetError(f"{RUN_TABLES['overdrive']}: {error}") from None
    if safe is None:
        raise DatasheetError(f"{RUN_TABLES['overdrive']}: every RF level overstresses an npn13G2")
    value, row = extreme([one for one in rows if float(one["rf_dbm"]) <= safe], "vce_max_v", True)
    note = (f"largest collector-emitter voltage {value:.3f} V up to {safe:g} dBm ({row['corner']}, {row['temp']} C, "
            f"{RANGE_NAMES[int(row['lowgain'])]} range, LO at {row['lo_dbm']} dBm, 3.6 V)")
    if first_over is not None:
        over, where = extreme(select(rows, rf_dbm=f"{first_over:g}"), "vce_max_v", True)
        note += f"; {over:.3f} V at {first_over:g} dBm ({where['corner']}, {where['temp']} C)"
    return f"{safe:g} dBm available", note


def lo_power_rows(gain, isolation):
    """Worst gain of each range and worst isolation at each LO level over the corners."""
    levels = sorted({float(row["lo_dbm"]) for row in gain} | {float(row["lo_dbm"]) for row in isolation})
    found = []
    for level in levels:
        line = [f"{level:g} dBm"]
        for lowgain in (0, 1):
            chosen = [row for row in gain if float(row["lo_dbm"]) == level and int(row["lowgain"]) == lowgain]
            value, row = extreme(chosen, "gain_db", False)
            line.append(f"{value:.2f} dB ({row['corner']})")
        chosen = [row for row in isolation if float(row["lo_dbm"]) == level]
        value, row = extreme(chosen, "worst_db", False)
        line.append(f"{value:.1f} dB ({row['corner']}, {row['samples']} samples)")
        found.append(line)
    return found


def item_status(item):
    return "open" if "pending" in item else item["status"]


def check_rows(report):
    rows = []
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(1 for item in items if item["status"] == "pass")
        rows.append([name, check["status"], f"{passed} of {len(items)}" if items else ""])
    return rows


def merge_checks(report, core_report):
    mixer = {row[0]: row[1:] for row in check_rows(report)}
    core = {row[0]: row[1:] for row in check_rows(core_report)}
    return [[name, *mixer.get(name, ["", ""]), *core.get(name, ["", ""])] for name in dict.fromkeys([*mixer, *core])]


def signoff_rows(report, label):
    """Rows, goals and stretch rows of a report, with the result that the report gives."""
    rows = []
    for check in ("spec", "goals"):
        for item in report["checks"].get(check, {}).get("items", []):
            if check == "spec" and item["name"] == "corners":
                continue
            text = item["text"]
            if len(text) > 160 and "; " in text:
                text = text.split("; ")[0]
            rows.append([label, item["name"], item_status(item), text])
        for note in report["checks"].get(check, {}).get("notes", []):
            match = re.match(r"stretch row (\S+), ([^:]+): (.*)$", note)
            if match:
                rows.append([label, match.group(1), f"{match.group(2)} (stretch)", match.group(3)])
    return rows


def row_result(report, name):
    """Result text of a row of the report, whether a checked row or a stretch row, or None."""
    for item in report["checks"].get("spec", {}).get("items", []):
        if item["name"] == name:
            return item["text"]
    for note in report["checks"].get("spec", {}).get("notes", []):
        match = re.match(r"stretch row (\S+), [^:]+: (.*)$", note)
        if match and match.group(1) == name:
            return match.group(2)
    return None


def result_span(text, unit):
    """Lowest and highest value of a row's result text, as 'a to b unit' or the single value."""
    if text is None:
        return "not in the sign-off report"
    if NO_VALUE.match(text):
        raise DatasheetError(f"the row result gives no figure, only a count of failed runs: {text[:80]}")
    span = re.search(r"\d+ values from (\S+) to (\S+)$", text)
    if span:
        low, high = float(span.group(1)), float(span.group(2))
        return f"{low:.3g} to {high:.3g} {unit}"
    single = re.match(r"(-?[\d.]+(?:e[-+]?\d+)?) ", text)
    if not single:
        raise DatasheetError(f"unreadable row result: {text}")
    return f"{float(single.group(1)):.3g} {unit}"


def largest_vce(report):
    """Value, row and conditions of the largest collector-emitter row of the report (vce_max and every *_vce)."""
    found = []
    for item in report["checks"].get("spec", {}).get("items", []):
        if item["name"] != "vce_max" and not item["name"].endswith("_vce"):
            continue
        match = re.match(r"(-?[\d.]+(?:e[-+]?\d+)?) V \(at most [\d.]+\) at (\S+)((?: \w+=\S+?)*)(?:;|$)", item["text"])
        if not match:
            raise DatasheetError(f"unreadable collector-emitter row {item['name']}: {item['text'][:120]}")
        found.append((float(match.group(1)), item["name"], point_words(match.group(2), match.group(3))))
    if not found:
        raise DatasheetError("the sign-off report has no collector-emitter row")
    return max(found)


# a row's result when some of its runs failed; it carries no figure, only the count and the first failure
NO_VALUE = re.compile(r"(\d+) of (\d+) runs gave no value: at (\S+)((?: \w+=\S+?)*), (.*)$")


def point_words(corner, conditions):
    """A run's corner and conditions as the datasheet writes them, from 'tt' and ' temp=105 vdd=3.6'."""
    values = dict(pair.split("=", 1) for pair in conditions.split())
    words = [corner]
    if "vdd" in values:
        words.append(f"{float(values.pop('vdd')):g} V")
    if "temp" in values:
        words.append(f"{float(values.pop('temp')):g} C")
    if "lowgain" in values:
        words.append(f"{RANGE_NAMES[int(float(values.pop('lowgain')))]} range")
    named = {"lo_dbm": "LO at {:g} dBm", "rf_dbm": "RF at {:g} dBm", "f_lo": "f_lo {:.2f} GHz",
             "iref_on": "iref at {:g} %"}
    scale = {"f_lo": 1e-9, "iref_on": 100}
    for name, value in values.items():
        if name in named:
            words.append(named[name].format(float(value) * scale.get(name, 1)))
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


def failure_words(text):
    lowered = text.lower()
    if "timestep too small" in lowered:
        return "timestep too small"
    if "time-out" in lowered or "timed out" in lowered:
        return "time-out"
    return "no value"


def partial_span(text, runs, quantity, unit):
    """Span of a row some of whose runs failed, from the post logs of the runs that gave a value."""
    match = NO_VALUE.match(text)
    failed_count, total = int(match.group(1)), int(match.group(2))
    if not os.path.isdir(runs):
        raise DatasheetError(f"{runs} is missing; the runs of a row with failed runs are read there")
    values, silent = [], []
    for folder in sorted(os.listdir(runs)):
        log = os.path.join(runs, folder, "post.log")
        found = []
        if os.path.isfile(log):
            with open(log) as handle:
                found = re.findall(rf"(?m)^{quantity} = (\S+)$", handle.read())
        if found:
            values += [record.measure.finite_number(one, quantity) for one in found]
        else:
            silent.append(folder)
    if len(values) + len(silent) != total or len(silent) != failed_count:
        raise DatasheetError(f"{runs} holds {len(values)} runs with {quantity} and {len(silent)} without, "
                             f"against {total - failed_count} and {failed_count} in the report")
    first = point_words(match.group(3), match.group(4))
    named = [first] + [words for words in (point_words(*folder_point(folder)) for folder in silent) if words != first]
    failures = f"the run at {first} failed" if len(named) == 1 else f"the runs at {' and '.join(named)} failed"
    reason = failure_words(match.group(5)) + (f" at {first}" if len(named) > 1 else "")
    return f"{span(values, unit, 1)} over {len(values)} runs; {failures} ({reason})"


def folder_point(folder):
    """Corner and conditions of a run folder such as slow_cold_temp_105_vdd_3.6."""
    match = re.match(r"(.+?)((?:_[a-z]+_-?[\d.]+)*)$", folder)
    return match.group(1), re.sub(r"_([a-z]+)_(-?[\d.]+)", r" \1=\2", match.group(2))


def standby_rows(report, runs_folder):
    cases = [
        ("Supply current in standby, RF and LO off", "standby_current", "uA",
         "3.6 V, -40 and 105 C, after 2 us with iref absent; at most 100 uA, a row of the project's own"),
        ("Supply current in standby, LO at 0 dBm and RF at -12 dBm", "standby_current_signals", "uA",
         "3.6 V, -40 and 105 C, f_lo 4.75 GHz"),
        ("Wake-up time", "standby_wake_up", "ns",
         "iref stepped on in 10 ns from standby, 3.0 and 3.6 V, -40 and 105 C; at most 1000 ns"),
        ("IF output level in standby", "standby_if_level", "V",
         "the higher of if_p and if_n into 1 kohm with 0.5 pF, 3.6 V, -40 and 105 C"),
        ("Turn-on of the decision", "standby_decision_on", "% of 200 uA",
         "iref rising, bias block alone, 3.0 and 3.6 V, -40 and 105 C"),
        ("Fall-back of the decision", "standby_decision_off", "% of 200 uA",
         "iref falling, bias block alone, 3.0 and 3.6 V, -40 and 105 C"),
    ]
    figures = {row["name"]: row["figure"] for row in record.config_entries(CONFIG)}
    found = []
    for label, name, unit, conditions in cases:
        text = row_result(report, name)
        if text is not None and NO_VALUE.match(text):
            bench, quantity = figures[name].split(".", 1)
            result = partial_span(text, os.path.join(runs_folder, bench), quantity, unit)
        else:
            result = result_span(text, unit)
        found.append([label, conditions, result, f"sign-off row {name}"])
    return found


def origin(comment):
    match = re.match(r"generated by (.*?) at (commit [0-9a-f]+( with uncommitted changes)?)", comment)
    if not match:
        raise DatasheetError(f"a recorded table does not say how it was made: '{comment}'")
    return f"`{match.group(1)}`", match.group(2)


def run_lines(tables, model, model_comment):
    lines = []
    for key, path in RUN_TABLES.items():
        comment, rows = tables[key]
        lines.append([path, len(rows), len(failed(rows)), *origin(comment)])
    if model is not None:
        lines.append([MODEL_TABLE, len(model), len(failed(model)), *origin(model_comment)])
    return lines


def write_page(path, tables, model, model_comment, report, core_report, report_paths, command):
    check_pins()
    diagram = read_block_diagram()
    corners = record.config_entries(CONFIG, "corner")
    areas = {name.split(".")[0]: value for name, value in core_report["figures"].items() if name.endswith("area_um2")}
    wiring = {name.split(".")[0]: value for name, value in core_report["figures"].items() if name.endswith("wiring_fF")}
    runs_folder = os.path.join(os.path.dirname(report_paths[0]), "spec")
    vce_value, vce_name, vce_where = largest_vce(report)
    rf_rating, rf_note = overdrive_rating(tables["overdrive"][1])
    rf_note = f"in steady operation, from {RUN_TABLES['overdrive']}: {rf_note}; " + \
        edge_at_rating(tables["startup_extracted"][1], rf_rating)
    lines = [
        "# navband_micromixer datasheet",
        "",
        f"This datasheet is generated by `{command}` from the recorded runs in runs/ (listed under Recorded runs) "
        f"and the sign-off reports {report_paths[0]} (verdict {report['verdict']}) and {report_paths[1]} "
        f"(verdict {core_report['verdict']}). It is not edited by hand.",
        "",
        "## Description",
        "",
        "navband_micromixer is a double-balanced downconversion mixer for a 5 GHz wireless LAN receiver on IHP "
        "SG13G2. It converts 4.9 to 5.9 GHz RF to a 150 MHz IF with a low-side LO of 4.75 to 5.75 GHz, from a "
        "3.0 to 3.6 V supply over -40 to 105 C. A Gilbert micromixer input stage splits the single-ended RF into "
        "two antiphase class-AB currents and presents a resistive 50 ohm match without a balun. A switching quad "
        "with rsil loads commutates the two currents, and a differential emitter follower drives the IF load. The "
        "lowgain pin selects a high-gain range or a low-gain, high-linearity range, which raises the input-stage "
        "current and shunts the quad loads.",
        "",
        "```",
        diagram,
        "```",
        "",
        "## Operating conditions",
        "",
        *markdown_table(["Quantity", "Value"], [
            ["Supply (vcc)", "3.0 to 3.6 V, rising from 0 V in 20 ns or more"],
            ["Temperature", "-40 to 105 C"],
            ["RF input", "4.9 to 5.9 GHz from 50 ohm"],
            ["LO input", "4.75 to 5.75 GHz, -8 to -2 dBm available from 100 ohm differential (nominal -5 dBm), "
                         "low side"],
            ["IF output", "150 MHz into a 1 kohm rppd differential load with 0.5 pF"],
            ["Bias reference (iref)", "200 uA"],
        ]),
        "",
        "Figures are given at the three corners below. Where a row names 3.6 V or a temperature, that supply and "
        "temperature replace the corner's own.",
        "",
        *markdown_table(["Corner", "Process", "vcc", "Temperature", "res, cap, hbt"], [
            [corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C",
             corner.get("res", "typical")] for corner in corners]),
        "",
        "## Pins",
        "",
        *markdown_table(["Pin", "Direction", "Function"], PINS),
        "",
        "## Absolute maximum ratings",
        "",
        *markdown_table(["Rating", "Value", "Note"], [
            ["Supply voltage (vcc to gnd)", "3.6 V", "operating range 3.0 to 3.6 V"],
            ["Collector-emitter voltage of every npn13G2", "1.5 V",
             f"largest of the collector-emitter rows {vce_value:.3f} V ({vce_name}, {vce_where})"],
            ["RF input power", rf_rating, rf_note],
            ["LO input power", "0 dBm available",
             "the collector-emitter rows overdrive_vce, iref_step_vce and no_iref_lo_vce run at 0 dBm"],
        ]),
        "",
        "## Electrical characteristics",
        "",
        "Conditions are those above, with the RF at -30 dBm and f_lo + 150 MHz. Worst is taken over every corner "
        "and condition that the row names. Typical is the tt corner, as the worst over the band unless a "
        "range is given. The source extracted means the input "
        "stage and the quad simulated from their extracted layouts, with the bias block, LO buffer and IF buffer "
        "as schematics. The source model means the Python model of the mixer. Conversion gain is taken from the "
        "RF pin voltage to the differential IF voltage across the load.",
        "",
        *markdown_table(["Parameter", "Conditions", "Specification", "Worst", "Where", "Typical (tt)", "Source", "Run"],
                        characteristics(tables, model, report)),
        "",
    ]
    if model is None:
        lines += ["The model of the mixer has no recorded run yet (runs/model.csv is missing), so IIP3 and noise "
                  "figure are not given and no IIP3 line is drawn below.", ""]
    lines += [
        "![conversion gain](datasheet_gain.png)",
        "",
        "Conversion gain over the band in both ranges (solid high, dashed low) at the three corners. The dotted "
        "lines are the limits of 10 dB and 2 dB.",
        "",
        "![S11](datasheet_s11.png)",
        "",
        "RF-pin S11 in both ranges at the three corners and with ss transistors at 3.0 V and 105 C "
        "(slow_cold_3.0v_105c). The dotted line is the limit of -10 dB.",
        "",
        "![compression](datasheet_compression.png)",
        "",
        "IF power in the 1 kohm load against available RF power at 5.15 GHz. Dotted lines extend the "
        "small-signal gain, and vertical lines mark each curve's input P1dB"
        + (" and the model's IIP3 at tt." if model else ". The IIP3 lines wait on the model's recorded run."),
        "",
        "![isolation](datasheet_isolation.png)",
        "",
        "LO-to-IF isolation over fixed-seed mismatch samples at tt in the high range. The dotted line is the "
        "limit of 30 dB.",
        "",
        "## Power sequencing",
        "",
        "Every case runs at 3.6 V, at -40 and 105 C, at the three corners and in both ranges. Settling is the "
        "time from the end of the supply ramp or edge until the supply current (4 ns average), vb_cb and vb_quad "
        "stay within 1% of their final values. The bias follows the 1 us ramp quasi-statically, so it reads 0 ns "
        "there.",
        "",
        *markdown_table(["Case", "Sequence", "Largest collector-emitter voltage", "Where", "Slowest settling",
                         "Failed runs"], sequencing_rows(tables["sequencing"][1])),
        "",
        "The 20 ns supply edge with iref present and the signals running was also simulated with every cell from "
        "its extraction and the floorplan's routes between the cells, at 3.6 V, -40 and 105 C, the three corners "
        f"and both ranges ({RUN_TABLES['startup_extracted']}).",
        "",
        *markdown_table(["Signals", "Largest collector-emitter voltage", "Where", "Failed runs"],
                        startup_extracted_rows(tables["startup_extracted"][1])),
        "",
        "## Standby",
        "",
        "iref absent is standby. One decision, a sense of the current at the iref pin, opens a pmos header "
        "between vcc and the supply of the bias core, the LO buffer, the quad and the IF buffer, so in standby "
        "they are unpowered and the IF outputs sit near 0 V through the followers' pull-downs. The mixer wakes "
        "when iref rises above the decision's turn-on and returns to standby when it falls below the fall-back. "
        "The iref pin sits at 1.8 to 2.2 V with 200 uA. Ranges are over every corner and condition of the row; "
        "the decision's rows simulate the bias block alone as a schematic, the others the mixer with the input "
        "stage and quad extracted.",
        "",
        *markdown_table(["Parameter", "Conditions", "Range", "Run"], standby_rows(report, runs_folder)),
        "",
        "## LO level",
        "",
        "Worst conversion gain at 5.15 GHz (f_lo 5 GHz) over the three corners in each range, and worst LO-to-IF "
        f"isolation over 10 fixed-seed mismatch samples at f_lo 4.75 GHz in the high range, against the available "
        f"LO power ({RUN_TABLES['lo_power_gain']} and {RUN_TABLES['lo_power_isolation']}, extracted).",
        "",
        *markdown_table(["LO power", "High-range gain", "Low-range gain", "Isolation"],
                        lo_power_rows(tables["lo_power_gain"][1], tables["lo_power_isolation"][1])),
        "",
        "## Isolation over mismatch",
        "",
        *markdown_table(["f_lo", "Samples", "Failed", "Mean", "Standard deviation", "Worst", "Worst of first 10"],
                        [[ghz(row["f_lo_hz"]), row["samples"], row["failed"], f"{row['mean_db']} dB",
                          f"{row['std_db']} dB", f"{row['worst_db']} dB", f"{row['worst_first_10_db']} dB"]
                         for row in tables["isolation_summary"][1]]),
        "",
        "## Sign-off",
        "",
        f"The last sign-off of the mixer ({report_paths[0]}) ended {report['verdict']}, and that of the drawn "
        f"cells ({report_paths[1]}) ended {core_report['verdict']}. An open item is listed in signoff/pending. "
        "In the results below, on the schematic means that the bias block, LO buffer and IF buffer are simulated "
        "as schematics beside the extracted input stage and quad.",
        "",
        *markdown_table(["Check", "Mixer", "Items passed", "Drawn cells", "Items passed"], merge_checks(report, core_report)),
        "",
        *markdown_table(["Configuration", "Row", "Status", "Result"],
                        signoff_rows(report, "mixer") + signoff_rows(core_report, "drawn cells")),
        "",
        *markdown_table(["Drawn cell", "Area", "Wiring capacitance"],
                        [[cell, f"{areas[cell]:.0f} um2", f"{wiring.get(cell, float('nan')):.0f} fF"]
                         for cell in sorted(areas)]),
        "",
        "![input stage](navband_input_stage.png)",
        "![quad](navband_quad.png)",
        "",
        "## Recorded runs",
        "",
        *markdown_table(["Table", "Rows", "Failed rows", "Command", "Commit"], run_lines(tables, model, model_comment)),
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


COLUMNS = {
    "gain": ["corner", "lowgain", "f_lo_hz", "f_rf_hz", "gain_db", "if_margin_db", "idd_ma", "failure"],
    "s11": ["case", "lowgain", "f_hz", "s11_db", "failure"],
    "compression": ["corner", "lowgain", "rf_dbm", "gain_db", "if_dbm", "failure"],
    "p1db": ["corner", "lowgain", "p1db_dbm", "failure"],
    "isolation": ["corner", "f_lo_hz", "sample", "lo_if_db", "failure"],
    "isolation_summary": ["f_lo_hz", "samples", "failed", "mean_db", "std_db", "worst_db", "worst_first_10_db",
                          "failure"],
    "sequencing": ["case", "corner", "temp", "lowgain", "vce_peak_v", "settle_ns", "failure"],
    "overdrive": ["corner", "temp", "lowgain", "lo_dbm", "rf_dbm", "vce_max_v", "failure"],
    "lo_power_gain": ["corner", "lowgain", "lo_dbm", "gain_db", "if_margin_db", "idd_ma", "failure"],
    "lo_power_isolation": ["corner", "lo_dbm", "samples", "failed", "mean_db", "std_db", "worst_db", "failure"],
    "startup_extracted": ["corner", "temp", "lowgain", "lo_dbm", "rf_dbm", "vce_max_v", "device", "failure"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--core-report", default=CORE_REPORT)
    parser.add_argument("--page", default=PAGE)
    arguments = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = " ".join(["python3", "doc/datasheet.py", *words])
    os.chdir(ROOT)
    try:
        tables = {key: read_table(path, COLUMNS[key]) for key, path in RUN_TABLES.items()}
        model = model_comment = None
        if os.path.isfile(MODEL_TABLE):
            model_comment, model = read_table(MODEL_TABLE, MODEL_COLUMNS)
        report = read_report(arguments.report)
        core_report = read_report(arguments.core_report)
        pyplot = plot_setup()
        folder = os.path.dirname(arguments.page)
        plot_gain(pyplot, tables["gain"][1], os.path.join(folder, "datasheet_gain.png"))
        plot_s11(pyplot, tables["s11"][1], os.path.join(folder, "datasheet_s11.png"))
        plot_compression(pyplot, tables["compression"][1], tables["p1db"][1], model,
                         os.path.join(folder, "datasheet_compression.png"))
        plot_isolation(pyplot, tables["isolation"][1], os.path.join(folder, "datasheet_isolation.png"))
        write_page(arguments.page, tables, model, model_comment, report, core_report,
                   (arguments.report, arguments.core_report), command)
    except (DatasheetError, record.RecordError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.page} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
