# ------------------------------------------------------------------------------
# test_figures.py : bench figures on signals with known answers
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from alpbuf_meas import figures


# ==============================================================================
# Loop gain
# ==============================================================================

FREQUENCY = np.logspace(0, 9, 361)


def test_one_pole_loop():
    gain = 1e4 / (1 + 1j * FREQUENCY / 1e3)
    gain_db, unity, margin = figures.loop_figures(FREQUENCY, gain)
    assert gain_db == pytest.approx(80, abs=0.01)
    assert unity == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_two_pole_loop():
    gain = 1e4 / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / 10e6))
    gain_db, unity, margin = figures.loop_figures(FREQUENCY, gain)
    exact = 10e6 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / 10e6)), abs=0.5)


def test_loop_with_wrong_sign_fails():
    gain = -1e4 / (1 + 1j * FREQUENCY / 1e3)
    with pytest.raises(figures.FigureError):
        figures.loop_figures(FREQUENCY, gain)


def test_loop_that_never_crosses_fails():
    gain = 1e4 / (1 + 1j * FREQUENCY / 1e9)
    with pytest.raises(figures.FigureError):
        figures.loop_figures(FREQUENCY, gain)


# ==============================================================================
# Input transconductance
# ==============================================================================

def _gm_sweep(low_end, high_end):
    cm = np.arange(0.1, 1.7 + 1e-9, 0.025)
    gm = np.full_like(cm, 0.6e-3)
    gm[0] *= 1 + low_end
    gm[-1] *= 1 + high_end
    share_p = np.clip((0.7 - cm) / 0.2, 0, 1)
    return cm, gm, 40e-6 * (1 - share_p), 40e-6 * share_p


@pytest.mark.parametrize("low_end, high_end", [(-0.10, 0.05), (0.05, -0.10)])
def test_gm_deviation_takes_the_worst_either_way(low_end, high_end):
    cm, gm, current_n, current_p = _gm_sweep(low_end, high_end)
    deviation, gm_mid, window, share = figures.gm_figures(cm, gm, current_n, current_p, 1.8)
    assert deviation == pytest.approx(10, abs=1e-6)
    assert gm_mid == pytest.approx(0.6e-3)


def test_overlap_window_and_share():
    cm, gm, current_n, current_p = _gm_sweep(0, 0)
    deviation, gm_mid, window, share = figures.gm_figures(cm, gm, current_n, current_p, 1.8)
    # PMOS share falls linearly from 1 at 0.5 V to 0 at 0.7 V: 20 % to 80 % is 0.12 V
    assert window == pytest.approx(0.12, abs=1e-6)
    assert share == pytest.approx(0)


def test_gm_sweep_short_of_the_range_fails():
    cm, gm, current_n, current_p = _gm_sweep(0, 0)
    with pytest.raises(figures.FigureError):
        figures.gm_figures(cm[:-4], gm[:-4], current_n[:-4], current_p[:-4], 1.8)


# ==============================================================================
# Noise
# ==============================================================================

def test_flicker_density_at_one_kilohertz():
    frequency = np.logspace(1, 5, 81)
    density = 100e-9 * np.sqrt(1e3 / frequency) + 0 * frequency
    assert figures.density_at(frequency, density, 1e3) == pytest.approx(100e-9, rel=1e-6)
    assert figures.density_at(frequency, density, 1e4) == pytest.approx(100e-9 / np.sqrt(10), rel=1e-3)


def test_density_outside_the_sweep_fails():
    with pytest.raises(figures.FigureError):
        figures.density_at([10, 100], [1e-8, 1e-8], 1e3)


# ==============================================================================
# Transient
# ==============================================================================

TIME = np.arange(0, 30e-6, 5e-9)


def _steps(levels, starts, tau, ringing=None):
    """Input steps with 20 ns edges, output settling with time constant tau.

    ringing gives each step's ringing amplitude; without it the settling is a
    plain exponential.
    """
    signal_in = np.full_like(TIME, levels[0])
    signal_out = np.full_like(TIME, levels[0])
    for number, (level, start) in enumerate(zip(levels[1:], starts)):
        previous = np.interp(start, TIME, signal_in)
        after = TIME > start
        ramp = np.clip((TIME[after] - start) / 20e-9, 0, 1)
        signal_in[after] = previous + (level - previous) * ramp
        elapsed = TIME[after] - start
        if ringing is None:
            response = 1 - np.exp(-elapsed / tau)
        else:
            response = _response(elapsed / tau, ringing[number])
        signal_out[after] = previous + (level - previous) * response
    return signal_in, signal_out


def test_follow_error_at_four_microseconds():
    signal_in, signal_out = _steps([0.1, 0.9], [5e-6], tau=1e-6)
    worst, errors = figures.follow_error(TIME, signal_in, signal_in, signal_out)
    assert len(errors) == 1
    assert errors[0][1] == pytest.approx(-0.8 * np.exp(-4), rel=0.01)
    assert worst == pytest.approx(0.8 * np.exp(-4), rel=0.01)


