# ------------------------------------------------------------------------------
# test_datasheet.py : datasheet figures and inputs, good and bad
# ------------------------------------------------------------------------------

import hashlib
import os
import subprocess

import pytest

from alpbuf_meas import datasheet

CASES   = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

GAIN   = {"name": "gain", "min": 80}
NOISE  = {"name": "noise", "max": 80}
OFFSET = {"name": "offset", "min": -6, "max": 6}


def _config():
    return datasheet.load_config(CASES, "limits.toml")


def _values(name):
    corners, rows, _ = _config()
    return datasheet.read_values(os.path.join(CASES, name), rows, corners)


# ==============================================================================
# Least, typical and greatest
# ==============================================================================

@pytest.mark.parametrize("entries", [
    [("tt", "tt", 88.5), ("ss_cold", "ss_cold", 84.25), ("ff_hot", "ff_hot", 72.75)],
    [("ff_hot", "ff_hot", 72.75), ("ss_cold", "ss_cold", 84.25), ("tt", "tt", 88.5)],
])
def test_lower_limit_row_either_order(entries):
    stats = datasheet.characteristics(GAIN, entries)
    assert stats == {"min": 72.75, "typical": 88.5, "max": 88.5, "worst": 72.75}


@pytest.mark.parametrize("entries", [
    [("tt", "tt", 9.5), ("tt", "tt", 7.0), ("ss_cold", "ss_cold", 12.0)],
    [("ss_cold", "ss_cold", 12.0), ("tt", "tt", 7.0), ("tt", "tt", 9.5)],
])
def test_typical_is_worst_at_tt_either_order(entries):
    stats = datasheet.characteristics(NOISE, entries)
    assert stats == {"min": 7.0, "typical": 9.5, "max": 12.0, "worst": 12.0}


@pytest.mark.parametrize("values", [[-4.0, 3.5], [3.5, -4.0]])
def test_two_sided_worst_is_nearest_limit(values):
    assert datasheet.worst(OFFSET, values) == -4.0
    assert datasheet.worst(OFFSET, [-value for value in values]) == 4.0


def test_row_without_typical_corner_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics(GAIN, [("ss_cold", "ss_cold", 84.0)])


def test_status_agrees_with_table():
    stats = datasheet.characteristics(GAIN, [("tt", "tt", 72.0)])
    assert datasheet.status(GAIN, {"Status": "missed on the schematic"}, stats) == "not met"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.status(GAIN, {"Status": "met on the schematic"}, stats)


# ==============================================================================
# Source and limit
# ==============================================================================

def test_source_label():
    assert datasheet.source_label("model.ugb_error_pct", {"alpbuf_input"}) == "model"
    assert datasheet.source_label("openloop.ugb_mhz", {"alpbuf_input"}) == "extracted input stage"
    assert datasheet.source_label("openloop.ugb_mhz", set()) == "schematic"


def _item(name, about, figure, unit, value, drawn):
    row = {"name": name, "about": about, "figure": figure, "unit": unit, "min": 0}
    return {"row": row, "stats": datasheet.characteristics(row, [("tt", "tt", value)]), "status": "met",
            "source": datasheet.source_label(figure, drawn), "where": "tt"}


def _render_data(drawn, model_row_last):
    """A small run that render() takes: one corner, the rows that section 6 reads, and a model row."""
    rows = [_item("gain", "DC gain", "openloop.gain_db", "dB", 70.5, drawn),
            _item("ugb", "Unity-gain bandwidth", "openloop.ugb_mhz", "MHz", 8.25, drawn),
            _item("phase_margin", "Phase margin", "openloop.pm_deg", "deg", 63.5, drawn),
            _item("noise", "Noise at 1 kHz", "noise.en_1k_nv", "nV/rtHz", 62.5, drawn),
            _item("offset", "Offset at 3 sigma", "offset.offset_mv", "mV", -5.25, drawn),
            _item("power", "Power", "power.power_mw", "mW", 0.875, drawn)]
    model = _item("model_pm", "Model phase margin", "model.pm_deg", "deg", 62.5, drawn)
    rows = rows + [model] if model_row_last else [model] + rows
    capacitors = [{"instance": instance, "node": node, "label": label, "model": datasheet.MIM_MODEL,
                   "w": 10.0, "l": 10.0, "pf": 0.2} for instance, node, label in datasheet.COMPENSATION]
    return {"date": "2026-12-26 06:41 UTC", "commit": "0000000", "drawn": drawn,
            "corners": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}],
            "report": {"verdict": "OPEN"}, "rows": rows, "by_name": {item["row"]["name"]: item for item in rows},
            "settling_notes": ["Test case"],
            "settling": [{"corner": "tt", "start_v": 0.1, "end_v": 1.7, "settle_us": 1.5},
                         {"corner": "tt", "start_v": 0.9, "end_v": 0.92, "settle_us": 0.5}],
            "samples": [-1.0, 1.0], "offset_corners": ["tt"], "fractions": [0.5],
            "offset_stats": {("tt", 0.5): {"count": 2, "mean": 0.0, "sigma": 1.0, "three_sigma": 3.0}},
            "startup_peaks": {("tt", 1): 10.5, ("tt", 100): 2.5},
            "wellbias": {"tt": {figure: 540.5 for figure in datasheet.WELLBIAS_FIGURES}},
            "crossing_table": (["Row", "Limit", "ss_cold"], [["gain", "at least 80", "71.3, missed"]]),
            "crossing_date": "2026-12-26", "windows": [90.5, 110.5],
            "pending": [{"label": "DC gain", "best": "70.5 dB at tt", "reason": "out of reach"}],
            "capacitors": capacitors,
            "output_pair": [("sky130_fd_pr__pfet_01v8_lvt", {"w": 200.0, "l": 0.5}),
                            ("sky130_fd_pr__nfet_01v8_lvt", {"w": 100.0, "l": 0.5})]}


