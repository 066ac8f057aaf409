# ------------------------------------------------------------------------------
# offset_record.py : mismatch offset samples gathered into a record
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import os
import re
import statistics
import subprocess
import sys

BENCH = "offset"
FIGURE = "offset_mv"
COLUMNS = ["corner", "cm_fraction", "sample", "offset_mv"]
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_cm_fraction_(?P<cm_fraction>[0-9.]+)_sample_(?P<sample>[0-9]+)$")
PRINTED = re.compile(rf"^{FIGURE} = (\S+)$")
NAMED = re.compile(rf"^{FIGURE}(?!\w)")
SEED = re.compile(r"^\.option seed=(\S+)\s*$")
FRACTION = re.compile(r"^\.param cm_fraction=(\S+)\s*$")


class RecordError(Exception):
    """A run or a record is missing, incomplete or garbled."""


# ==============================================================================
# Runs
# ==============================================================================

def printed_offset(folder):
    """The offset_mv that one run printed in its run.log."""
    path = os.path.join(folder, "run.log")
    values = []
    for number, line in enumerate(_lines(path), 1):
        line = line.strip()
        if not NAMED.match(line):
            continue
        match = PRINTED.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: not a figure: {line!r}")
        values.append(_number(match.group(1), f"{path}:{number}"))
    if not values:
        raise RecordError(f"{path}: no {FIGURE}")
    if len(values) > 1:
        raise RecordError(f"{path}: {FIGURE} printed {len(values)} times")
    return values[0]


def deck_settings(folder):
    """The seed and cm_fraction that a run's deck was given."""
    path = os.path.join(folder, "run.sp")
    seeds, fractions = [], []
    for line in _lines(path):
        if match := SEED.match(line):
            seeds.append(match.group(1))
        elif match := FRACTION.match(line):
            fractions.append(match.group(1))
    if not seeds or not fractions:
        raise RecordError(f"{path}: no seed or no cm_fraction")

    # signoff adds its own .param after the deck's default, and the last one holds
    try:
        return int(seeds[-1]), float(fractions[-1])
    except ValueError:
        raise RecordError(f"{path}: seed {seeds[-1]!r} or cm_fraction {fractions[-1]!r} is not a number") from None


def collect(runs, corners, cm_fractions, samples):
    """Rows of every run of the offset bench under a signoff sim folder.

    Each run must be one of the expected corners and cm_fraction points, and
    each point must hold exactly samples runs, numbered from 1. The folder name
    gives the sample, and the run's deck must carry the same seed and cm_fraction.
    """
    bench_folder = os.path.join(runs, "spec", BENCH)
    try:
        names = sorted(os.listdir(bench_folder))
    except OSError as error:
        raise RecordError(f"{bench_folder}: cannot list ({error.strerror})") from None

    found, problems = {}, []
    for name in names:
        match = RUN_NAME.match(name)
        if not match:
            problems.append(f"{name}: not a sample run")
            continue
        corner, sample = match.group("corner"), int(match.group("sample"))
        cm_fraction = float(match.group("cm_fraction"))
        if corner not in corners or cm_fraction not in cm_fractions:
            problems.append(f"{name}: outside the expected corners and cm_fraction points")
            continue
        folder = os.path.join(bench_folder, name)
        try:
            seed, deck_fraction = deck_settings(folder)
            if seed != sample or deck_fraction != cm_fraction:
                raise RecordError(f"{name}: deck has seed {seed} and cm_fraction {deck_fraction:g}")
            found.setdefault((corner, cm_fraction), {})[sample] = printed_offset(folder)
        except RecordError as error:
            problems.append(str(error))

    rows = []
    for corner in corners:
        for cm_fraction in cm_fractions:
            point = found.get((corner, cm_fraction), {})
            missing = sorted(set(range(1, samples + 1)) - set(point))
            extra = sorted(set(point) - set(range(1, samples + 1)))
            if len(point) != samples or missing or extra:
                problems.append(f"{corner} cm_fraction={cm_fraction:g}: {len(point)} samples, "
                                f"expected {samples}{_numbers(' missing', missing)}{_numbers(' extra', extra)}")
            rows += [{"corner": corner, "cm_fraction": cm_fraction, "sample": sample, "offset_mv": point[sample]}
                     for sample in sorted(point)]
    if problems:
        raise RecordError("\n".join(problems))
    return rows


def _numbers(label, numbers):
    if not numbers:
        return ""
    shown = ", ".join(str(number) for number in numbers[:10])
    return f",{label} {shown}" + (f" and {len(numbers) - 10} more" if len(numbers) > 10 else "")


# ==============================================================================
# Record
# ==============================================================================

