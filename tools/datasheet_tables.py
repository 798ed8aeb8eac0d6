#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_tables.py   datasheet results tables from sign-off reports
# -----------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_top import WIRE_FF_PER_UM  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/demkey.toml", "signoff/sense_pair.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ITEM_STATUS = {"pass": "met", "fail": "missed"}

# Benches that run no SPICE deck, by what they simulate. A command bench not
# named here stops the script, so that a new one gets a source on purpose.
COMMAND_SOURCES = {
    "model":  "model",
    "logic":  "RTL",
    "reset":  "RTL",
    "flow":   "routed netlist",
}


# Macro area estimate: the plan's cell pitch and block counts
CELL_PITCH_UM = (4.0, 3.0)
WORDS, BITS = 16, 16
SENSE_CELL, SENSE_COUNT = "sense_pair", 8
SYNTH_LOG = "controller/synth.log"
CHIP_AREA = re.compile(r"Chip area for module '\\?demkey_controller': ([0-9.]+)")


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no configuration at {path}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def merged(root, relative):
    """The configuration with its included files, lists joined and tables merged."""
    config = read_toml(root / relative)
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        part = merged(root, name)
        for key, value in part.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def load_config(root, relative):
    config = merged(root, relative)
    config.setdefault("name", Path(relative).stem)
    return config


def locked_rows(root, relative):
    """Names of the binding rows: those of a locked limits file, stretch rows aside."""
    includes = read_toml(root / relative).get("include", [])
    names = []
    for name in [includes] if isinstance(includes, str) else includes:
        if name.endswith(".limits.toml"):
            names += [row["name"] for row in merged(root, name).get("spec", [])
                      if not row.get("stretch")]
    return names


def layout_of(config, cell):
    """The layout a cell is signed off with, or an empty string."""
    library = config.get("library", {})
    entry = next((one for one in config.get("cell", []) if one.get("name") == cell), {})
    if "layout" in entry:
        return entry["layout"]
    if cell in library.get("cells", []) or entry:
        return library.get("layout", "").replace("{cell}", cell)
    return ""


def drawn_cells(config):
    library = config.get("library", {})
    names = list(library.get("cells", [])) + [one["name"] for one in config.get("cell", [])]
    return [name for name in dict.fromkeys(names) if layout_of(config, name)]


def instantiated(root, deck, seen=None):
    """Subcircuit names placed by X lines in a deck and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(str(deck).replace("$ROOT", str(root)))
    if not path.is_absolute():
        path = root / path
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"cannot read {path}, which a bench includes")
    text = re.sub(r"\n\+", " ", text)
    names = set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc"):
            names |= instantiated(root, words[1].strip("'\""), seen)
        elif words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def row_source(root, config, row):
    bench_name = row["figure"].rpartition(".")[0]
    bench = next((one for one in config.get("bench", []) if one.get("name") == bench_name), None)
    if bench is None:
        raise DatasheetError(f"row {row['name']}: no [[bench]] {bench_name} in {config['name']}")
    if "deck" not in bench:
        if bench_name not in COMMAND_SOURCES:
            raise DatasheetError(f"row {row['name']}: no source is known for the command bench {bench_name}")
        return COMMAND_SOURCES[bench_name]
    placed = instantiated(root, bench["deck"])
    if any(cell.lower() in placed for cell in drawn_cells(config)):
        return "extracted layout"
    return "schematic"


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no report at {path}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report object")
    figures = report.get("figures")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(figures, dict) or not isinstance(spec, dict):
        raise DatasheetError(f"{path} has no figures or no spec check")
    if not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes", []), list):
        raise DatasheetError(f"{path}: the spec check has no list of items")
    return report


def read_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise DatasheetError(f"no values at {path}")
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {line[2]!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {line[2]!r} is not a finite number")
        values.setdefault(line[0], []).append((value, line[1]))
    return values


def read_pending(path):
    rows = []
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no open list at {path}")
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: the open item {key} gives no reason")
        rows.append((key, " ".join(reason.split())))
    return rows


def pending_reason(pending, config_name, row_name):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    if not bars:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(bars)


def worst(row, values):
    """The value with the least margin; the first of equal ones."""
    return min(values, key=lambda pair: margin(row, pair[0]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    parts += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return ", ".join(parts)


def where_text(config, where):
    """'ss temp=85' as 'ss, 85 C', with the corner's own temperature where none is given."""
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{config['name']}: the place {where!r} names no corner")
    temperature, extra, rest = corners[words[0]]["temp"], [], words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            extra.append(f"sample {rest.pop(0)}")
        elif word.startswith("temp="):
            try:
                temperature = float(word[5:])
            except ValueError:
                raise DatasheetError(f"{config['name']}: the place {where!r} has a garbled temperature")
        elif word.startswith("vdd="):
            extra.append(f"{word[4:]} V")
        elif re.fullmatch(r"\w+=\S+", word):
            extra.append(word.replace("=", " "))
        else:
            raise DatasheetError(f"{config['name']}: cannot read the place {where!r}")
    return ", ".join([words[0], f"{temperature:g} C"] + extra)


