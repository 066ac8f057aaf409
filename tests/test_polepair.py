# ------------------------------------------------------------------------------
# test_polepair.py : pole-pair fit on generated two-stage loops
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from alpbuf_meas import figures
from alpbuf_meas.__main__ import main

FREQUENCY = np.logspace(0, 9, 361)


# ==============================================================================
# Generated loops
# ==============================================================================

def _two_stage(pairs, dominant=1e3, load=0.5e6, zero=None):
    """Loop gain and transfer to the output gate of a two-stage amplifier.

    The first stage has 80 dB and its pole at dominant Hz, so the loop
    crosses near 10 MHz. The output stage has 26 dB and the load's pole, and
    the transfer to the gate is the loop gain without it. Each entry of pairs
    is (fn in Hz, damping).
    """
    s = 2j * np.pi * FREQUENCY
    loop = 1e4 / (1 + s / (2 * np.pi * dominant))
    for natural, damping in pairs:
        omega = 2 * np.pi * natural
        loop = loop * omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)
    if zero is not None:
        loop = loop * (1 - s / (2 * np.pi * zero))
    output_stage = 20 / (1 + s / (2 * np.pi * load))
    return loop, loop / output_stage


def _fit(loop, gate):
    _, unity, _ = figures.loop_figures(FREQUENCY, loop)
    return figures.pole_pair(FREQUENCY, loop, gate, unity), unity


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("natural, damping", [(40e6, 0.3), (60e6, 0.6), (80e6, 0.3), (30e6, 0.15),
                                              (150e6, 0.5)])
def test_single_pair_is_recovered(natural, damping):
    pair, _ = _fit(*_two_stage([(natural, damping)]))
    assert pair.frequency == pytest.approx(natural, rel=0.02)
    assert pair.damping == pytest.approx(damping, rel=0.03)
    assert pair.error < 0.02


def test_pair_with_right_half_plane_zero_is_recovered():
    pair, _ = _fit(*_two_stage([(50e6, 0.4)], zero=150e6))
    assert pair.frequency == pytest.approx(50e6, rel=0.02)
    assert pair.damping == pytest.approx(0.4, rel=0.03)


def test_unstable_pair_keeps_its_sign():
    pair, _ = _fit(*_two_stage([(70e6, -0.05)]))
    assert pair.frequency == pytest.approx(70e6, rel=0.02)
    assert pair.damping == pytest.approx(-0.05, abs=0.005)


@pytest.mark.parametrize("pairs", [[(40e6, 0.3), (60e6, 0.6)], [(40e6, 0.6), (60e6, 0.3)]])
def test_least_damped_pair_is_taken_either_way(pairs):
    pair, _ = _fit(*_two_stage(pairs))
    natural, damping = min(pairs, key=lambda entry: entry[1])
    assert pair.frequency == pytest.approx(natural, rel=0.02)
    assert pair.damping == pytest.approx(damping, rel=0.03)


@pytest.mark.parametrize("pairs", [[(30e6, 0.88), (60e6, 0.9)], [(30e6, 0.9), (60e6, 0.88)]])
def test_lower_pair_is_taken_where_damping_ties(pairs):
    pair, _ = _fit(*_two_stage(pairs))
    assert pair.frequency == pytest.approx(30e6, rel=0.02)
    assert pair.damping == pytest.approx(dict(pairs)[30e6], rel=0.03)


def test_pair_is_read_in_hertz_and_scales_with_the_loop():
    # the same loop a factor of 2 faster must give a pair a factor of 2 higher
    slow, slow_unity = _fit(*_two_stage([(40e6, 0.3)], dominant=1e3))
    fast, fast_unity = _fit(*_two_stage([(80e6, 0.3)], dominant=2e3, load=1e6))
    assert fast_unity / slow_unity == pytest.approx(2, rel=0.01)
    assert fast.frequency / slow.frequency == pytest.approx(2, rel=0.01)
    assert fast.damping == pytest.approx(slow.damping, rel=0.01)


# ==============================================================================
# No answer
# ==============================================================================

def test_loop_without_a_pair_fails():
    s = 2j * np.pi * FREQUENCY
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 40e6)) * (1 + s / (2 * np.pi * 90e6)))
    with pytest.raises(figures.FigureError):
        _fit(loop, loop * (1 + s / (2 * np.pi * 0.5e6)) / 20)


def test_noise_in_place_of_a_transfer_fails():
    loop, _ = _two_stage([(40e6, 0.3)])
    generator = np.random.default_rng(7)
    noise = generator.normal(size=len(FREQUENCY)) + 1j * generator.normal(size=len(FREQUENCY))
    with pytest.raises(figures.FigureError):
        _fit(loop, noise)


def test_sweep_short_of_the_band_fails():
    loop, gate = _two_stage([(40e6, 0.3)])
    inside = FREQUENCY <= 100e6
    with pytest.raises(figures.FigureError):
        figures.pole_pair(FREQUENCY[inside], loop[inside], gate[inside], 10e6)


