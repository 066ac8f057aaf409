# ------------------------------------------------------------------------------
# datasheet.py : alpbuf datasheet from the last sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

from alpbuf_meas import crossings, figures, plots, wrdata

COMMAND = "python3 -m alpbuf_meas.datasheet"

DEFAULTS = {
    "run":       "build/signoff/alpbuf",
    "config":    "signoff/alpbuf.toml",
    "pending":   "signoff/pending",
    "offsets":   "doc/records/offset_samples.csv",
    "settling":  "doc/records/settling.csv",
    "layout":    "doc/alpbuf_input_layout.png",
    "top":       "circuits/alpbuf.sp",
    "stage":     "circuits/alpbuf_output.sp",
    "wellbias":  "build/signoff/alpbuf.sim.wellbias/spec/wellbias",
    "crossings": "doc/crossings.rst",
    "datasheet": "doc/datasheet.md",
}

WELLBIAS_FIGURES = ["tail_fwd_mv", "split_fwd_mv"]
RAMPS            = [1, 100]

VALUE_COLUMNS    = ["row", "where", "value", "unit", "netlist"]
SETTLING_COLUMNS = ["corner", "start_v", "end_v", "settle_us"]
TYPICAL          = "tt"
DRAWN_CELL       = "alpbuf_input"
PORTS            = ["inp", "inn", "out", "vdd", "vss"]

# kit's typical MIM density
MIM_MODEL               = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA_FF_PER_UM2     = 2.0
MIM_PERIMETER_FF_PER_UM = 0.19

COMPENSATION = [
    ("XCsn", "sn2", "NMOS split node"),
    ("XCsp", "sp2", "PMOS split node"),
    ("XCfp", "dn2", "top folding node"),
    ("XCfn", "dp2", "bottom folding node"),
]

# the drawn input stage, from the GDS of make layout
INPUT_STAGE_UM = (223, 278)

# original's figures, from "To Design a Cascode LNA by Using Channel-Length-Split
# Device with Constant-gm in a 0.35 um Silicon CMOS Technology": Table 2, with
# the load and SL2 compensation of Table 1 and the power of "Simulation results"
ORIGINAL = {
    "process":    "0.35 um CMOS",
    "supply":     "3.3 V",
    "range":      "0 to 3.3 V",
    "load":       "30 pF (Table 1)",
    "gain":       "98 dB",
    "ugb":        "60 MHz",
    "pm":         "60 deg",
    "noise":      "24.92 nV/rtHz",
    "offset":     "25.78 uV",
    "slew":       "154 V/us",
    "split":      "1.5 pF (Table 1, SL2)",
    "folding":    "0.4 pF (Table 1, SL2)",
    "power":      "about 2.8 mW (section \"Simulation results\")",
    "area":       "252 by 235 um, active area",
}

# recorded figures that stand for a pending item of the project's own
PENDING_FIGURES = {
    "both_pairs_mid_range": [
        ("gm", "ss_cold", "pmos_share_mid_pct", "% PMOS share of the tail at mid-supply"),
        ("gm", "ss_cold", "window_mv", "mV window with both pairs at 20 %"),
    ],
}

COMMON_MODES = {0.0: "0.1 V", 0.5: "mid-supply", 1.0: "VDD - 0.1 V"}
PARASITICS   = {"c": "capacitances only", "rc": "resistances and capacitances", "": "no parasitics"}


class DatasheetError(Exception):
    """An input of the datasheet is missing, incomplete or garbled."""


# ==============================================================================
# Configuration and pending list
# ==============================================================================

def load_config(root, path):
    """Corners, rows and drawn cells of a sign-off configuration.

    drawn maps each cell that is simulated from its layout to its parasitics key.
    """
    try:
        corners, rows = crossings.load_config(root, path)
        with open(os.path.join(root, path), "rb") as handle:
            cells = tomllib.load(handle).get("cell", [])
    except crossings.CrossingError as error:
        raise DatasheetError(str(error)) from None
    drawn = {cell["name"]: cell.get("parasitics", "") for cell in cells if cell.get("layout")}
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{path}: corner {corner.get('name', '?')} has no {key}")
    if TYPICAL not in [corner["name"] for corner in corners]:
        raise DatasheetError(f"{path}: no corner named {TYPICAL}")
    for row in rows:
        for key in ("name", "about", "figure"):
            if key not in row:
                raise DatasheetError(f"{path}: row {row.get('name', '?')} has no {key}")
        # counts such as failures or read-back errors carry no unit
        row.setdefault("unit", "")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    return corners, rows, drawn


def read_pending(path):
    """Pending items as (key, reason), in file order."""
    lines = _read_lines(path)
    items = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: no reason after '{line.strip()}'")
        items.append((fields[0], fields[1].strip()))
    return items


def _read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None


# ==============================================================================
# Sign-off run
# ==============================================================================

