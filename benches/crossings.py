#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import record

CONFIG = "benches/crossings.toml"
MAIN_CONFIG = "signoff/navband_micromixer.toml"
OUT = "build/signoff/crossings"
PAGE = "doc/crossings.md"
CORNERS = ("tt", "slow_cold", "fast_hot")
GAIN_POINT = {"f_lo": 5e9, "lowgain": 0}
# the specification holds the high-range gain within 3 dB over the corners; the project holds it
# there over the crossings as well
GAIN_SPREAD_GOAL_DB = 3.0


class CrossingError(Exception):
    pass


def read_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None


def check_same_circuit(crossings, main):
    for key in ("library", "cell", "spice"):
        if crossings.get(key) != main.get(key):
            raise CrossingError(f"[{key}] of {CONFIG} differs from {MAIN_CONFIG}")
    main_benches = {bench["name"]: bench for bench in main.get("bench", [])}
    for bench in crossings.get("bench", []):
        if main_benches.get(bench["name"]) != bench:
            raise CrossingError(f"bench {bench['name']} of {CONFIG} differs from {MAIN_CONFIG}")


def benches_at(config, corner):
    names = []
    for row in config["spec"]:
        bench = row["figure"].split(".", 1)[0]
        if corner in row.get("corners", [corner]) and bench not in names:
            names.append(bench)
    return names


def run(command):
    print(" ".join(command), flush=True)
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"cannot start {command[0]}: {error}") from None


# signoff judges each crossing in its own sim; its table is copied as it stands

def simulate(corner, benches, jobs, out):
    folder = os.path.join(out, corner)
    result = run(["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", str(jobs), "--out", folder])
    with open(os.path.join(out, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    table = os.path.join(folder, "spec", "table.md")
    if result.returncode not in (0, 1) or not os.path.isfile(table):
        raise CrossingError(f"signoff sim at {corner} failed (exit {result.returncode}), see {out}/{corner}.log")
    with open(table) as handle:
        return handle.read().strip(), result.returncode == 0


# high-range gain over the corners and crossings together

def point_gains(path, figures, point=GAIN_POINT, figure="gain_db"):
    """One figure of conv at one point of every corner, from a values.csv of signoff sim."""
    try:
        points = record.read_values(path, figures, "conv")
    except (record.RecordError, ValueError) as error:
        raise CrossingError(str(error)) from None
    gains = {}
    for (corner, conditions, _), entry in points.items():
        conditions = dict(conditions)
        if all(math.isclose(conditions.get(key, math.nan), wanted) for key, wanted in point.items()):
            value = entry["figures"].get(figure)
            if value is None or not math.isfinite(value):
                raise CrossingError(f"{path}: no finite {figure} at {entry['where']}")
            gains[corner] = value
    return gains


def gain_spread(gains):
    """Spread of the gains and the corners of the least and the greatest."""
    if len(gains) < 2:
        raise CrossingError("fewer than two gains to compare")
    least = min(gains, key=gains.get)
    greatest = max(gains, key=gains.get)
    return gains[greatest] - gains[least], least, greatest


def corner_gains(jobs, out):
    folder = os.path.join(out, "corners")
    command = ["signoff", "sim", MAIN_CONFIG, "conv", "--corner", ",".join(CORNERS), "-j", str(jobs),
               "--out", folder]
    for key, value in GAIN_POINT.items():
        command += ["--at", f"{key}={value:g}"]
    result = run(command)
    with open(os.path.join(out, "corners.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise CrossingError(f"signoff sim at the corners failed (exit {result.returncode}), see {out}/corners.log")
    gains = point_gains(os.path.join(folder, "spec", "values.csv"), record.row_figures(MAIN_CONFIG))
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise CrossingError(f"no high-range gain at {', '.join(missing)}, see {out}/corners.log")
    return gains


def spread_lines(gains):
    spread, least, greatest = gain_spread(gains)
    held = spread <= GAIN_SPREAD_GOAL_DB
    lines = ["", "## High-range gain over the corners and crossings", "",
             f"The high-range conversion gain at 5.15 GHz (conv, f_lo 5 GHz, RF at -30 dBm) spans {spread:.2f} dB "
             f"from {gains[least]:.2f} dB ({least}) to {gains[greatest]:.2f} dB ({greatest}) over the three "
             f"corners and the crossings together. The project's goal is {GAIN_SPREAD_GOAL_DB:g} dB, and it is "
             f"{'met' if held else 'missed'}.", "", "| Corner or crossing | Gain |", "|---|---|"]
    lines += [f"| {corner} | {gain:.2f} dB |" for corner, gain in gains.items()]
    return lines, held


def commit():
    head = run(["git", "rev-parse", "--short", "HEAD"])
    state = run(["git", "status", "--porcelain", "--untracked-files=no"])
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if state.stdout.strip() else "")


def write_page(path, config, tables, command, out, spread=()):
    version = run(["signoff", "--version"]).stdout.strip() or "signoff"
    lines = [
        "# Crossings",
        "",
        f"This page is generated by `{command}` (the target `make crossings`) from the runs in {out}, made "
        f"with {version} at {commit()}. It is rewritten on every run and is not edited by hand.",
        "",
        "The three sign-off corners pair slow transistors with cold and fast transistors with hot. The "
        "crossings below take the other pairings that the supply and temperature ranges allow, and set each "
        "passive corner against the opposite transistor corner. The shortest bench of each block runs once at "
        f"each crossing from {CONFIG}, with the same cells, models and benches as {MAIN_CONFIG}, so the input "
        "stage and the quad are their extracted layouts. Each table below is the one that `signoff sim` wrote "
        "for that crossing, and its Status column is signoff's judgement.",
        "",
        "| Crossing | Process | vcc | Temperature | res, cap | hbt |",
        "|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} V | {corner['temp']:g} C "
                     f"| {corner.get('res', 'typ')} | {corner.get('hbt', 'typ')} |")
    lines += spread
    for corner, table in tables:
        lines += ["", f"## {corner}", "", table]
    lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest bench of each block at the crossings.")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--page", default=PAGE)
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", "benches/crossings.py", *(sys.argv[1:] if argv is None else argv)])
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

    try:
        config = read_config(CONFIG)
        if not config.get("corner") or not config.get("spec"):
            raise CrossingError(f"{CONFIG} lists no corner or no row")
        check_same_circuit(config, read_config(MAIN_CONFIG))
        os.makedirs(arguments.out, exist_ok=True)
        tables, missed = [], []
        gains = corner_gains(arguments.jobs, arguments.out)
        for corner in config["corner"]:
            name = corner["name"]
            table, held = simulate(name, benches_at(config, name), arguments.jobs, arguments.out)
            tables.append((name, table))
            if not held:
                missed.append(name)
            found = point_gains(os.path.join(arguments.out, name, "spec", "values.csv"), record.row_figures(CONFIG))
            if name not in found:
                raise CrossingError(f"no high-range gain at {name}")
            gains[name] = found[name]
        spread, held = spread_lines(gains)
        if not held:
            missed.append("the gain spread")
        write_page(arguments.page, config, tables, command, arguments.out, spread)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.page} written")
    if missed:
        print(f"crossings: a row is missed or not measured at {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
