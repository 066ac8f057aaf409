# ------------------------------------------------------------------------------
# crossings.py : crossing-corner figures written out as a document
# ------------------------------------------------------------------------------

import csv
import datetime
import math
import os
import re
import sys
import tomllib

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class CrossingError(Exception):
    """A run folder or configuration is missing, incomplete or garbled."""


# ==============================================================================
# Configuration
# ==============================================================================

def load_config(root, path, drawn=None):
    """Corners and rows of a configuration and every file it includes.

    Returns (corners, rows). Each corner carries the key "own", true when the
    corner is declared in the named file itself rather than in an include.
    Cells given a layout are added to drawn, where a set is passed.
    """
    corners, rows = [], []
    _load(root, path, corners, rows, own=True, seen=set(), drawn=drawn)
    return corners, rows


def _load(root, path, corners, rows, own, seen, drawn=None):
    if path in seen:
        raise CrossingError(f"{path}: included twice")
    seen.add(path)
    try:
        with open(os.path.join(root, path), "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None

    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _load(root, include, corners, rows, own=False, seen=seen, drawn=drawn)

    for corner in config.get("corner", []):
        corners.append(dict(corner, own=own))
    rows.extend(config.get("spec", []))
    if drawn is not None:
        drawn.update(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


# ==============================================================================
# Run outputs
# ==============================================================================

def read_table(path):
    """Rows of a spec/table.md, as dictionaries keyed by its header."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None

    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(lines[1]) - set("|-: "):
        raise CrossingError(f"{path}: not a signoff table")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}:{number}: expected {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise CrossingError(f"{path}: no rows")
    return rows


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_netlists(path):
    """The netlists (schematic, extracted) named in a spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None
    if records and "netlist" not in records[0]:
        raise CrossingError(f"{path}: no netlist column")
    return {record["netlist"] for record in records if record["netlist"]}


def read_printed(path):
    """Figures printed as "name = number" in a bench's post.log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read ({error.strerror})") from None

    figures = []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PRINTED.match(line)
        if not match:
            raise CrossingError(f"{path}:{number}: not a figure: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: not a number: {match.group(2)!r}")
        figures.append((match.group(1), value))
    return figures


def recorded_figures(spec_folder, judged):
    """Figures that no row judges, as {"bench.name": [values]}, over every run of a bench."""
    figures = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            log = os.path.join(bench_folder, run, "post.log")
            if not os.path.exists(log):
                continue
            for name, value in read_printed(log):
                key = f"{bench}.{name}"
                if key not in judged:
                    figures.setdefault(key, []).append(value)
    return figures


# ==============================================================================
# Figures
# ==============================================================================

def span(values):
    """One value as it stands, or several as their least and greatest."""
    if not values:
        raise CrossingError("no values")
    least, greatest = min(values), max(values)
    if least == greatest:
        return f"{least:g}"
    return f"{least:g} to {greatest:g}"


def condition(where, corner):
    """What follows the corner's name in a Where cell (ramp_us=1), or ""."""
    if where == corner:
        return ""
    if where.startswith(corner + " "):
        return where[len(corner) + 1:]
    raise CrossingError(f"worst figure at {where!r}, outside corner {corner}")


def verdict(row):
    """One of met, missed, stretch, unmeasured, from a table row's Status."""
    status = row["Status"]
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "stretch" if status.endswith("(stretch)") else "missed"
    return "unmeasured"


def cell_text(row, corner):
    kind = verdict(row)
    if kind == "unmeasured" or not row["Worst"]:
        return row["Status"] or "not measured"
    text = row["Worst"]
    where = condition(row["Where"], corner)
    if where:
        text += f" at {where}"
    if kind == "missed":
        text = f"**{text}, missed**"
    elif kind == "stretch":
        text += ", stretch missed"
    return text


# ==============================================================================
# Document
# ==============================================================================

def collect(root, config, runs, names):
    """Everything the document needs from the configuration and the runs."""
    drawn = set()
    corners, rows = load_config(root, config, drawn)
    by_name = {corner["name"]: corner for corner in corners}
    for name in names:
        if name not in by_name:
            raise CrossingError(f"corner {name} is not in {config}")

    labels = {row.get("about", row["name"]): row["name"] for row in rows}
    corner_only = {row.get("about", row["name"]) for row in rows if "corners" in row}
    judged = {row["figure"] for row in rows}

    tables, recorded, benches, netlists, times, problems = {}, {}, set(), set(), [], []
    for name in names:
        spec_folder = os.path.join(runs, name, "spec")
        table_path = os.path.join(spec_folder, "table.md")
        tables[name], recorded[name] = [], {}
        try:
            for row in read_table(table_path):
                if row["Row"] not in corner_only:
                    tables[name].append(dict(row, Name=labels.get(row["Row"], row["Row"])))
            times.append(os.path.getmtime(table_path))
            netlists |= read_netlists(os.path.join(spec_folder, "values.csv"))
            recorded[name] = recorded_figures(spec_folder, judged)
            benches |= {entry for entry in os.listdir(spec_folder)
                        if os.path.isdir(os.path.join(spec_folder, entry))}
        except CrossingError as error:
            problems.append(f"{name}: {error}")
        for row in tables[name]:
            if verdict(row) == "unmeasured":
                problems.append(f"{name}: {row['Name']}: {row['Status']}")

    every = {row["Name"] for table in tables.values() for row in table}
    for name in names:
        for missing in sorted(every - {row["Name"] for row in tables[name]}):
            problems.append(f"{name}: {missing}: not run")

    return {"corners": [by_name[name] for name in names], "tables": tables,
            "recorded": recorded, "benches": sorted(benches), "netlists": sorted(netlists),
            "times": times, "problems": problems, "config": config,
            "drawn": sorted(drawn)}


def render(data, command):
    names = [corner["name"] for corner in data["corners"]]
    locked = [corner["name"] for corner in data["corners"] if not corner["own"]]
    lines = [f".. Generated by {command} from the runs of make crossings. Do not edit.", ""]
    title = "alpbuf crossing corners"
    lines += ["=" * len(title), title, "=" * len(title), ""]

    # runs and corners
    when = "at an unknown time"
    if data["times"]:
        stamp = datetime.datetime.fromtimestamp(min(data["times"]), datetime.timezone.utc)
        when = f"on {stamp:%Y-%m-%d} at {stamp:%H:%M} UTC"
    netlist = " and ".join(data["netlists"]) or "an unknown netlist"
    if data.get("drawn"):
        blocks = (f"{_series(data['drawn'])} extracted from its layout and every other "
                  f"block simulated from its {netlist}")
    else:
        blocks = f"every block simulated from its {netlist}"
    benches = _series(data["benches"]) or "no"
    lines += _section("1 Runs")
    lines += _wrap(
        f"The {benches} benches ran once on the whole buffer at each corner below, "
        f"{when}, with {blocks}. Each corner is a "
        f"separate ``signoff sim`` run of {data['config']}, which takes the blocks, "
        "benches and rows of the buffer's sign-off configuration and adds the "
        "crossing corners. These runs are made by ``make crossings``, outside CI, "
        "and sign nothing off.")
    lines.append("")
    if locked:
        if len(locked) == 1:
            text = (f"Corner {locked[0]} is a locked corner of the specification that "
                    "coincides with a crossing. It is run in the same way and serves as "
                    "the reference for the crossings beside it.")
        else:
            text = (f"Corners {_series(locked)} are locked corners of the specification "
                    "that coincide with crossings. They are run in the same way and serve "
                    "as the reference for the crossings beside them.")
        lines += _wrap(text + " Figures at the other locked corners come from other "
                       "runs and are not repeated here.")
        lines.append("")
    lines += _wrap("The corners are listed in the next table.")
    lines.append("")
    header = ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors", "Kind"]
    body = [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')}",
             f"{corner.get('temp', '')}", corner.get("res", "typical"), corner.get("cap", "typical"),
             "crossing" if corner["own"] else "locked"] for corner in data["corners"]]
    lines += _list_table(header, body)

    # judged rows
    lines += _section("2 Figures against the specification")
    lines += _wrap(
        "The next table gives the worst figure of each row at each corner, over the "
        "common-mode points and conditions that its bench covers, with the "
        "specification's limit. A missed limit is printed in bold. Stretch rows gate "
        "nothing, and rows that the specification states at named corners only are "
        "left out.")
    lines.append("")
    order = []
    for name in names:
        for row in data["tables"][name]:
            if (row["Name"], row["Limit"], row["Unit"]) not in order:
                order.append((row["Name"], row["Limit"], row["Unit"]))
    body = []
    for label, limit, unit in order:
        cells = [label, limit, unit]
        for name in names:
            match = [row for row in data["tables"][name] if row["Name"] == label]
            cells.append(cell_text(match[0], name) if match else "not run")
        body.append(cells)
    lines += _list_table(["Row", "Limit", "Unit"] + names, body)

    # recorded figures
    lines += _section("3 Recorded figures")
    keys = sorted({key for name in names for key in data["recorded"][name]})
    if keys:
        lines += _wrap("The benches also print figures that no row judges. The next table "
                       "gives them from the same runs.")
        lines.append("")
        body = [[key] + [span(data["recorded"][name][key]) if key in data["recorded"][name]
                         else "not printed" for name in names] for key in keys]
        lines += _list_table(["Figure"] + names, body)
    else:
        lines += ["The benches printed no figure beyond those that rows judge.", ""]

    # misses
    lines += _section("4 Misses")
    misses, stretch = [], []
    for name in names:
        for row in data["tables"][name]:
            text = f"{row['Name']} at {name}: {row['Worst']} {row['Unit']}, limit {row['Limit']}"
            if verdict(row) == "missed":
                misses.append(text)
            elif verdict(row) == "stretch":
                stretch.append(text)
    if misses:
        lines += ["These rows are missed:", ""] + [f"- {text}" for text in misses] + [""]
    else:
        lines += ["Every row that gates is met at every corner of these runs.", ""]
    if stretch:
        lines += ["These stretch rows are missed:", ""] + [f"- {text}" for text in stretch] + [""]
    if data["problems"]:
        lines += ["These figures could not be measured, so the runs are incomplete:", ""]
        lines += [f"- {problem}" for problem in data["problems"]] + [""]
    return "\n".join(lines).rstrip() + "\n"


def _series(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def _section(title):
    return [title, "=" * len(title), ""]


def _wrap(text, width=78):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def _list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


# ==============================================================================
# Command line
# ==============================================================================

def main(argv):
    if len(argv) < 5:
        print("usage: python3 -m alpbuf_meas.crossings CONFIG RUNS OUTPUT CORNER...", file=sys.stderr)
        return 2
    config, runs, output, names = argv[1], argv[2], argv[3], argv[4:]
    try:
        data = collect(".", config, runs, names)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not any(data["tables"].values()):
        print("error: no corner has a table of figures", file=sys.stderr)
        for problem in data["problems"]:
            print(f"  {problem}", file=sys.stderr)
        return 1

    with open(output, "w") as handle:
        handle.write(render(data, "python3 -m alpbuf_meas.crossings"))
    print(f"wrote {output}")
    for problem in data["problems"]:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if data["problems"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