def read_values(path, rows, corners):
    """Figures of spec/values.csv as {row: [(corner, where, value)]}.

    Every row that has figures must have one at each of its corners.
    """
    known = {row["name"]: row for row in rows}
    names = [corner["name"] for corner in corners]
    lines = _read_lines(path)
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = next(csv.reader([lines[0]]))
    if header != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is {header}, expected {VALUE_COLUMNS}")

    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        record = dict(zip(VALUE_COLUMNS, fields))
        row = known.get(record["row"])
        if row is None:
            raise DatasheetError(f"{path}:{number}: unknown row '{record['row']}'")
        corner = record["where"].split(" ")[0]
        if corner not in names:
            raise DatasheetError(f"{path}:{number}: unknown corner in '{record['where']}'")
        value = _number(record["value"], f"{path}:{number}")
        if record["unit"] != row["unit"]:
            raise DatasheetError(f"{path}:{number}: unit '{record['unit']}', row has '{row['unit']}'")
        if not record["netlist"]:
            raise DatasheetError(f"{path}:{number}: no netlist")
        values.setdefault(record["row"], []).append((corner, record["where"], value))

    for name, entries in values.items():
        present = {corner for corner, _, _ in entries}
        for corner in known[name].get("corners", names):
            if corner not in present:
                raise DatasheetError(f"{path}: row {name} has no figure at corner {corner}")
    return values


def _number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: not a number: '{text}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: not finite: '{text}'")
    return value


def read_table(path):
    try:
        return crossings.read_table(path)
    except crossings.CrossingError as error:
        raise DatasheetError(str(error)) from None


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def run_identity(root, report_path, inputs):
    """Commit and date of the run: the commit whose files match the run's input hashes.

    Built inputs (under build/) are not in git and are left out of the match.
    """
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root}: cannot read the git commit ({error})") from None

    checked = 0
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        shown = subprocess.run(["git", "-C", root, "show", f"HEAD:{path}"], capture_output=True)
        if shown.returncode != 0:
            raise DatasheetError(f"run input {path} is not in commit {commit}")
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise DatasheetError(f"run input {path} differs from commit {commit}; rerun signoff "
                                 "or check out the commit that the run was made from")
        checked += 1
    if not checked:
        raise DatasheetError(f"{report_path}: lists no source inputs")

    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
    return commit, f"{stamp:%Y-%m-%d %H:%M} UTC"


# ==============================================================================
# Figures of a row
# ==============================================================================

def margin(row, value):
    """Distance of a value inside its limits; negative outside."""
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    return min(room)


def worst(row, values):
    if not values:
        raise DatasheetError(f"row {row['name']}: no values")
    return min(values, key=lambda value: margin(row, value))


def characteristics(row, entries):
    """Least, typical and greatest figure of a row, and its worst.

    Typical is the worst of the figures at the typical corner.
    """
    values = [value for _, _, value in entries]
    typical = [value for corner, _, value in entries if corner == TYPICAL]
    if not typical:
        raise DatasheetError(f"row {row['name']}: no figure at {TYPICAL}")
    return {"min": min(values), "typical": worst(row, typical), "max": max(values),
            "worst": worst(row, values)}


def source_label(figure, drawn):
    if figure.startswith("model."):
        return "model"
    if DRAWN_CELL in drawn:
        return "extracted input stage"
    return "schematic"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{_format(row['min'])} to {_format(row['max'])}"
    if "min" in row:
        return f"at least {_format(row['min'])}"
    return f"at most {_format(row['max'])}"


def status(row, table_row, stats):
    """met, not met or not measured, checked against signoff's own status."""
    stated = table_row["Status"]
    if stats is None:
        if not stated.startswith("not measured"):
            raise DatasheetError(f"row {row['name']}: no figures, but the table says '{stated}'")
        return "not measured"
    met = margin(row, stats["worst"]) >= 0
    if stated.startswith("met") != met or stated.startswith("missed") == met:
        raise DatasheetError(f"row {row['name']}: table says '{stated}' for worst {stats['worst']:g}")
    text = "met" if met else "not met"
    return text + " (stretch)" if row.get("stretch") else text


def _format(value, digits=4):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


# ==============================================================================
# Bench data
# ==============================================================================

def _bench_file(spec, bench, corner, name):
    path = os.path.join(spec, bench, corner, name)
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: missing, so corner {corner} has no {bench} data")
    return path


def loop_sweeps(spec, corners):
    """Loop gain at 0.1 V, mid-supply and VDD - 0.1 V, as {position: [(corner, f, gain)]}."""
    sweeps = {"low": [], "mid": [], "high": []}
    for corner in corners:
        data = wrdata.read(_bench_file(spec, "openloop", corner, "openloop.dat"),
                           ["frequency", "out_re", "out_im", "inn_re", "inn_im", "cm", "vsup"])
        vdd = data["vsup"][0]
        gain = figures.loop_gain(data)
        blocks = {round(data["cm"][rows.start], 6): rows for rows in figures.sweeps(data["frequency"])}
        for position, cm in (("low", 0.1), ("mid", vdd / 2), ("high", vdd - 0.1)):
            block = blocks.get(round(cm, 6))
            if block is None:
                raise DatasheetError(f"openloop at {corner}: no sweep at {cm:.3f} V")
            sweeps[position].append((corner, data["frequency"][block], gain[block]))
    return sweeps


def gm_sweeps(spec, corners):
    result = []
    for corner in corners:
        data = wrdata.read(_bench_file(spec, "gm", corner, "gm.dat"), ["cm", "gm"])
        cm, order = np.unique(data["cm"], return_index=True)
        result.append((corner, cm, data["gm"][order]))
    return result


def noise_sweeps(spec, corners):
    result = []
    for corner in corners:
        data = wrdata.read(_bench_file(spec, "noise", corner, "noise.dat"), ["frequency", "inoise_spectrum"])
        result.append((corner, data["frequency"], data["inoise_spectrum"]))
    return result