def figure_text(row, value):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{value:.4g}{unit}"


def judge_row(root, config, report, values, pending, row):
    name = row["name"]
    found = values.get(name, [])
    items = [item for item in report["checks"]["spec"]["items"] if item.get("name") == name]
    reason = pending_reason(pending, config["name"], name)
    benches = [one.get("name") for one in config.get("bench", [])]
    if reason is not None and not found and row["figure"].rpartition(".")[0] not in benches:
        source = "no bench yet"
    else:
        source = row_source(root, config, row)
    line = {"name": name, "figure": row["figure"], "limit": limit_text(row), "source": source,
            "stretch": bool(row.get("stretch"))}

    if not found:
        if reason is None:
            raise DatasheetError(f"{config['name']}: row {name} has no figure in the report and is not pending")
        return line | {"worst": "pending", "where": "not measured", "status": f"pending: {reason}"}

    places = {where: where_text(config, where) for _, where in found}
    value, where = worst(row, found)
    recorded = [figure for key, figure in report["figures"].items()
                if key in (f"spec.{name}", f"spec.{name}.schematic")]
    if not recorded:
        raise DatasheetError(f"{config['name']}: the report has no figure spec.{name}")
    if not math.isclose(recorded[0], value, rel_tol=1e-6, abs_tol=1e-12):
        raise DatasheetError(f"{config['name']}: row {name} is {recorded[0]} in the report "
                             f"but its worst value is {value}")
    met = margin(row, value) >= 0

    if row.get("stretch"):
        notes = [note for note in report["checks"]["spec"].get("notes", [])
                 if isinstance(note, str) and note.startswith(f"stretch row {name}, ")]
        if not notes:
            raise DatasheetError(f"{config['name']}: the report has no note on the stretch row {name}")
        said = notes[0][len(f"stretch row {name}, "):].split()[0].rstrip(":")
        if said not in ("met", "missed") or (said == "met") != met:
            raise DatasheetError(f"{config['name']}: the report calls the stretch row {name} {said!r}")
        status = "stretch, met" if met else "stretch, missed"
    else:
        if len(items) != 1:
            raise DatasheetError(f"{config['name']}: the report has {len(items)} items for row {name}")
        item_status = items[0].get("status")
        if item_status not in ITEM_STATUS:
            raise DatasheetError(f"{config['name']}: row {name} has the unknown status {item_status!r}")
        if (ITEM_STATUS[item_status] == "met") != met:
            raise DatasheetError(f"{config['name']}: the report has row {name} {item_status} "
                                 f"but its worst value {value:g} is {'within' if met else 'outside'} {limit_text(row)}")
        status = ITEM_STATUS[item_status]
        if not met and (reason or items[0].get("pending")):
            status = f"missed, pending: {reason or items[0]['pending']}"
    return line | {"worst": figure_text(row, value), "where": places[where], "status": status}


def judge_fault(config, report, fault):
    """A planted fault and what the report says caught it."""
    name = fault.get("name", "")
    faults = report["checks"].get("faults")
    if not isinstance(faults, dict) or not isinstance(faults.get("items"), list):
        raise DatasheetError(f"{config['name']}: the report has no faults check")
    items = [item for item in faults["items"] if item.get("name") == name]
    if len(items) != 1:
        raise DatasheetError(f"{config['name']}: the report has {len(items)} items for the fault {name}")
    if items[0].get("status") not in ITEM_STATUS:
        raise DatasheetError(f"{config['name']}: the fault {name} has the unknown status {items[0].get('status')!r}")
    outcome = "caught" if items[0]["status"] == "pass" else "not caught"
    first = " ".join(str(items[0].get("text", "")).split()).split("; ")[0]
    return {"name": name, "patch": fault.get("patch", ""), "aimed": fault.get("fails", ""),
            "outcome": f"{outcome}, {first}"}