@pytest.mark.parametrize("levels", [[0.1, 0.9, 0.5], [0.5, 0.9, 0.1]])
def test_follow_error_takes_the_larger_step_either_way(levels):
    signal_in, signal_out = _steps(levels, [5e-6, 15e-6], tau=1e-6)
    worst, errors = figures.follow_error(TIME, signal_in, signal_in, signal_out)
    assert len(errors) == 2
    assert worst == pytest.approx(0.8 * np.exp(-4), rel=0.01)


def test_follow_record_too_short_fails():
    signal_in, signal_out = _steps([0.1, 0.9], [28e-6], tau=1e-6)
    with pytest.raises(figures.FigureError):
        figures.follow_error(TIME, signal_in, signal_in, signal_out)


def _response(x, ring):
    return 1 - np.exp(-x) * (np.cos(3 * x) - ring * np.sin(3 * x))


def _peak_pct(ring):
    return 100 * (np.max(_response(np.arange(0, 20, 1e-4), ring)) - 1)


def test_overshoot_of_a_ringing_step():
    signal_in, signal_out = _steps([0.5, 0.52], [5e-6], tau=0.2e-6, ringing=[1.0])
    assert _peak_pct(1.0) > 20
    assert figures.overshoot(TIME, signal_in, signal_out) == pytest.approx(_peak_pct(1.0), rel=0.01)


@pytest.mark.parametrize("ringing", [[1.0, 0.2], [0.2, 1.0]])
def test_overshoot_takes_the_worst_either_way(ringing):
    signal_in, signal_out = _steps([0.5, 0.52, 0.5], [2e-6, 15e-6], tau=0.2e-6, ringing=ringing)
    assert figures.overshoot(TIME, signal_in, signal_out) == pytest.approx(_peak_pct(1.0), rel=0.01)


def test_large_moves_are_left_out_of_overshoot():
    signal_in, signal_out = _steps([0.1, 0.9, 0.92], [2e-6, 15e-6], tau=0.2e-6)
    signal_out[(TIME > 2e-6) & (TIME < 3e-6)] += 0.2
    assert figures.overshoot(TIME, signal_in, signal_out) == pytest.approx(0, abs=0.5)


def test_settle_time_after_the_ramp():
    supply = np.clip(TIME / 1e-6, 0, 1) * 1.8
    signal_in = np.full_like(TIME, 0.9)
    signal_out = 0.9 + 0.1 * np.exp(-np.clip(TIME - 1e-6, 0, None) / 1e-6)
    settle = figures.settle_time(TIME, supply, signal_in, signal_out)
    assert settle == pytest.approx(np.log(10) * 1e-6, rel=0.01)


def test_output_that_never_settles_gives_none():
    supply = np.clip(TIME / 1e-6, 0, 1) * 1.8
    signal_in = np.full_like(TIME, 0.9)
    assert figures.settle_time(TIME, supply, signal_in, signal_in - 0.05) is None


def _bump(centre, height, width=0.2e-6):
    return height * np.exp(-(((TIME - centre) / width) ** 2))


def test_ramp_peak_of_one_bump():
    supply = np.clip(TIME / 1e-6, 0, 1) * 1.8
    signal_in = np.full_like(TIME, 0.9)
    signal_out = signal_in + _bump(1.2e-6, 0.5)
    assert figures.ramp_peak(TIME, supply, signal_in, signal_out) == pytest.approx(0.5, rel=0.01)


def test_ramp_peak_counts_only_the_excess_above_the_input():
    supply = np.clip(TIME / 1e-6, 0, 1) * 1.8
    signal_in = np.full_like(TIME, 0.9)
    signal_out = signal_in - _bump(0.5e-6, 0.6) + _bump(2e-6, 0.1)
    assert figures.ramp_peak(TIME, supply, signal_in, signal_out) == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("heights", [(0.2, 0.45), (0.45, 0.2)])
def test_ramp_peak_takes_the_higher_bump_either_way(heights):
    supply = np.clip(TIME / 1e-6, 0, 1) * 1.8
    signal_in = np.full_like(TIME, 0.9)
    signal_out = signal_in + _bump(0.6e-6, heights[0]) + _bump(3e-6, heights[1])
    assert figures.ramp_peak(TIME, supply, signal_in, signal_out) == pytest.approx(0.45, rel=0.01)


def test_ramp_peak_without_a_ramp_fails():
    supply = np.full_like(TIME, 1.8)
    signal_in = np.full_like(TIME, 0.9)
    with pytest.raises(figures.FigureError):
        figures.ramp_peak(TIME, supply, signal_in, signal_in + _bump(1e-6, 0.3))


def test_ramp_peak_of_a_record_cut_during_the_ramp_fails():
    supply = np.clip(TIME / 40e-6, 0, 1) * 1.8
    signal_in = np.full_like(TIME, 0.9)
    with pytest.raises(figures.FigureError):
        figures.ramp_peak(TIME, supply, signal_in, signal_in + _bump(1e-6, 0.3))


