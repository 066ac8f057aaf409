# ------------------------------------------------------------------------------
# test_offset_record.py : offset sample record, good and bad runs
# ------------------------------------------------------------------------------

import math
import os
import shutil

import pytest

from alpbuf_meas import offset_record

CASES = os.path.join(os.path.dirname(__file__), "cases", "offset")
RUNS = os.path.join(CASES, "runs")
CORNERS = ["tt", "ss_cold"]
FRACTIONS = [0.0, 1.0]


def _row(corner, cm_fraction, sample, offset_mv):
    return {"corner": corner, "cm_fraction": cm_fraction, "sample": sample, "offset_mv": offset_mv}


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    return copy


def _run(runs, name):
    return runs / "spec" / "offset" / name


# ==============================================================================
# Summary
# ==============================================================================

def test_known_mean_and_sigma():
    rows = [_row("tt", 0.5, sample, value) for sample, value in enumerate([1.0, 2.0, 3.0, 4.0, 5.0], 1)]
    figures = offset_record.summary(rows)[("tt", 0.5)]
    assert figures["count"] == 5
    assert figures["mean"] == pytest.approx(3.0, rel=1e-12)
    assert figures["sigma"] == pytest.approx(math.sqrt(2.5), rel=1e-12)
    assert figures["three_sigma"] == pytest.approx(3.0 + 3 * math.sqrt(2.5), rel=1e-12)


@pytest.mark.parametrize("values, expected", [
    ([0.2, 0.9, 1.4, 0.5], 0.75 + 3 * math.sqrt(0.27)),
    ([0.5, 1.4, 0.9, 0.2], 0.75 + 3 * math.sqrt(0.27)),
    ([-0.2, -0.9, -1.4, -0.5], -0.75 - 3 * math.sqrt(0.27)),
    ([-0.5, -1.4, -0.9, -0.2], -0.75 - 3 * math.sqrt(0.27)),
])
def test_three_sigma_takes_the_larger_side_with_its_sign(values, expected):
    rows = [_row("ss_cold", 1.0, sample, value) for sample, value in enumerate(values, 1)]
    assert offset_record.summary(rows)[("ss_cold", 1.0)]["three_sigma"] == pytest.approx(expected, rel=1e-12)


def test_points_are_kept_apart():
    rows = [_row("tt", 0.0, 1, 1.0), _row("tt", 0.0, 2, 3.0), _row("tt", 1.0, 1, -1.0), _row("tt", 1.0, 2, -5.0)]
    figures = offset_record.summary(rows)
    assert [figures[key]["mean"] for key in [("tt", 0.0), ("tt", 1.0)]] == [2.0, -3.0]


def test_one_sample_has_no_sigma():
    with pytest.raises(offset_record.RecordError):
        offset_record.summary([_row("tt", 0.5, 1, 1.0)])


# ==============================================================================
# Runs
# ==============================================================================

def test_runs_are_collected_in_order():
    rows = offset_record.collect(RUNS, CORNERS, FRACTIONS, 2)
    assert [(row["corner"], row["cm_fraction"], row["sample"]) for row in rows] == [
        (corner, fraction, sample) for corner in CORNERS for fraction in FRACTIONS for sample in (1, 2)]
    assert rows[0]["offset_mv"] == 0.370329
    assert rows[-1]["offset_mv"] == 0.410566


@pytest.mark.parametrize("case", ["garbled_run.log", "nan_run.log", "no_figure_run.log", "twice_run.log"])
def test_bad_run_log_fails(runs, case):
    shutil.copy(os.path.join(CASES, case), _run(runs, "ss_cold_cm_fraction_1.0_sample_1") / "run.log")
    with pytest.raises(offset_record.RecordError, match="ss_cold_cm_fraction_1.0_sample_1"):
        offset_record.collect(runs, CORNERS, FRACTIONS, 2)


def test_missing_run_fails(runs):
    shutil.rmtree(_run(runs, "tt_cm_fraction_1.0_sample_2"))
    with pytest.raises(offset_record.RecordError, match="tt cm_fraction=1: 1 samples, expected 2, missing 2"):
        offset_record.collect(runs, CORNERS, FRACTIONS, 2)


def test_missing_run_log_fails(runs):
    os.remove(_run(runs, "tt_cm_fraction_0.0_sample_1") / "run.log")
    with pytest.raises(offset_record.RecordError, match="cannot read"):
        offset_record.collect(runs, CORNERS, FRACTIONS, 2)


@pytest.mark.parametrize("samples", [1, 3])
def test_wrong_sample_count_fails(samples):
    with pytest.raises(offset_record.RecordError, match="expected"):
        offset_record.collect(RUNS, CORNERS, FRACTIONS, samples)


def test_missing_corner_fails():
    with pytest.raises(offset_record.RecordError, match="ff_hot"):
        offset_record.collect(RUNS, CORNERS + ["ff_hot"], FRACTIONS, 2)


def test_unexpected_run_fails(runs):
    shutil.copytree(_run(runs, "tt_cm_fraction_0.0_sample_1"), _run(runs, "tt_cm_fraction_0.5_sample_1"))
    with pytest.raises(offset_record.RecordError, match="outside"):
        offset_record.collect(runs, CORNERS, FRACTIONS, 2)


def test_deck_of_another_sample_fails(runs):
    deck = _run(runs, "tt_cm_fraction_1.0_sample_2") / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=2", ".option seed=7"))
    with pytest.raises(offset_record.RecordError, match="seed 7"):
        offset_record.collect(runs, CORNERS, FRACTIONS, 2)


def test_absent_runs_folder_fails(tmp_path):
    with pytest.raises(offset_record.RecordError):
        offset_record.collect(tmp_path / "absent", CORNERS, FRACTIONS, 2)


# ==============================================================================
# Record
# ==============================================================================

def test_record_is_written_and_read_back(tmp_path):
    output = tmp_path / "records" / "offset_samples.csv"
    assert offset_record.main([RUNS, str(output), "--corners", "tt,ss_cold", "--cm-fractions", "0,1",
                               "--samples", "2"]) == 0
    first = output.read_text().splitlines()[0]
    assert first.startswith("# Generated by make offset-record with python3 -m alpbuf_meas.offset_record "
                            "from commit ")
    assert offset_record.read(output) == offset_record.collect(RUNS, CORNERS, FRACTIONS, 2)


def test_failed_record_is_not_written(tmp_path):
    output = tmp_path / "offset_samples.csv"
    assert offset_record.main([RUNS, str(output), "--corners", "tt,ss_cold", "--cm-fractions", "0,1",
                               "--samples", "3"]) == 1
    assert not output.exists()


def test_known_record():
    figures = offset_record.summary(offset_record.read(os.path.join(CASES, "record.csv")))
    assert list(figures) == [("tt", 0.5), ("ff_hot", 0.0)]
    assert figures[("ff_hot", 0.0)]["count"] == 5
    assert figures[("ff_hot", 0.0)]["mean"] == pytest.approx(-2.5, rel=1e-12)
    assert figures[("ff_hot", 0.0)]["sigma"] == pytest.approx(math.sqrt(1.25), rel=1e-12)
    assert figures[("ff_hot", 0.0)]["three_sigma"] == pytest.approx(-2.5 - 3 * math.sqrt(1.25), rel=1e-12)


@pytest.mark.parametrize("case", ["garbled_record.csv", "short_record.csv", "unequal_record.csv",
                                  "header_record.csv", "absent.csv"])
def test_bad_record_fails(case):
    with pytest.raises(offset_record.RecordError):
        offset_record.read(os.path.join(CASES, case))