def collect(root, build, run_configs, pending):
    """Rows and faults of every configuration, and the area of every drawn cell.

    A drawn cell's area comes from the configuration that signs its layout
    off; a configuration that only simulates its extracted netlist (kind
    models) reports no area for it.
    """
    rows, areas, faults = [], [], []
    drawn, measured = set(), set()
    for relative in run_configs:
        config = load_config(root, relative)
        folder = build / "signoff" / config["name"]
        report = read_report(folder)
        values = read_values(folder)
        binding = locked_rows(root, relative)
        for row in config.get("spec", []):
            line = judge_row(root, config, report, values, pending, row)
            rows.append(line | {"binding": row["name"] in binding})
        faults += [judge_fault(config, report, fault) for fault in config.get("fault", [])]
        for cell in drawn_cells(config):
            drawn.add(cell)
            key = f"{cell}.area_um2"
            if isinstance(report["figures"].get(key), (int, float)) and cell not in measured:
                measured.add(cell)
                areas.append((cell, config["name"], report["figures"][key]))
    for cell in sorted(drawn - measured):
        raise DatasheetError(f"no report has the figure {cell}.area_um2")
    return rows, areas, faults


def controller_area(build):
    path = build / SYNTH_LOG
    try:
        found = CHIP_AREA.findall(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no synthesis log at {path}")
    if not found:
        raise DatasheetError(f"{path} gives no chip area for demkey_controller")
    return float(found[-1])


def area_estimate(areas, controller):
    """Rows of (part, arithmetic, um2) and their sum."""
    sense = [area for cell, _, area in areas if cell == SENSE_CELL]
    if not sense:
        raise DatasheetError(f"no drawn {SENSE_CELL} area to estimate the macro from")
    width, height = BITS * CELL_PITCH_UM[0], WORDS * CELL_PITCH_UM[1]
    parts = [(f"array, {WORDS} x {BITS} cells",
              f"{BITS} x {CELL_PITCH_UM[0]:.1f} um by {WORDS} x {CELL_PITCH_UM[1]:.1f} um = {width:.0f} um by {height:.0f} um",
              width * height),
             (f"sense cores, {SENSE_COUNT} drawn pairs", f"{SENSE_COUNT} x {sense[0]:,.0f} um2",
              SENSE_COUNT * sense[0]),
             ("controller cells, before placement", "Yosys cell area, typical Liberty", controller)]
    total = sum(area for _, _, area in parts)
    sum_text = " + ".join(f"{area:,.0f}" for _, _, area in parts)
    return parts + [("sum of the parts estimated", sum_text, total)]


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def list_table(header, body, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        out.append(f"   * - {cells[0] or ' '}".rstrip())
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out


def write(path, run, configs, rows, areas, estimate, faults, pending):
    out = [".. " + "=" * 76,
           ".. datasheet_results.rst   results tables of the Demkey datasheet",
           ".. " + "=" * 76,
           f".. Generated by tools/datasheet_tables.py from run {run}, configurations {', '.join(configs)}.",
           ".. Do not edit.",
           "",
           ".. results-rows-start",
           "",
           f"The table below gives every row of {' and '.join(f'``{name}``' for name in configs)} in run {run}. "
           "Worst is the value with the least margin over the corners and samples, and Where "
           "gives its corner and temperature.",
           ""]
    body = [[f"``{row['name']}``", f"``{row['figure']}``", row["limit"], row["worst"], row["where"],
             row["source"], row["status"]] for row in rows]
    out += list_table(["Row", "Figure", "Limit", "Worst", "Where", "Source", "Status"], body,
                      (16, 18, 12, 10, 12, 12, 20))
    out += ["", ".. results-rows-end", "", ".. results-area-start", ""]
    out.append(f"The drawn cells have the areas below, from the sign-off of their layouts in run {run}.")
    out.append("")
    out += list_table(["Cell", "Configuration", "Area"],
                      [[f"``{cell}``", f"``{name}``", f"{area:,.0f} um2"] for cell, name, area in areas],
                      (30, 30, 40))
    out.append("")
    out.append("The macro's area is estimated below from the drawn core's area, the cell pitch and "
               "block counts of the plan, and the controller's cell area that Yosys reports in the "
               f"synthesis of run {run}. It is an estimate, not a layout.")
    out.append("")
    out += list_table(["Part", "Arithmetic", "Estimate"],
                      [[part, text, f"{area:,.0f} um2"] for part, text, area in estimate], (35, 45, 20))
    out += ["", ".. results-area-end", "", ".. results-faults-start", ""]
    out.append(f"The planted faults were run in run {run} with the outcomes below.")
    out.append("")
    out += list_table(["Fault", "Patch", "Aimed at", "Outcome"],
                      [[f"``{fault['name']}``", f"``{fault['patch']}``", f"``{fault['aimed']}``", fault["outcome"]]
                       for fault in faults], (18, 30, 14, 38))
    out += ["", ".. results-faults-end", "", ".. results-open-start", ""]
    if pending:
        out.append(f"When these tables were written from run {run}, ``signoff/pending`` held the items below.")
        out.append("")
        out += list_table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in pending], (30, 70))
    else:
        out.append(f"When these tables were written from run {run}, ``signoff/pending`` held no item: "
                   "every row was met and every part of the specification was built.")
    out += ["", ".. results-open-end", ""]
    Path(path).write_text("\n".join(out))