# ==============================================================================
# Openloop command
# ==============================================================================

NAMES = ["frequency", "out_re", "out_im", "inn_re", "inn_im", "gp_re", "gp_im", "cm", "vsup"]


def _openloop_file(path, blocks, names=NAMES):
    """Write openloop.dat as the deck does, with a 1 V injection between out and inn."""
    lines = []
    for cm, pairs in blocks:
        loop, gate = _two_stage(pairs)
        inverting = 1 / (1 + loop)
        out = -loop * inverting
        columns = {"frequency": FREQUENCY, "out_re": out.real, "out_im": out.imag,
                   "inn_re": inverting.real, "inn_im": inverting.imag,
                   "gp_re": (gate * inverting).real, "gp_im": (gate * inverting).imag,
                   "cm": np.full_like(FREQUENCY, cm), "vsup": np.full_like(FREQUENCY, 1.8)}
        lines.append(" ".join(names))
        lines += [" ".join(f"{columns[name][k]:.10e}" for name in names) for k in range(len(FREQUENCY))]
    path.write_text("\n".join(lines) + "\n")


def _printed(text, name):
    return [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith(name + " = ")]


def test_openloop_command_prints_a_pair_at_every_common_mode(tmp_path, capsys):
    _openloop_file(tmp_path / "openloop.dat", [(0.9, [(40e6, 0.3)]), (0.1, [(60e6, 0.6)])])
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert _printed(printed, "pair_mhz") == [pytest.approx(40, rel=0.02), pytest.approx(60, rel=0.02)]
    assert _printed(printed, "pair_damping") == [pytest.approx(0.3, rel=0.03), pytest.approx(0.6, rel=0.03)]
    assert printed.count("# cm 0.900 V: pair") == 1


def test_openloop_command_without_the_gate_fails(tmp_path, capsys):
    names = [name for name in NAMES if name not in ("gp_re", "gp_im")]
    _openloop_file(tmp_path / "openloop.dat", [(0.9, [(40e6, 0.3)])], names)
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 1
    assert "gp_re" in capsys.readouterr().err


def test_openloop_command_with_a_pairless_block_fails(tmp_path, capsys):
    _openloop_file(tmp_path / "openloop.dat", [(0.9, [(40e6, 0.3)]), (0.1, [])])
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_openloop_command_with_a_garbled_gate_fails(tmp_path):
    _openloop_file(tmp_path / "openloop.dat", [(0.9, [(40e6, 0.3)])])
    lines = (tmp_path / "openloop.dat").read_text().splitlines()
    fields = lines[200].split()
    fields[NAMES.index("gp_im")] = "1.2e-0x"
    lines[200] = " ".join(fields)
    (tmp_path / "openloop.dat").write_text("\n".join(lines) + "\n")
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 1


# ==============================================================================
# Gain margin of the openloop command
# ==============================================================================

# 1e4 / (1 + s/w1) with a pair at fn and damping z: at fn the phase is
# -180 deg and abs(T) = 1e4 x 1 kHz / fn / (2 z)
MARGIN_40 = -20 * np.log10(1e7 / 40e6 / 0.6)
MARGIN_60 = -20 * np.log10(1e7 / 60e6 / 1.2)


@pytest.mark.parametrize("blocks, margins", [
    ([(0.9, [(40e6, 0.3)]), (0.1, [(60e6, 0.6)])], [MARGIN_40, MARGIN_60]),
    ([(0.9, [(60e6, 0.6)]), (0.1, [(40e6, 0.3)])], [MARGIN_60, MARGIN_40])])
def test_openloop_command_prints_each_common_modes_gain_margin(tmp_path, capsys, blocks, margins):
    _openloop_file(tmp_path / "openloop.dat", blocks)
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert _printed(printed, "gain_margin_db") == [pytest.approx(margin, abs=0.05) for margin in margins]
    assert len(_printed(printed, "peak_db")) == 2


def test_openloop_command_with_a_sweep_cut_below_twice_the_ugb_fails(tmp_path, capsys):
    _openloop_file(tmp_path / "openloop.dat", [(0.9, [(40e6, 0.3)])])
    lines = (tmp_path / "openloop.dat").read_text().splitlines()
    # 40 points a decade from 1 Hz: line 290 is near 15 MHz, above the 10 MHz crossing
    (tmp_path / "openloop.dat").write_text("\n".join(lines[:290]) + "\n")
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 1
    assert "twice the unity-gain frequency" in capsys.readouterr().err


def test_openloop_command_with_a_garbled_loop_fails(tmp_path, capsys):
    _openloop_file(tmp_path / "openloop.dat", [(0.9, [(40e6, 0.3)])])
    lines = (tmp_path / "openloop.dat").read_text().splitlines()
    fields = lines[320].split()
    fields[NAMES.index("out_re")] = "-3.1e+0?"
    lines[320] = " ".join(fields)
    (tmp_path / "openloop.dat").write_text("\n".join(lines) + "\n")
    assert main(["alpbuf_meas", "openloop", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
