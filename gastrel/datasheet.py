"""Datasheet rows table from a whole sign-off run"""
import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from gastrel.margins import config_tables

CONFIG = "signoff/gastrel.toml"
CORNERS = ("tt", "ss", "ff")

# Where a bench's figures come from
SOURCE = {"model": "model", "logic": "RTL", "flow": "routed layout", "noise": "schematic (estimate)"}
ROW_SOURCE = {"model_agreement": "schematic against model"}


class RunError(Exception):
    """A run folder that cannot be read as a whole sign-off run."""


def spec_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and its included files, in order, with the file it is in."""
    rows, no_corners = [], set()
    for path, data in config_tables(config):
        no_corners |= {b["name"] for b in data.get("bench", []) if "no_corners" in b}
        for spec in data.get("spec", []):
            bench = spec["figure"].split(".", 1)[0]
            rows.append({
                "name": spec["name"], "bench": bench, "min": spec.get("min"), "max": spec.get("max"),
                "unit": spec.get("unit", ""), "about": spec.get("about", spec["name"]),
                "stretch": bool(spec.get("stretch")), "corners": spec.get("corners"),
                "locked": "limits" in path.name})
    for row in rows:
        row["no_corners"] = row["bench"] in no_corners
    return rows


def read_report(run):
    """The spec items (name -> status, text, pending), the faults' items and the verdict of report.json."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RunError(f"{path} is missing: give the folder of a whole sign-off run")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]["items"]
        items = {item["name"]: item for item in spec}
        # Stretch rows gate nothing, so signoff reports them as notes
        for note in report["checks"]["spec"].get("notes", []):
            stretch = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if stretch and stretch[1] not in items:
                items[stretch[1]] = {"name": stretch[1], "status": "pass" if stretch[2] == "met" else "fail",
                                     "text": note}
        faults = report["checks"].get("faults", {}).get("items", [])
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise RunError(f"{path} is not a sign-off report: {err!r}") from None
    for name, item in items.items():
        if "status" not in item:
            raise RunError(f"{path}: item {name} has no status")
    return items, faults, verdict


def read_values(run):
    """Row -> corner -> list of values, from the spec group's values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    out = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: value {line['value']!r} of row {line['row']} is not a number") from None
            out.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    return out


def room(value, lo, hi):
    """Distance of a value inside its limits, negative outside; the nearer side counts."""
    sides = [value - lo] if lo is not None else []
    sides += [hi - value] if hi is not None else []
    return min(sides) if sides else math.inf


def worst(values, lo, hi):
    return min(values, key=lambda v: room(v, lo, hi))


def number(x):
    if x == int(x) and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.4g}"


def limit_text(row):
    lo, hi, unit = row["min"], row["max"], f" {row['unit']}" if row["unit"] else ""
    if lo is not None and hi is not None:
        return f"{number(lo)} to {number(hi)}{unit}"
    if lo is not None:
        return f"≥ {number(lo)}{unit}"
    return f"≤ {number(hi)}{unit}"


def first_words(reason, count=10):
    """The start of a pending reason, up to its first clause's end or count words."""
    clause = re.split(r"[;:(]| \(", reason, maxsplit=1)[0].strip().rstrip(",")
    words = clause.split()
    return " ".join(words[:count]) + (" …" if len(words) > count or clause != reason.strip() else "")


def state(row, item):
    if item is None:
        return "not in this run"
    if item["status"] == "pass":
        return "met"
    if row["stretch"]:
        return "missed, stretch (gates nothing)"
    if item.get("pending"):
        return "open: " + first_words(item["pending"])
    return f"failed: {item.get('text', '')}"


def row_line(row, item, values):
    """One table line: row, limit, tt, ss, ff, margin, source, state."""
    lo, hi = row["min"], row["max"]
    corners = values.get(row["name"], {})
    cells = []
    if item is None:
        cells = ["—", "—", "—"]
    elif row["no_corners"]:
        ran = [v for vs in corners.values() for v in vs]
        cells = [f"{number(worst(ran, lo, hi))} (one run)" if ran else "—", "", ""]
    else:
        for corner in CORNERS:
            vs = corners.get(corner)
            judged = row["corners"] is None or corner in row["corners"]
            cells.append(number(worst(vs, lo, hi)) if vs else ("no value" if judged else ""))
    every = [v for vs in corners.values() for v in vs]
    if every:
        margin = room(worst(every, lo, hi), lo, hi)
        margin_text = f"{number(margin)}{' ' + row['unit'] if row['unit'] else ''}"
    else:
        margin_text = "—"
    source = ROW_SOURCE.get(row["name"], SOURCE.get(row["bench"], "schematic"))
    about = row["about"].replace("|", "\\|")
    name = f"`{row['name']}`" + (" (stretch)" if row["stretch"] else "")
    return (f"| {name}: {about} | {limit_text(row)} | " + " | ".join(cells) +
            f" | {margin_text} | `{row['bench']}`, {source} | {state(row, item)} |")


def rows_table(run, run_name, config=CONFIG, command=None):
    """The markdown of doc/rows.md for one whole sign-off run."""
    items, faults, verdict = read_report(run)
    values = read_values(run)
    rows = spec_rows(config)
    command = command or f'make rows RUN=<run folder> RUN_NAME="{run_name}"'
    head = ["| row | limit | tt | ss | ff | margin | bench, source | state |",
            "|---|---|---|---|---|---|---|---|"]
    out = [f"Generated by `{command}` from the {run_name}. Do not edit it by hand.", "",
           "# gastrel rows", "",
           f"Every row of the sign-off with its figure in the {run_name}, whose verdict was SIGNOFF {verdict}. "
           "A figure is the worst of its corner's values. The margin is the worst figure's distance inside its "
           "limit, negative outside. A blank corner is not judged there, and a row of a bench with no corners "
           "shows its one run in the tt column.", ""]
    for title, locked in (("Specification rows", True), ("Project rows", False)):
        out += [f"## {title}", ""] + head
        out += [row_line(row, items.get(row["name"]), values) for row in rows if row["locked"] == locked]
        out.append("")
    unknown = sorted(set(items) - {row["name"] for row in rows})
    if unknown:
        out += ["Rows of the run that the configuration no longer has: " + ", ".join(f"`{n}`" for n in unknown)
                + ".", ""]
    if faults:
        out += ["## Planted faults", "", "| fault | state | signoff's finding |", "|---|---|---|"]
        out += [f"| `{f['name']}` | {'caught' if f['status'] == 'pass' else f['status']} | "
                f"{f.get('text', '').replace('|', '/')} |" for f in faults]
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a whole sign-off run's folder (build/signoff/gastrel)")
    parser.add_argument("--name", required=True, help='the run in words, e.g. "whole sign-off run of fceefa2"')
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="doc/rows.md")
    args = parser.parse_args(argv)
    print(f"datasheet: reading {args.run}", flush=True)
    try:
        text = rows_table(args.run, args.name, args.config,
                          f'make rows RUN=<run folder> RUN_NAME="{args.name}"')
    except RunError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    rows = text.split("## Planted faults")[0].count("\n| `")
    print(f"datasheet: {rows} rows written to {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