def _curves_opening(text):
    section = text.split("## 3 Curves\n\n", 1)[1]
    return " ".join(section.split("\n\n", 1)[0].split())


@pytest.mark.parametrize("model_row_last", [True, False])
@pytest.mark.parametrize("drawn, source", [({"alpbuf_input": "c"}, "extracted input stage"),
                                            ({}, "schematic")])
def test_curves_name_the_run_source_whatever_the_row_order(drawn, source, model_row_last):
    text = datasheet.render(_render_data(drawn, model_row_last))
    assert _curves_opening(text) == (
        "Every curve in this section except the settling record and the layout is drawn from "
        f"the data files of the sign-off run of 2026-12-26 06:41 UTC, with the {source}.")


def test_limit_text():
    assert datasheet.limit_text(GAIN) == "at least 80"
    assert datasheet.limit_text(NOISE) == "at most 80"
    assert datasheet.limit_text(OFFSET) == "-6 to 6"


# ==============================================================================
# Run outputs
# ==============================================================================

def test_values_are_read_by_row_and_corner():
    values = _values("values.csv")
    assert values["gain"] == [("tt", "tt", 88.5), ("ss_cold", "ss_cold", 84.25)]
    assert [corner for corner, _, _ in values["offset"]] == ["tt", "tt"]


@pytest.mark.parametrize("name", ["absent.csv", "values_garbled.csv", "values_missing_corner.csv"])
def test_bad_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        _values(name)


def test_missing_run_writes_nothing(tmp_path):
    output = tmp_path / "datasheet.md"
    code = datasheet.main(["datasheet", "--root", str(tmp_path), "--config", os.path.join(CASES, "limits.toml"),
                           "--datasheet", str(output)])
    assert code == 1
    assert not output.exists()


def _repository(folder):
    (folder / "deck.sp").write_text("* deck\n")
    git = ["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "deck.sp"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "deck"], check=True)
    report = folder / "report.json"
    report.write_text("{}")
    return str(report)


def test_run_matches_commit(tmp_path):
    report = _repository(tmp_path)
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    commit, date = datasheet.run_identity(str(tmp_path), report, {"deck.sp": digest, "build/x.gds": "0"})
    assert len(commit) >= 7
    assert date.endswith("UTC")


@pytest.mark.parametrize("inputs", [{"deck.sp": "0" * 64}, {"absent.sp": "0" * 64}, {"build/x.gds": "0"}])
def test_run_from_other_sources_fails(tmp_path, inputs):
    report = _repository(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_identity(str(tmp_path), report, inputs)


def test_row_without_unit_is_a_count(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[spec]]\nname = "readback"\nabout = "Bits read back wrong"\nfigure = "trim.readback_errors"\nmax = 0\n')
    _, rows, _ = datasheet.load_config(str(tmp_path), "limits.toml")
    assert rows[0]["unit"] == ""


def test_row_without_figure_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[spec]]\nname = "readback"\nabout = "Bits read back wrong"\nmax = 0\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_config(str(tmp_path), "limits.toml")


def test_pending_item_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("alpbuf:spec:ugb   4.89 MHz at ss_cold\ndatasheet\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(str(pending))


# ==============================================================================
# Settling record
# ==============================================================================

def test_settling_record_is_read():
    records, notes = datasheet.read_settling(os.path.join(CASES, "settling.csv"), CORNERS)
    assert len(records) == 11
    assert records[0] == {"corner": "tt", "start_v": 0.1, "end_v": 0.45, "settle_us": 1.2}
    assert notes[0].startswith("Test case")


@pytest.mark.parametrize("name", ["absent.csv", "settling_garbled.csv", "settling_missing_corner.csv"])
def test_bad_settling_record_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_settling(os.path.join(CASES, name), CORNERS)


def test_wellbias_figures_read_per_corner():
    figures = datasheet.read_wellbias(os.path.join(CASES, "wellbias"), ["tt"])
    assert figures["tt"]["split_fwd_mv"] == pytest.approx(540.7)
    assert figures["tt"]["tail_fwd_mv"] == pytest.approx(542.5)


def test_wellbias_missing_corner_or_repeated_figure_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_wellbias(os.path.join(CASES, "wellbias"), ["tt", "ss_cold"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_wellbias(os.path.join(CASES, "wellbias_twice"), ["tt"])


def test_crossing_table_copied_without_emphasis():
    header, body = datasheet.read_crossing_table(os.path.join(CASES, "crossings.rst"))
    assert header == ["Row", "Limit", "ss_cold"]
    assert body == [["gain", "at least 80", "71.3, missed"], ["follow", "at most 5", "0.1065"]]


def test_ragged_or_missing_crossing_table_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_crossing_table(os.path.join(CASES, "crossings_ragged.rst"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_crossing_table(os.path.join(CASES, "absent.rst"))