def test_sweeps_split_where_frequency_restarts():
    frequency = np.array([1.0, 10.0, 100.0, 1.0, 10.0, 100.0, 1000.0])
    parts = figures.sweeps(frequency)
    assert [(part.start, part.stop) for part in parts] == [(0, 3), (3, 7)]


def test_loop_gain_is_minus_out_over_inn():
    data = {"out_re": np.array([2.0]), "out_im": np.array([0.0]),
            "inn_re": np.array([0.0]), "inn_im": np.array([-1.0])}
    assert figures.loop_gain(data)[0] == pytest.approx(-2j)


# ==============================================================================
# Gain margin
# ==============================================================================

FINE = np.logspace(0, 9, 1801)


def test_gain_margin_of_three_equal_poles():
    # 2 / (1 + s/p)^3: the phase is -180 deg where f = p tan 60 deg, and there
    # abs(T) = 2 / (1 + 3)^(3/2) = 1/4, a margin of 20 log10 4 = 12.04 dB
    gain = 2 / (1 + 1j * FINE / 10e6) ** 3
    _, unity, _ = figures.loop_figures(FINE, gain)
    assert unity == pytest.approx(10e6 * np.sqrt(2 ** (2 / 3) - 1), rel=0.005)
    stop = figures.gain_margin(FINE, gain, unity)
    assert stop.reached
    assert stop.margin_db == pytest.approx(20 * np.log10(4), abs=0.02)
    assert stop.frequency == pytest.approx(10e6 * np.sqrt(3), rel=0.005)
    # abs(T) falls all the way, so its highest value above 2 x unity is at 2 x unity
    assert stop.peak_db == pytest.approx(20 * np.log10(2 / (1 + (2 * unity / 10e6) ** 2) ** 1.5), abs=0.02)


def _resonant(damping):
    # a dominant pole at 1 kHz and a pair at 50 MHz: at 50 MHz the phase is
    # -180 deg and abs(T) = 1e4 x 1e3 / 50e6 / (2 damping)
    s = 1j * FINE / 50e6
    return 1e4 / (1 + 1j * FINE / 1e3) / (1 + 2 * damping * s + s ** 2)


def test_loop_that_comes_back_above_unity_has_a_negative_margin():
    gain = _resonant(0.05)
    _, unity, margin = figures.loop_figures(FINE, gain)
    assert unity == pytest.approx(10e6, rel=0.05)
    assert margin > 80
    stop = figures.gain_margin(FINE, gain, unity)
    assert stop.margin_db == pytest.approx(-20 * np.log10(2), abs=0.05)
    assert stop.frequency == pytest.approx(50e6, rel=0.005)
    assert stop.peak_db > 6


def _two_crossings(first, second):
    # built on log frequency, so that interpolation is exact: abs(T) falls
    # through 1 at 10 MHz, is first from 30 to 50 MHz and second from 120 to
    # 200 MHz; the phase falls to -90 deg by 1 kHz, to -270 deg at 80 MHz and
    # comes back to -90 deg at 320 MHz, so it crosses -180 deg at 40 and 160 MHz
    log_f = np.log10(FINE)
    points = np.log10([1, 10e6, 30e6, 50e6, 120e6, 200e6, 1e9])
    magnitude = 10 ** np.interp(log_f, points, np.log10([1e7, 1, first, first, second, second, 1e-3]))
    phase = np.interp(log_f, np.log10([1, 1e3, 20e6, 80e6, 320e6, 1e9]), [0, -90, -90, -270, -90, -90])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, worst, at", [(0.25, 0.5, 6.0206, 160e6), (0.5, 0.25, 6.0206, 40e6),
                                                      (0.5, 2.0, -6.0206, 160e6)])
def test_gain_margin_takes_the_least_of_two_crossings_either_way(first, second, worst, at):
    gain = _two_crossings(first, second)
    _, unity, _ = figures.loop_figures(FINE, gain)
    stop = figures.gain_margin(FINE, gain, unity)
    assert stop.margin_db == pytest.approx(worst, abs=1e-3)
    assert stop.frequency == pytest.approx(at, rel=1e-3)


def test_loop_whose_phase_never_reaches_minus_180_gives_the_last_frequency():
    gain = 1e4 / (1 + 1j * FINE / 1e3)
    _, unity, _ = figures.loop_figures(FINE, gain)
    stop = figures.gain_margin(FINE, gain, unity)
    assert not stop.reached
    assert stop.frequency == FINE[-1]
    assert stop.margin_db == pytest.approx(40, abs=0.01)


def test_sweep_that_stops_below_twice_the_unity_gain_frequency_fails():
    gain = 1e4 / (1 + 1j * FINE / 1e3)
    short = FINE < 15e6
    with pytest.raises(figures.FigureError):
        figures.gain_margin(FINE[short], gain[short], 10e6)
