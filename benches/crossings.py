#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import textwrap
import tomllib

CONFIG = "benches/crossings.toml"
MAIN_CONFIG = "signoff/navband_micromixer.toml"
OUT = "build/signoff/crossings"
PAGE = "doc/crossings.rst"

ROW_LINE = re.compile(r"^row (\S+), (.*?): (.*)$")
JUDGED = re.compile(r"^(\S+) (\S+) \((.*?)\) at ([^;]*)(?:; .*)?$")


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


def rows_at(config, corner):
    return [row for row in config["spec"] if corner in row.get("corners", [corner])]


def benches_for(rows):
    names = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in names:
            names.append(bench)
    return names


# one simulation per crossing

def simulate(corner, rows, jobs, out):
    folder = os.path.join(out, corner)
    command = ["signoff", "sim", CONFIG, *benches_for(rows), "--corner", corner, "-j", str(jobs), "--out", folder]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"cannot start signoff: {error}") from None
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise CrossingError(f"signoff sim at {corner} stopped (exit {result.returncode}): "
                            f"{(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def logged(corner, out):
    path = os.path.join(out, corner, "sim.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CrossingError(f"no log of the run at {corner}: {error}") from None


def judge_lines(corner, rows, text):
    judged = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            judged[match.group(1)] = (match.group(2), match.group(3))

    results = []
    for row in rows:
        status, text = judged.get(row["name"], ("no result", "signoff printed no judgement of this row"))
        entry = {"corner": corner, "row": row, "status": status, "text": text,
                 "value": "", "unit": row.get("unit", ""), "limit": "", "where": ""}
        if status.startswith(("met", "missed")):
            match = JUDGED.match(text)
            if not match:
                raise CrossingError(f"unparsed judgement at {corner}: row {row['name']}, {status}: {text}")
            entry["value"], entry["unit"], entry["limit"], where = match.groups()
            entry["where"] = plain_where(where, corner)
        results.append(entry)
    return results


def plain_where(where, corner):
    words = []
    for word in where.split():
        if word == corner:
            continue
        name, _, value = word.partition("=")
        try:
            value = f"{float(value):.6g}".replace("e+0", "e").replace("e+", "e")
        except ValueError:
            pass
        words.append(f"{name}={value}" if value else name)
    return " ".join(words)


# page

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changes.stdout.strip() else "")


def paragraph(text):
    return textwrap.fill(text, width=100, break_long_words=False, break_on_hyphens=False)


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def write_page(path, config, results, command, out, version):
    corners = config["corner"]
    lines = [
        "Crossings",
        "=========",
        "",
        paragraph(f"This page is generated by ``{command}`` (the target ``make crossings``) from the runs in "
                  f"{out}, made with {version} at {commit()}. It is rewritten on every run and is not edited "
                  "by hand."),
        "",
        paragraph("The three sign-off corners pair slow transistors with cold and fast transistors with hot. "
                  "The crossings below take the other pairings that the supply and temperature ranges allow, "
                  "and set each passive corner against the opposite transistor corner. The shortest bench of "
                  f"each block runs once at each crossing from {CONFIG}, with the same cells, models and "
                  f"benches as {MAIN_CONFIG}, and signoff judges every row at each crossing separately."),
        "",
        table(["Crossing", "Process", "vcc", "Temperature", "res, cap", "hbt"],
              [[corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C",
                corner.get("res", "typ"), corner.get("hbt", "typ")] for corner in corners]),
        "",
        "Results",
        "-------",
        "",
        paragraph("Each value is the worst at that crossing, and the last column is the judgement that "
                  "signoff printed."),
        "",
        table(["Crossing", "Bench", "Figure", "Value", "Where", "Limit", "Judged"],
              [[entry["corner"], entry["row"]["figure"].split(".", 1)[0], entry["row"]["figure"].split(".", 1)[1],
                f"{entry['value']} {entry['unit']}".strip() or "none", entry["where"] or "-",
                entry["limit"] or "-", entry["status"]] for entry in results]),
        "",
        "Failures",
        "--------",
        "",
    ]
    failures = [entry for entry in results if not entry["status"].startswith("met")]
    if failures:
        lines.append("These rows were not met:")
        lines.append("")
        for entry in failures:
            lines.append(textwrap.fill(f"- {entry['row']['name']} at {entry['corner']}: {entry['status']}, "
                                       f"{entry['text']}", width=100, subsequent_indent="  ",
                                       break_long_words=False, break_on_hyphens=False))
    else:
        lines.append("Every row was met at every crossing.")
    lines.append("")
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return failures


def signoff_version():
    try:
        result = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"cannot start signoff: {error}") from None
    text = (result.stdout + result.stderr).strip()
    return text.splitlines()[0] if result.returncode == 0 and text else "signoff"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest bench of each block at the crossings.")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--page", default=PAGE)
    parser.add_argument("--from-logs", action="store_true", help="write the page from the logs of the last runs")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", "benches/crossings.py", *(sys.argv[1:] if argv is None else argv)])
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

    try:
        config = read_config(CONFIG)
        if not config.get("corner") or not config.get("spec"):
            raise CrossingError(f"{CONFIG} lists no corner or no row")
        check_same_circuit(config, read_config(MAIN_CONFIG))
        version = signoff_version()
        results = []
        for corner in config["corner"]:
            name = corner["name"]
            rows = rows_at(config, name)
            text = logged(name, arguments.out) if arguments.from_logs else simulate(name, rows, arguments.jobs,
                                                                                     arguments.out)
            results += judge_lines(name, rows, text)
        failures = write_page(arguments.page, config, results, command, arguments.out, version)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    print(f"{arguments.page}: {len(results)} rows, {len(failures)} not met")
    for entry in failures:
        print(f"crossings: {entry['row']['name']} at {entry['corner']}: {entry['status']}, {entry['text']}",
              file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
