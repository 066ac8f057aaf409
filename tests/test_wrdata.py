# ------------------------------------------------------------------------------
# test_wrdata.py : reading ngspice data files, good and bad
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from alpbuf_meas import wrdata
from alpbuf_meas.__main__ import main

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_appended_blocks_are_joined():
    data = wrdata.read(os.path.join(CASES, "two_blocks.dat"), ["frequency", "out_re", "cm"])
    assert list(data["out_re"]) == [2.0, 1.5, 3.0, 2.5]
    assert list(data["cm"]) == [0.1, 0.1, 0.2, 0.2]


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "nan.dat", "absent.dat"])
def test_bad_file_fails(name):
    with pytest.raises(wrdata.DataError):
        wrdata.read(os.path.join(CASES, name), ["time"])


def test_missing_column_fails():
    with pytest.raises(wrdata.DataError):
        wrdata.read(os.path.join(CASES, "two_blocks.dat"), ["frequency", "out_im"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(wrdata.DataError):
        wrdata.read(str(path), ["time"])


def _write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_follow_command_prints_the_error(tmp_path, capsys):
    time = np.arange(0, 12e-6, 5e-9)
    signal_in = np.where(time > 1e-6, 0.6, 0.1)
    signal_out = signal_in + np.where(time > 1e-6, -0.5 * np.exp(-(time - 1e-6) / 1e-6), 0)
    _write(tmp_path / "follow.dat", ["time", "src", "inp", "out"], [time, signal_in, signal_in, signal_out])
    assert main(["alpbuf_meas", "follow", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("error_mv = ")[1].split()[0])
    assert value == pytest.approx(500 * np.exp(-4), rel=0.02)


@pytest.mark.parametrize("bench", ["openloop", "gm", "noise", "follow", "step", "startup"])
def test_command_without_data_fails(tmp_path, bench, capsys):
    assert main(["alpbuf_meas", bench, str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_command_with_garbled_data_fails(tmp_path):
    (tmp_path / "step.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    assert main(["alpbuf_meas", "step", str(tmp_path)]) == 1


def test_startup_command_prints_settling_and_peak(tmp_path, capsys):
    time = np.arange(0, 12e-6, 5e-9)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    signal_in = np.full_like(time, 0.9)
    signal_out = signal_in + 0.7 * np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6)
    _write(tmp_path / "startup.dat", ["time", "vsup", "inp", "out"], [time, supply, signal_in, signal_out])
    assert main(["alpbuf_meas", "startup", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("settle_us = ")[1].split()[0]) == pytest.approx(np.log(70), rel=0.01)
    assert float(printed.split("peak_mv = ")[1].split()[0]) == pytest.approx(700, rel=0.01)


def test_startup_command_without_output_column_fails(tmp_path):
    time = np.arange(0, 12e-6, 5e-9)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    _write(tmp_path / "startup.dat", ["time", "vsup", "inp"], [time, supply, supply / 2])
    assert main(["alpbuf_meas", "startup", str(tmp_path)]) == 1