def write(path, rows, comment):
    """The record, through a temporary file so that a failed write leaves none behind."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], f"{row['cm_fraction']:g}", row["sample"], repr(row["offset_mv"])])
    os.replace(partial, path)


def read(path):
    """Rows of a record, as dicts with keys corner, cm_fraction, sample, offset_mv."""
    lines = [(number, line) for number, line in enumerate(_lines(path), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path}: no header")
    number, header = lines[0]
    if next(csv.reader([header])) != COLUMNS:
        raise RecordError(f"{path}:{number}: header is not {','.join(COLUMNS)}")

    rows, seen = [], set()
    for number, line in lines[1:]:
        where = f"{path}:{number}"
        cells = next(csv.reader([line]))
        if len(cells) != len(COLUMNS):
            raise RecordError(f"{where}: expected {len(COLUMNS)} cells, found {len(cells)}")
        corner, cm_fraction, sample, offset_mv = cells
        if not re.fullmatch(r"\w+", corner):
            raise RecordError(f"{where}: not a corner: {corner!r}")
        if not re.fullmatch(r"[0-9]+", sample) or int(sample) < 1:
            raise RecordError(f"{where}: not a sample number: {sample!r}")
        row = {"corner": corner, "cm_fraction": _number(cm_fraction, where), "sample": int(sample),
               "offset_mv": _number(offset_mv, where)}
        key = (row["corner"], row["cm_fraction"], row["sample"])
        if key in seen:
            raise RecordError(f"{where}: sample {sample} of {corner} cm_fraction={cm_fraction} repeated")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: no samples")

    counts = {}
    for row in rows:
        counts.setdefault((row["corner"], row["cm_fraction"]), set()).add(row["sample"])
    for (corner, cm_fraction), samples in counts.items():
        if samples != set(range(1, len(samples) + 1)):
            raise RecordError(f"{path}: {corner} cm_fraction={cm_fraction:g} has {len(samples)} "
                              f"samples numbered up to {max(samples)}")
    sizes = sorted({len(samples) for samples in counts.values()})
    if len(sizes) > 1:
        raise RecordError(f"{path}: points hold unequal sample counts ({', '.join(map(str, sizes))})")
    return rows


def summary(rows):
    """Count, mean, sigma and three_sigma of offset_mv for each (corner, cm_fraction).

    sigma is the sample standard deviation. three_sigma is whichever of
    mean + 3 sigma and mean - 3 sigma has the larger magnitude, with its sign.
    """
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["cm_fraction"]), []).append(row["offset_mv"])

    figures = {}
    for key, values in groups.items():
        if len(values) < 2:
            raise RecordError(f"{key[0]} cm_fraction={key[1]:g}: one sample has no sigma")
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        three_sigma = max(mean + 3 * sigma, mean - 3 * sigma, key=abs)
        figures[key] = {"count": len(values), "mean": mean, "sigma": sigma, "three_sigma": three_sigma}
    return figures


# ==============================================================================
# Helpers
# ==============================================================================

def _lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RecordError(f"{where}: not a number: {text!r}")
    return value


def _list(text, kind):
    items = [item.strip() for item in text.split(",")]
    if not all(items):
        raise argparse.ArgumentTypeError(f"empty item in {text!r}")
    try:
        return [kind(item) for item in items]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def commit(output):
    """The checked-out commit, marked where the tree differs from it apart from the record itself."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    record = os.path.relpath(os.path.abspath(output), root)
    others = ["--", "."] + ([f":(exclude){record}"] if not record.startswith("..") else [])
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        # no optional locks, so that the index of the checkout is never rewritten
        changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"] + others,
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot name the commit of {root}: {error}") from None
    return f"{head} with local changes" if changes else head


def run_time(runs):
    """UTC time of the earliest run.log, as the date of the runs."""
    bench_folder = os.path.join(runs, "spec", BENCH)
    times = [os.path.getmtime(os.path.join(bench_folder, entry, "run.log")) for entry in os.listdir(bench_folder)
             if RUN_NAME.match(entry)]
    stamp = datetime.datetime.fromtimestamp(min(times), datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alpbuf_meas.offset_record",
                                     description="Gather the offset_mv of every mismatch sample into a CSV record.")
    parser.add_argument("runs", help="output folder of signoff sim")
    parser.add_argument("output", help="CSV record to write")
    parser.add_argument("--corners", type=lambda text: _list(text, str), required=True)
    parser.add_argument("--cm-fractions", type=lambda text: _list(text, float), required=True)
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")

    try:
        rows = collect(arguments.runs, arguments.corners, arguments.cm_fractions, arguments.samples)
        comment = (f"Generated by make offset-record with {parser.prog} from commit {commit(arguments.output)}, "
                   f"runs of {run_time(arguments.runs)}, {arguments.samples} samples at each "
                   "corner and cm_fraction. Do not edit.")
        write(arguments.output, rows, comment)
    except (RecordError, OSError) as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        print(f"error: {arguments.output} was not written", file=sys.stderr)
        return 1

    print(f"wrote {arguments.output}: {len(rows)} samples")
    for (corner, cm_fraction), figures in summary(rows).items():
        print(f"{corner:8s} cm_fraction {cm_fraction:<4g} mean {figures['mean']:8.4f} mV  "
              f"sigma {figures['sigma']:7.4f} mV  three_sigma {figures['three_sigma']:8.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