def recorded(spec, bench, corner, name):
    path = _bench_file(spec, bench, corner, "post.log")
    try:
        printed = dict(crossings.read_printed(path))
    except crossings.CrossingError as error:
        raise DatasheetError(str(error)) from None
    if name not in printed:
        raise DatasheetError(f"{path}: no figure {name}")
    return printed[name]


# ==============================================================================
# Records
# ==============================================================================

def read_wellbias(folder, corners):
    """Figures of make wellbias, echoed as "name = number" in each run's log."""
    result = {}
    for corner in corners:
        path = os.path.join(folder, corner, "run.log")
        try:
            text = open(path).read()
        except OSError as error:
            raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
        found = {}
        for name in WELLBIAS_FIGURES:
            matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if len(matches) != 1:
                raise DatasheetError(f"{path}: {name} printed {len(matches)} times")
            found[name] = _number(matches[0], f"{path}: {name}")
        result[corner] = found
    return result


def read_crossing_table(path):
    """The figures table of the crossing record, a list-table of rows."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    try:
        start = lines.index("2 Figures against the specification")
    except ValueError:
        raise DatasheetError(f"{path}: no figures section") from None
    rows = []
    for line in lines[start:]:
        if line.startswith("3 ") and rows:
            break
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:].replace("**", ""))
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        raise DatasheetError(f"{path}: figures table not read")
    return rows[0], rows[1:]


def read_crossing_date(path):
    """Date and time of the crossing runs, as the record states them."""
    text = " ".join(open(path).read().split())
    match = re.search(r"on (\d{4}-\d{2}-\d{2}) at (\d{2}:\d{2}) UTC", text)
    if not match:
        raise DatasheetError(f"{path}: no date of the runs")
    return f"{match.group(1)} {match.group(2)} UTC"


def read_settling(path, corners):
    """Rows of the model's settling record, with its '#' header lines."""
    lines = _read_lines(path)
    notes = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    body = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise DatasheetError(f"{path}: no header line")
    header = [cell.strip() for cell in body[0][1].split(",")]
    if header != SETTLING_COLUMNS:
        raise DatasheetError(f"{path}:{body[0][0]}: header is {header}, expected {SETTLING_COLUMNS}")

    records = []
    for number, line in body[1:]:
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(SETTLING_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, expected {len(SETTLING_COLUMNS)}")
        if cells[0] not in corners:
            raise DatasheetError(f"{path}:{number}: unknown corner '{cells[0]}'")
        record = {"corner": cells[0]}
        for key, cell in zip(SETTLING_COLUMNS[1:], cells[1:]):
            record[key] = _number(cell, f"{path}:{number}")
        if record["settle_us"] < 0:
            raise DatasheetError(f"{path}:{number}: negative settling time")
        records.append(record)
    for corner in corners:
        if corner not in {record["corner"] for record in records}:
            raise DatasheetError(f"{path}: no step at corner {corner}")
    return records, notes


def read_offsets(path, corners, fractions):
    """Offset samples and their statistics; every corner and common mode must be there."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: missing")
    # the reader's own exceptions are not known here, so any of them fails the datasheet
    try:
        from alpbuf_meas import offset_record
        samples = offset_record.read(path)
        stats = offset_record.summary(samples)
    except Exception as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not samples:
        raise DatasheetError(f"{path}: no samples")

    keyed = {}
    for (corner, fraction), entry in stats.items():
        keyed[(corner, float(fraction))] = entry
    for corner in corners:
        for fraction in fractions:
            if (corner, float(fraction)) not in keyed:
                raise DatasheetError(f"{path}: no samples at {corner}, cm_fraction {fraction:g}")
    return samples, keyed


# ==============================================================================
# Netlists
# ==============================================================================

def read_ports(path):
    for line in _read_lines(path):
        fields = line.split()
        if fields[:2] == [".subckt", "alpbuf"]:
            return fields[2:]
    raise DatasheetError(f"{path}: no .subckt alpbuf")


def read_instance(path, name, needed=("w", "l")):
    """Model and parameters of one instance line of a netlist."""
    for line in _read_lines(path):
        fields = line.split("$")[0].split()
        if fields and fields[0] == name:
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            models = [field for field in fields[1:] if field.startswith("sky130_fd_pr__")]
            if not models:
                raise DatasheetError(f"{path}: {name} has no kit device")
            try:
                numbers = {key: float(value) for key, value in parameters.items()}
            except ValueError:
                raise DatasheetError(f"{path}: {name} has a parameter that is not a number") from None
            for key in needed:
                if key not in numbers:
                    raise DatasheetError(f"{path}: {name} has no {key}")
            return models[0], numbers
    raise DatasheetError(f"{path}: no instance {name}")


def mim_pf(width, length):
    area = MIM_AREA_FF_PER_UM2 * width * length
    perimeter = MIM_PERIMETER_FF_PER_UM * 2 * (width + length)
    return (area + perimeter) / 1000


# ==============================================================================
# Collection
# ==============================================================================

def collect(root, paths):
    """Everything the document needs, checked, before anything is written."""
    def at(key):
        return os.path.join(root, paths[key])

    corners, rows, drawn = load_config(root, paths["config"])
    names = [corner["name"] for corner in corners]
    spec = os.path.join(at("run"), "spec")
    report_path = os.path.join(at("run"), "report.json")

    report = read_report(report_path)
    values = read_values(os.path.join(spec, "values.csv"), rows, corners)
    table = {entry["Row"]: entry for entry in read_table(os.path.join(spec, "table.md"))}
    pending = read_pending(at("pending"))
    pending_keys = {key for key, _ in pending}

    # rows
    judged = []
    for row in rows:
        if row["about"] not in table:
            raise DatasheetError(f"{os.path.join(spec, 'table.md')}: no line for row {row['name']}")
        stats = characteristics(row, values[row["name"]]) if row["name"] in values else None
        if stats is None and f"alpbuf:spec:{row['name']}" not in pending_keys:
            raise DatasheetError(f"row {row['name']} has no figures and is not pending")
        if stats is not None:
            reported = report["figures"].get(f"spec.{row['name']}")
            if reported is None or not math.isclose(reported, stats["worst"], rel_tol=1e-6, abs_tol=1e-9):
                raise DatasheetError(f"row {row['name']}: report.json gives {reported}, "
                                     f"values.csv gives {stats['worst']:g}")
        judged.append({"row": row, "stats": stats,
                                 "status": status(row, table[row["about"]], stats),
                                 "source": source_label(row["figure"], drawn),
                                 "where": _worst_where(row, values.get(row["name"], []))})

    # pending items
    by_name = {item["row"]["name"]: item for item in judged}
    open_items = []
    for key, reason in pending:
        if key.startswith("alpbuf:spec:"):
            name = key.split(":", 2)[2]
            if name not in by_name:
                raise DatasheetError(f"pending item {key}: no such row")
            item = by_name[name]
            label = item["row"]["about"]
            if item["stats"] is None:
                best = "not measured"
            else:
                best = f"{_format(item['stats']['worst'])} {item['row']['unit']} at {item['where']}"
        else:
            label = f"`{key}`"
            best = "; ".join(f"{_format(recorded(spec, bench, corner, name))} {text} at {corner}"
                             for bench, corner, name, text in PENDING_FIGURES.get(key, [])) or "none recorded"
        open_items.append({"label": label, "best": best, "reason": reason})

    # offset and settling records
    offset_row = next((row for row in rows if row["figure"].startswith("offset.")), None)
    if offset_row is None:
        raise DatasheetError("no offset row in the configuration")
    offset_corners = offset_row.get("corners", names)
    fractions = offset_row.get("at", {}).get("cm_fraction", [0, 0.5, 1])
    samples, offset_stats = read_offsets(at("offsets"), offset_corners, fractions)
    settling, settling_notes = read_settling(at("settling"), names)

    # bench data
    sweeps = loop_sweeps(spec, names)
    gm = gm_sweeps(spec, names)
    noise = noise_sweeps(spec, names)
    follow = wrdata.read(_bench_file(spec, "follow", TYPICAL, "follow.dat"), ["time", "src", "inp", "out"])
    step = wrdata.read(_bench_file(spec, "step", TYPICAL, "step.dat"), ["time", "src", "out"])
    windows = [recorded(spec, "gm", corner, "window_mv") for corner in names]
    startup_peaks = {(corner, ramp): recorded(spec, "startup", f"{corner}_ramp_us_{ramp}", "peak_mv")
                     for corner in names for ramp in RAMPS}
    wellbias = read_wellbias(at("wellbias"), names)
    crossing_table = read_crossing_table(at("crossings"))
    crossing_date = read_crossing_date(at("crossings"))

    # netlists
    ports = read_ports(at("top"))
    if ports != PORTS:
        raise DatasheetError(f"{paths['top']}: ports are {ports}, expected {PORTS}")
    capacitors = []
    for instance, node, label in COMPENSATION:
        model, parameters = read_instance(at("top"), instance)
        if model != MIM_MODEL:
            raise DatasheetError(f"{paths['top']}: {instance} is {model}, "
                                 f"and the density is known only for {MIM_MODEL}")
        capacitors.append({"instance": instance, "node": node, "label": label, "model": model,
                           "w": parameters["w"], "l": parameters["l"],
                           "pf": mim_pf(parameters["w"], parameters["l"])})
    output_pair = [read_instance(at("stage"), name) for name in ("XMP", "XMN")]

    if not os.path.exists(at("layout")):
        raise DatasheetError(f"{paths['layout']}: missing")
    commit, date = run_identity(root, report_path, report["inputs"])

    return {"corners": corners, "rows": judged, "pending": open_items, "report": report,
            "commit": commit, "date": date, "drawn": drawn, "samples": samples,
            "offset_stats": offset_stats, "offset_corners": offset_corners, "fractions": fractions,
            "settling": settling, "settling_notes": settling_notes,
            "startup_peaks": startup_peaks, "wellbias": wellbias, "crossing_table": crossing_table,
            "crossing_date": crossing_date, "sweeps": sweeps, "gm": gm,
            "noise": noise, "follow": follow, "step": step, "windows": windows,
            "capacitors": capacitors, "output_pair": output_pair, "by_name": by_name}


def _worst_where(row, entries):
    if not entries:
        return ""
    value = worst(row, [value for _, _, value in entries])
    return next(where for _, where, candidate in entries if candidate == value)


# ==============================================================================
# Curves
# ==============================================================================

def draw(data, folder):
    """Every curve of the datasheet as a PNG in folder; returns {name: bytes}."""
    os.makedirs(folder, exist_ok=True)
    sizes = {}

    def target(name):
        return os.path.join(folder, name)

    titles = {"low": "Input at 0.1 V", "mid": "Input at mid-supply", "high": "Input at VDD - 0.1 V"}
    for position, title in titles.items():
        name = f"loop_gain_{position}.png"
        sizes[name] = plots.loop_gain(data["sweeps"][position], target(name), title)
    sizes["gm.png"] = plots.gm_curves(data["gm"], target("gm.png"))
    sizes["noise.png"] = plots.noise_curves(data["noise"], target("noise.png"))
    follow = data["follow"]
    sizes["follow.png"] = plots.follow_waveform(follow["time"], follow["inp"], follow["out"],
                                                target("follow.png"))
    step = data["step"]
    sizes["step.png"] = plots.step_waveform(step["time"], step["src"], step["out"], target("step.png"))
    names = [corner["name"] for corner in data["corners"]]
    sizes["settling.png"] = plots.settling_curves(data["settling"], names, target("settling.png"))
    sizes["offset.png"] = plots.offset_histogram(data["samples"], data["offset_corners"],
                                                 target("offset.png"))
    return sizes


# ==============================================================================
# Document
# ==============================================================================

def render(data):
    run = f"the sign-off run of {data['date']}"
    by_name = data["by_name"]
    corners = data["corners"]
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    typical = next(corner for corner in corners if corner["name"] == TYPICAL)
    extracted = DRAWN_CELL in data["drawn"]
    source = "extracted input stage" if extracted else "schematic"
    parasitics = PARASITICS.get(data["drawn"].get(DRAWN_CELL), "parasitics as the configuration sets them")

    lines = [f"<!-- Generated by {COMMAND} (make datasheet) from the signoff run of {data['date']}, "
             f"whose inputs match commit {data['commit']}. Do not edit. -->", "",
             "# alpbuf datasheet", ""]

    # description
    lines += _section("1 Description")
    lines += [
        "alpbuf is a low-noise, rail-to-rail, unity-gain reference buffer on SKY130 1.8 V devices. "
        "It drives the setpoint line of a power-management chip and follows any input from 0.1 V "
        "to 0.1 V below the supply. The input stage is a constant-gm complementary pair whose "
        "devices are split in channel length, with a current clamp that steers one tail current "
        "between the NMOS and PMOS pairs. The pairs fold into a cascoded summing stage, which "
        "drives a class-AB output through a floating bias. The split nodes and the folding nodes "
        "carry the indirect Miller compensation, and a beta multiplier with its own start-up "
        "biases every stage.", "",
        "The top cell alpbuf has the pins listed below, in netlist order.", ""]
    lines += _table(["Pin", "Direction", "Function"], [
        ["inp", "input", "Setpoint input, non-inverting"],
        ["inn", "input", "Sense input, inverting. Tied to out at the load for unity gain"],
        ["out", "output", "Setpoint line drive"],
        ["vdd", "supply", "Positive supply"],
        ["vss", "supply", "Ground"]])
    lines += ["The buffer is specified under the operating conditions in the next table.", ""]
    lines += _table(["Condition", "Value"], [
        ["Supply voltage VDD", f"{_format(min(supplies))} to {_format(max(supplies))} V, "
                               f"{_format(typical['vdd'])} V typical"],
        ["Temperature", f"{_format(min(temperatures))} to {_format(max(temperatures))} C, "
                        f"{_format(typical['temp'])} C typical"],
        ["Load", "30 pF in parallel with 10 kOhm to vss"],
        ["Input voltage", "0.1 V to VDD - 0.1 V"],
        ["Feedback", "unity gain, inn tied to out"]])
    lines += ["The figures in this datasheet are taken at the corners below, or at those of them "
              "that a row names. Resistors and capacitors of the kit move with the transistors.", ""]
    lines += _table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                    [[corner["name"], corner["process"], _format(corner["vdd"]), _format(corner["temp"]),
                      corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners])

    # electrical characteristics
    verdict = data["report"]["verdict"]
    lines += _section("2 Electrical characteristics")
    lines += [
        f"The figures below come from {run}. In that run alpbuf_input is simulated from its "
        f"extracted layout with {parasitics}, and the bias, summing and output blocks from "
        "their schematics with junction areas and estimated wire loads." if extracted else
        f"The figures below come from {run}, with every block simulated from its schematic.", "",
        "Min and max are taken over every corner and common mode that a row covers. Typical is "
        f"the figure at {TYPICAL}, or the worst of its figures where a row gives several there. "
        "The source says whether a figure comes from the transistors with the extracted input "
        "stage or from the Verilog-A model. The next table lists one line for each row of "
        "the specification.", ""]
    body = []
    for item in data["rows"]:
        row, stats = item["row"], item["stats"]
        cells = ["not measured"] * 3 if stats is None else [
            _format(stats["min"]), _format(stats["typical"]), _format(stats["max"])]
        row_source = "not run" if stats is None else item["source"]
        body.append([row["about"]] + cells + [row["unit"] or "count", limit_text(row), row_source, item["status"]])
    lines += _table(["Parameter", "Min", "Typical", "Max", "Unit", "Limit", "Source", "Status"], body)
    stretch = [item["row"]["about"] for item in data["rows"] if item["row"].get("stretch")]
    if stretch:
        lines += ["A stretch row is a goal beyond the specification and gates nothing.", ""]
    meaning = {
        "PASS": "Every row was met.",
        "OPEN": "Every row that is not met stands on the pending list, given in section 7.",
    }.get(verdict, "Some checks failed outside the pending list, and the figures above are not signed off.")
    lines += [f"The run's verdict was SIGNOFF {verdict}. {meaning}", ""]

    # curves
    lines += _section("3 Curves")
    lines += [f"Every curve in this section except the settling record and the layout is drawn from "
              f"the data files of {run}, with the {source}.", ""]
    names = {"low": "0.1 V", "mid": "mid-supply", "high": "VDD - 0.1 V"}
    number = 1
    for position, label in names.items():
        lines += [f"Figure {number} shows the loop gain with the input at {label} at every corner "
                  "(openloop bench).", "",
                  f"![Figure {number}: loop gain, input at {label}](datasheet/loop_gain_{position}.png)", ""]
        number += 1
    lines += [f"Figure {number} shows the total input gm against the input common mode at every corner "
              "(gm bench).", "", f"![Figure {number}: input gm](datasheet/gm.png)", ""]
    number += 1
    lines += [f"Figure {number} shows the input-referred noise density at mid-supply common mode at "
              "every corner (noise bench, .noise).", "",
              f"![Figure {number}: input noise density](datasheet/noise.png)", ""]
    number += 1
    lines += [f"Figure {number} shows the setpoint steps of the follow bench at {TYPICAL}, with the "
              "error clipped at 20 mV so that the settled part stays readable.", "",
              f"![Figure {number}: follow waveform](datasheet/follow.png)", ""]
    number += 1
    lines += [f"Figure {number} shows the output for each 20 mV step of the step bench at {TYPICAL}, "
              "aligned on its edge, with down steps drawn inverted.", "",
              f"![Figure {number}: 20 mV steps](datasheet/step.png)", ""]
    number += 1
    header = " ".join(data["settling_notes"]) or "no description"
    lines += [f"Figure {number} shows the settling time of setpoint steps across the input range "
              f"against the step size, per corner, from the settling record of the Verilog-A "
              f"model (source: model). The model holds one small-signal card per step and leaves "
              f"out the input stage's recovery when a step crosses the hand-over, so on the "
              f"transistors such steps settle several times slower than this record, which gives "
              f"no settling time of the buffer. The record's header reads: \"{header}\"", "",
              f"![Figure {number}: settling record](datasheet/settling.png)", ""]
    number += 1
    lines += ["The next table gives the slowest settling to 1 mV of each corner in the model's "
              "record, for steps of more than 0.5 V and for the 20 mV steps. These are the "
              "model's times, not the buffer's.", ""]
    body = []
    for corner in [corner["name"] for corner in corners]:
        steps = [record for record in data["settling"] if record["corner"] == corner]
        large = [record for record in steps if abs(record["end_v"] - record["start_v"]) > 0.5]
        small = [record for record in steps if abs(record["end_v"] - record["start_v"]) <= 0.05]
        cells = [corner]
        for group in (large, small):
            if not group:
                raise DatasheetError(f"settling record: no step of that size at {corner}")
            slowest = max(group, key=lambda record: record["settle_us"])
            cells.append(f"{_format(slowest['settle_us'])} ({_format(slowest['start_v'])} to "
                         f"{_format(slowest['end_v'])} V)")
        body.append(cells)
    lines += _table(["Corner", "Large steps, slowest (us)", "20 mV steps, slowest (us)"], body)
    width, height = INPUT_STAGE_UM
    lines += [f"Figure {number} shows the drawn input stage, {width} by {height} um, as drawn by "
              "make layout-png from the layout that make layout writes.", "",
              f"![Figure {number}: alpbuf_input layout](alpbuf_input_layout.png)", ""]
    number += 1

    # offset record
    lines += _section("4 Offset record")
    count = len(data["samples"])
    lines += [f"The offset record holds {count} mismatch samples of the whole buffer in unity gain, "
              "made by `make offset-record` with the input stage extracted. The next table gives "
              "their statistics per corner and common mode.", ""]
    body = []
    for corner in data["offset_corners"]:
        for fraction in data["fractions"]:
            stats = data["offset_stats"][(corner, float(fraction))]
            body.append([corner, COMMON_MODES.get(float(fraction), f"cm_fraction {fraction:g}"),
                         str(stats["count"]), f"{stats['mean']:.3f}", f"{stats['sigma']:.3f}",
                         f"{stats['three_sigma']:.3f}"])
    lines += _table(["Corner", "Common mode", "Samples", "Mean (mV)", "Sigma (mV)", "3 sigma (mV)"], body)
    lines += [f"Figure {number} shows the histogram of every sample, with all common modes of a "
              "corner in one outline.", "", f"![Figure {number}: offset histogram](datasheet/offset.png)", ""]

    # held figures
    lines += _section("5 Recorded figures")
    lines += [f"The start-up bench of {run} records how far out rises above the setpoint while VDD "
              "ramps, with the input at mid-supply. The next table gives that peak at each corner "
              "for both ramps.", ""]
    lines += _table(["Corner", "1 us ramp (mV)", "100 us ramp (mV)"],
                    [[name, _format(data["startup_peaks"][(name, 1)]), _format(data["startup_peaks"][(name, 100)])]
                     for name in [corner["name"] for corner in corners]])
    lines += ["The PMOS pair's well is forward biased. `make wellbias`, run after the same sign-off "
              "run, records the peak forward bias over the follow sequence after a 1 us supply "
              "ramp. The next table gives its figures.", "",
              "The fixed sink's current is the base current of the vertical PNP at the well's p+ "
              "areas, so the substrate current is about that PNP's beta times the sink current. "
              "The benches return the junction current to the well, so neither the substrate "
              "current nor the tail current that it diverts is in their figures.", ""]
    lines += _table(["Corner", "Tail to well, peak (mV)", "Split node to well, peak (mV)"],
                    [[name] + [_format(data["wellbias"][name][figure]) for figure in WELLBIAS_FIGURES]
                     for name in [corner["name"] for corner in corners]])
    header, body = data["crossing_table"]
    lines += ["The shortest benches also ran once at the crossings of the specification's ranges "
              f"(`make crossings`, runs of {data['crossing_date']}), outside the sign-off run. The "
              "next table is copied from the crossing record.", ""]
    lines += _table(header, body)

    # changes from the original
    lines += _section("6 Changes from the 3.3 V, 0.35 um original")
    lines += _original(data, by_name)

    # not met
    lines += _section("7 Rows not met")
    lines += [f"The items below stand on the pending list of the sign-off configuration. Each is "
              f"given with its best figure from {run} and the reason recorded with it.", ""]
    lines += _table(["Item", "Best figure", "Reason"],
                    [[item["label"], item["best"], item["reason"]] for item in data["pending"]])
    missed = [item for item in data["rows"] if item["status"] == "not met (stretch)"]
    if missed:
        lines += ["These stretch rows are missed, and gate nothing:", ""]
        lines += [f"- {item['row']['about']}: {_format(item['stats']['worst'])} {item['row']['unit']} "
                  f"at {item['where']}, against {limit_text(item['row'])}" for item in missed]
        lines.append("")
    return "\n".join(_wrap(lines)).rstrip() + "\n"


def _measured(by_name, name):
    item = by_name.get(name)
    if item is None or item["stats"] is None:
        raise DatasheetError(f"row {name} is needed for the comparison with the original and has no figures")
    return item


def _original(data, by_name):
    def figure(name, pick="worst"):
        item = _measured(by_name, name)
        return f"{_format(item['stats'][pick])} {item['row']['unit']}"

    power = _measured(by_name, "power")
    capacitors = {capacitor["instance"]: capacitor for capacitor in data["capacitors"]}
    split = (f"{capacitors['XCsn']['pf']:.1f} pF NMOS split node, "
             f"{capacitors['XCsp']['pf']:.1f} pF PMOS split node")
    folding = (f"{capacitors['XCfp']['pf']:.1f} pF top folding node, "
               f"{capacitors['XCfn']['pf']:.1f} pF bottom folding node")
    offset_item = _measured(by_name, "offset")
    offset = max(abs(offset_item["stats"]["min"]), abs(offset_item["stats"]["max"]))
    samples = offset_item["row"].get("samples")
    offset_text = f"{_format(offset)} mV worst at 3 sigma, untrimmed"
    if samples:
        offset_text += f", {samples} samples at each point"
    width, height = INPUT_STAGE_UM
    (p_model, p_size), (n_model, n_size) = data["output_pair"]
    windows = data["windows"]

    lines = [
        "alpbuf keeps the topology of the amplifier described in \"To Design a Cascode LNA by "
        "Using Channel-Length-Split Device with Constant-gm in a 0.35 um Silicon CMOS "
        "Technology\" (Lai et al., The Open Materials Science Journal, 2016): split-length "
        "input pairs, current clamps for constant gm, a folded-cascode summing stage, a "
        "floating class-AB output and double indirect compensation. The next table sets the "
        "original's figures, from its Table 2 unless a cell names another part of the paper, "
        "beside alpbuf's from the sign-off "
        f"run of {data['date']}. alpbuf's figure at {TYPICAL} is the worst over the common modes "
        "that a row covers.", ""]
    lines += _table(["Quantity", "Original", "alpbuf"], [
        ["Process", ORIGINAL["process"], "SKY130, 1.8 V devices"],
        ["Supply", ORIGINAL["supply"], "1.62 to 1.98 V"],
        ["Input and output range", ORIGINAL["range"], "0.1 V to VDD - 0.1 V"],
        ["Load", ORIGINAL["load"], "30 pF in parallel with 10 kOhm"],
        ["DC gain", ORIGINAL["gain"], f"{figure('gain', 'typical')} at {TYPICAL}, {figure('gain')} worst"],
        ["Unity-gain frequency", ORIGINAL["ugb"],
         f"{figure('ugb', 'typical')} at {TYPICAL}, {figure('ugb')} worst"],
        ["Phase margin", ORIGINAL["pm"],
         f"{figure('phase_margin', 'typical')} at {TYPICAL}, {figure('phase_margin')} worst"],
        ["Noise at 1 kHz", ORIGINAL["noise"],
         f"{figure('noise', 'typical')} at {TYPICAL}, {figure('noise')} worst"],
        ["Offset", ORIGINAL["offset"], offset_text],
        ["Slew rate", ORIGINAL["slew"], "not measured"],
        ["Compensation on the split nodes", ORIGINAL["split"], split],
        ["Compensation on the folding nodes", ORIGINAL["folding"], folding],
        ["Power", ORIGINAL["power"],
         f"{_format(power['stats']['max'])} mW at {TYPICAL}, load current excluded"],
        ["Area", ORIGINAL["area"], f"input stage {width} by {height} um, other blocks not drawn"]])

    lines += ["### 6.1 Supply and devices", "",
              "The original runs from 3.3 V, where a complementary pair and its cascodes have room "
              "to spare. alpbuf runs from 1.62 to 1.98 V on the kit's 1.8 V devices, so every stack "
              "was rebuilt for about half the headroom. The NMOS pair uses nfet_01v8_lvt for its lower "
              "gate voltage, and the PMOS pair stays in pfet_01v8. The input devices are wide and "
              "run near weak inversion, so the gm of each pair follows its current and the clamp "
              "keeps the sum flat as it steers the tail.", ""]

    lines += ["### 6.2 Overlap window and well bias", "",
              "At ss, 1.62 V and -40 C a wide pfet_01v8 device needs about 1.03 V of source-gate "
              "voltage and a wide nfet_01v8_lvt device about 0.46 V, as read from the kit one "
              "device at a time (alpbuf architecture, section 3 Budgets). With a tail of about 80 mV "
              "under each pair the two add to 1.65 V, so a dead band of about 30 mV would open "
              "between the pairs. The PMOS pair and its clamp are therefore placed in their own "
              "n-well, which a fixed sink pulls about 0.4 V below their sources. The forward bias "
              "lowers the pair's gate voltage to about 0.90 V and opens a window about 0.1 V wide "
              "where both pairs conduct. Because the sink sets the junction current, the forward "
              "bias falls with temperature. The clamp takes its reference from a replica of the "
              "PMOS pair in a second well, so that the hand-over follows the window over corners.", "",
              f"The window lies below mid-supply. The gm bench of the same run measures it at "
              f"{_format(min(windows))} to {_format(max(windows))} mV wide over the corners, taken "
              "where each pair carries at least 20 % of the tail. The price is a parasitic "
              "vertical PNP at every p+ area in the well, whose substrate current no bench gives "
              "(section 5).", ""]

    lines += ["### 6.3 Compensation", "",
              "The original puts the larger part of its compensation on the split nodes. alpbuf "
              "puts most of it on the bottom folding node, for two reasons. Only the split node of "
              "a conducting pair acts, because a pair that is cut off leaves its split node "
              "floating. The PMOS split node is a p+ diffusion in the forward-biased well, so a "
              "capacitor that drives it above the well while the PMOS pair is off sends its "
              "current into the substrate through the parasitic PNP, which no bench measures. The "
              "NMOS split node still "
              "carries about an eighth of the effective compensation over the NMOS pair's range, "
              "and the top folding node, where that pair's current enters, about a third, so that "
              "the gain margin holds there as well as over the PMOS pair's range (alpbuf "
              "architecture, section 1 Design). "
              "The capacitors of the top cell are listed below, at the kit's typical MIM density.", ""]
    lines += _table(["Capacitor", "Node", "Role", "Size (um)", "Capacitance (pF)"],
                    [[capacitor["instance"], capacitor["node"], capacitor["label"],
                      f"{_format(capacitor['w'])} by {_format(capacitor['l'])}", f"{capacitor['pf']:.1f}"]
                     for capacitor in data["capacitors"]])

    lines += ["### 6.4 Class-AB output", "",
              "At 1.62 V two gate voltages and a current source must fit in each translinear stack "
              "of the floating class-AB control, so both loops and the output pair use lvt devices. "
              f"The output pair has a PMOS device in {p_model.removeprefix('sky130_fd_pr__')} of "
              f"W/L {_format(p_size['w'])}/{_format(p_size['l'])} um and an NMOS device in "
              f"{n_model.removeprefix('sky130_fd_pr__')} of "
              f"W/L {_format(n_size['w'])}/{_format(n_size['l'])} um. Their length keeps the output "
              "PMOS's gate voltage and output resistance up at ff and 125 C.", ""]

    lines += ["### 6.5 Power and area", "",
              f"alpbuf draws {_format(power['stats']['max'])} mW at {TYPICAL} at the worst common "
              "mode, excluding the load current, against about 2.8 mW for the original at 3.3 V. "
              "The input stage alone measures "
              f"{width} by {height} um. Its pair devices are wide so that they run near weak "
              "inversion and match well, which makes it about as large as the original's whole "
              "active area. The bias, summing and output blocks and the compensation capacitors "
              "are not drawn.", ""]
    return lines


def _wrap(lines, width=100):
    """Paragraph lines folded at width; tables, headings, images and comments stay whole."""
    folded = []
    for line in lines:
        if len(line) <= width or line.startswith(("|", "#", "!", "<!--", "- ")):
            folded.append(line)
            continue
        current = ""
        for word in line.split(" "):
            if current and len(current) + 1 + len(word) > width:
                folded.append(current)
                current = word
            else:
                current = f"{current} {word}" if current else word
        folded.append(current)
    return folded


def _section(title):
    return [f"## {title}", ""]


def _table(header, body):
    for cells in body:
        if any(cell == "" for cell in cells):
            raise DatasheetError(f"blank cell in table row {cells}")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |" for cells in body]
    return lines + [""]


# ==============================================================================
# Command line
# ==============================================================================

def main(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the alpbuf datasheet.")
    parser.add_argument("--root", default=".")
    for key, default in DEFAULTS.items():
        parser.add_argument(f"--{key}", dest=key, default=default)
    arguments = parser.parse_args(argv[1:])
    paths = {key: getattr(arguments, key) for key in DEFAULTS}
    root = arguments.root

    try:
        data = collect(root, paths)
        output = os.path.join(root, paths["datasheet"])
        folder = os.path.join(os.path.dirname(output), "datasheet")
        sizes = draw(data, folder)
        text = render(data)
    except (DatasheetError, plots.PlotError, wrdata.DataError, figures.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(output, "w") as handle:
        handle.write(text)
    print(f"wrote {output}")
    for name, size in sizes.items():
        print(f"wrote {os.path.join(folder, name)} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
