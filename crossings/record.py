#!/usr/bin/env python3
"""Writes doc/crossings.md from the last `make crossings` run."""

import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/nowra_crossings.toml"
RUN = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"

# Rows and corners to keep in view whatever this run gives. Each earlier
# figure came from `signoff sim crossings/nowra_crossings.toml loop_dm bank`
# on the schematic of commit 5c8b1d7.
KNOWN = [
    ("pm_differential", "ss_1v62_m20c_rclow",
     "54.41 deg at code 15 (55.86 at code 0, 54.91 with reset closed), commit 5c8b1d7"),
    ("bank_covers_high", "ss_1v62_m20c_rclow", "250.75 ns, commit 5c8b1d7"),
]


class RecordError(Exception):
    pass


def load_config(relative, seen=()):
    """The configuration with its includes, as {corners, own_corners, benches, rows}."""
    path = ROOT / relative
    if relative in seen:
        raise RecordError(f"{relative} includes itself")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {relative}: {error}")

    merged = {"corners": [], "benches": [], "rows": []}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        part = load_config(name, seen + (relative,))
        for key in merged:
            merged[key] += part[key]
    merged["own_corners"] = data.get("corner", [])
    merged["corners"] += merged["own_corners"]
    merged["benches"] += data.get("bench", [])
    merged["rows"] += data.get("spec", [])
    return merged


def read_values(path):
    """{(row, corner): [values in print order]} and the netlist kinds seen."""
    values = {}
    netlists = set()
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise RecordError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise RecordError(f"{path} line {number}: expected 5 fields, found {len(fields)}")
            row, where, value, _unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise RecordError(f"{path} line {number}: '{value}' is not a number")
            if not math.isfinite(number_value):
                raise RecordError(f"{path} line {number}: '{value}' is not finite")
            corner = where.split()[0] if where.split() else ""
            values.setdefault((row, corner), []).append(number_value)
            netlists.add(netlist)
    return values, netlists