README_START = "<!-- headline-start -->"
README_END = "<!-- headline-end -->"

# The slice's margin rows are quick checks; these rows of the whole macro
# give the sense margins that the macro has.
MACRO_MARGIN_ROWS = ("margin_macro_match", "margin_macro_mismatch", "margin_macro_decision")


def headline(run, rows):
    """The README's table: every binding row with its worst figure, and the
    sense margins of the whole macro."""
    out = [README_START,
           f"<!-- Generated by tools/datasheet_tables.py from run {run}; do not edit. -->",
           "",
           f"The binding rows of the specification stand as below in run {run}. Worst is the "
           "value with the least margin over the corners and samples. The rows margin_match and "
           "margin_mismatch are measured on the two-row slice, and the rows margin_macro_match, "
           "margin_macro_mismatch and margin_macro_decision on the whole macro at ss. In every "
           "bench of the whole macro, search_energy among them, each top-level net carries its "
           f"estimated floorplan wire at {WIRE_FF_PER_UM} fF/um.",
           "",
           "| Row | Limit | Worst | Where | Source | Status |",
           "|-----|-------|-------|-------|--------|--------|"]
    binding = [row for row in rows if row["binding"]]
    if not binding:
        raise DatasheetError("no binding row to put in the README")
    binding += [row for row in rows if row["name"] in MACRO_MARGIN_ROWS and not row["binding"]]
    for row in binding:
        out.append(f"| {row['name']} | {row['limit']} | {row['worst']} | {row['where']} "
                   f"| {row['source']} | {row['status']} |")
    out += ["", README_END]
    return out


def write_readme(path, lines):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no README at {path}")
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} needs one {README_START} and one {README_END} line")
    before, rest = text.split(README_START)
    if README_END in before:
        raise DatasheetError(f"{path}: {README_END} stands before {README_START}")
    after = rest.split(README_END)[1]
    Path(path).write_text(before + "\n".join(lines) + after)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results tables from a sign-off run.")
    parser.add_argument("--run", required=True, help='name of the run, such as "CI 1a2b3c4"')
    parser.add_argument("--build", default="build", help="build folder that holds signoff/NAME/")
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--config", action="append", help="sign-off configurations (default: both)")
    parser.add_argument("--output", default="doc/datasheet_results.rst")
    parser.add_argument("--readme", help="README whose headline table is rewritten")
    args = parser.parse_args(argv)

    root = Path(args.root)
    build = Path(args.build) if Path(args.build).is_absolute() else root / args.build
    output = Path(args.output) if Path(args.output).is_absolute() else root / args.output
    if not args.run.strip():
        print("datasheet_tables: the run needs a name", file=sys.stderr)
        return 1
    try:
        pending = read_pending(root / "signoff" / "pending")
        rows, areas, faults = collect(root, build, args.config or CONFIGS, pending)
        estimate = area_estimate(areas, controller_area(build))
    except DatasheetError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    write(output, args.run.strip(), args.config or CONFIGS, rows, areas, estimate, faults, pending)
    if args.readme:
        readme = Path(args.readme) if Path(args.readme).is_absolute() else root / args.readme
        try:
            write_readme(readme, headline(args.run.strip(), rows))
        except DatasheetError as error:
            print(f"datasheet_tables: {error}", file=sys.stderr)
            return 1
    print(f"datasheet_tables: {len(rows)} rows and {len(areas)} drawn cells written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