def read_messages(path, benches, corners):
    """What signoff printed for each bench and corner that is not a list of figures."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    messages = {}
    figures = re.compile(r"^\w+=\S+$")
    for line in text.splitlines():
        match = re.match(r"^(\S+) (\S+)(?: \S+=\S+)*: (.*)$", line)
        if not match or match[1] not in benches or match[2] not in corners:
            continue
        items = [item.strip() for item in match[3].split(",")]
        if not all(figures.match(item) for item in items):
            messages[(match[1], match[2])] = match[3].strip()
    return messages


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    return "none"


def margin(row, value):
    """Distance inside the limits (negative outside); a lone max met only by a negative figure is a miss."""
    if "max" in row and "min" not in row and value < 0:
        return -math.inf
    room = math.inf
    if "min" in row:
        room = min(room, value - row["min"])
    if "max" in row:
        room = min(room, row["max"] - value)
    return room


def judge(row, values):
    """(worst value, result) for the values printed at one corner."""
    if "min" not in row and "max" not in row:
        return max(values, key=abs), "reported"
    worst = min(values, key=lambda value: margin(row, value))
    result = "met" if margin(row, worst) >= 0 else "missed"
    if row.get("stretch"):
        result += " (stretch)"
    return worst, result


def figure_text(row, values, worst):
    unit = f" {row['unit']}" if row.get("unit") else ""
    text = f"{number(worst)}{unit}"
    if len(values) > 1:
        text += " (of " + ", ".join(number(value) for value in values) + ")"
    return text


def table(lines):
    out = ["| Row | Corner | Figure | Limit | Result |", "|---|---|---|---|---|"]
    out += [f"| {' | '.join(line)} |" for line in lines]
    return out


def build(config, run_folder, info):
    # The configuration can gain a bench while a run is going, so the run's own lists count.
    benches = set(info["benches"])
    corners = list(info["corners"])
    own_corners = {corner["name"]: corner for corner in config["own_corners"]}
    for corner in corners:
        if corner not in own_corners:
            raise RecordError(f"the run's corner {corner} is not in {CONFIG}")
    configured = {bench["name"] for bench in config["benches"]}
    values, netlists = read_values(run_folder / "run" / "spec" / "values.csv")
    messages = read_messages(run_folder / "sim.log", benches, corners)

    judged, typical_only, left_out, no_bench, not_run = [], [], [], [], []
    for row in config["rows"]:
        bench, _, name = row["figure"].partition(".")
        if bench not in configured:
            no_bench.append(row)
        elif bench not in benches:
            not_run.append(row)
        elif row.get("samples"):
            left_out.append(row)
        elif row.get("corners"):
            typical_only.append(row)
        else:
            judged.append(row)

    def lines_for(row, typical=False):
        bench, _, name = row["figure"].partition(".")
        lines = []
        for corner in corners:
            found = values.get((row["name"], corner))
            if found:
                worst, result = judge(row, found)
                if typical:
                    result = "not judged"
                lines.append([row["name"], corner, figure_text(row, found, worst), limit_text(row), result])
            else:
                reason = messages.get((bench, corner), f"{bench} printed no {name}")
                lines.append([row["name"], corner, "none", limit_text(row),
                              "no figure: " + reason.replace("|", "/")])
        return lines

    every = [line for row in judged for line in lines_for(row)]
    misses = [line for line in every if line[4].startswith(("missed", "no figure"))]
    binding_misses = [line for line in misses if "(stretch)" not in line[4]]

    out = ["# Crossing corners", "",
           "Generated by crossings/record.py from the last `make crossings` run. "
           "Edit the generator or rerun the target, never this file.", ""]
    out.append(
        f"Sign-off holds every row at the {len(config['corners']) - len(own_corners)} corners of the specification. "
        f"This run takes every bench of the sign-off configuration to {len(corners)} more crossings of process, supply, temperature and "
        "resistor and capacitor spread, listed below, on the nominal circuit (mismatch samples are left out). "
        "It is run by hand, outside CI, and gates no sign-off, but a miss here still means that a part "
        "at that corner misses the limit.")
    out.append("")
    changed = info.get("changed") or []
    state = f"commit {info['commit']}"
    if changed:
        state += " (uncommitted changes in " + ", ".join(changed) + ")"
    kinds = " and ".join(sorted(netlists)) or "no"
    out.append(f"This record is from {state} on {kinds} netlists. "
               f"{len(benches)} benches ran at {len(corners)} corners in "
               f"{info['seconds'] / 60:.1f} minutes, two simulations at a time.")
    out.append("")
    out += ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in (own_corners[name] for name in corners):
        spread = corner.get("res", "typical")
        if corner.get("cap", "typical") != spread:
            spread = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {spread} |")
    out.append("")

    out += ["## Misses", ""]
    if misses:
        out.append(f"{len(binding_misses)} binding results missed their limit or gave no figure"
                   + (f", and {len(misses) - len(binding_misses)} stretch ones." if len(misses) > len(binding_misses) else "."))
        out.append("")
        out += table(misses)
    else:
        out.append("Every row met its limit at every crossing corner.")
    out.append("")

    out += ["## Known cases", "",
            "These stay listed from run to run, so a repair shows here.", "",
            "| Row | Corner | This run | Earlier |", "|---|---|---|---|"]
    rows_by_name = {row["name"]: row for row in config["rows"]}
    for name, corner, earlier in KNOWN:
        found = values.get((name, corner))
        if name in rows_by_name and found:
            worst, result = judge(rows_by_name[name], found)
            now = f"{figure_text(rows_by_name[name], found, worst)}, {result}"
        else:
            now = "no figure"
        out.append(f"| {name} | {corner} | {now} | {earlier} |")
    out.append("")

    out += ["## Every row", "",
            "A bench that prints a figure several times (loop_dm at code 0, code 15 and with reset closed, "
            "integrate at code 6 and code 0) is judged on the worst, and every value is listed in print order.", ""]
    out += table(every)
    out.append("")

    if typical_only:
        out += ["## Rows held at typical only", "",
                "The specification holds these rows at " + ", ".join(sorted({c for row in typical_only for c in row['corners']}))
                + " alone, so their figures here are for reading and are not judged.", ""]
        out += table([line for row in typical_only for line in lines_for(row, typical=True)])
        out.append("")

    out += ["## Left out", ""]
    if left_out:
        out.append("Rows taken over mismatch samples: " + ", ".join(row["name"] for row in left_out) + ".")
    if not_run:
        out.append("")
        out.append("Rows whose bench was added to the configuration after this run: "
                   + ", ".join(row["name"] for row in not_run) + ".")
    if no_bench:
        out.append("")
        out.append("Rows with no bench in the configuration yet: " + ", ".join(row["name"] for row in no_bench) + ".")
    out.append("")
    return "\n".join(out)


def main(run=RUN, output=RECORD):
    try:
        info_path = run / "run.json"
        try:
            info = json.loads(info_path.read_text())
        except (OSError, ValueError) as error:
            raise RecordError(f"cannot read {info_path}: {error}")
        for key in ("commit", "seconds", "benches", "corners"):
            if key not in info:
                raise RecordError(f"{info_path} has no {key}")
        text = build(load_config(CONFIG), run, info)
    except RecordError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (1, 3):
        print("usage: record.py [RUN_FOLDER RECORD]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*(Path(argument).resolve() for argument in sys.argv[1:])))
