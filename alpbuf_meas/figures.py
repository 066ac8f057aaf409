# ------------------------------------------------------------------------------
# figures.py : bench figures from simulated waveforms and sweeps
# ------------------------------------------------------------------------------

from collections import namedtuple

import numpy as np

from alpbuf_meas import vectfit


class FigureError(Exception):
    """The data cannot give the figure (no crossing, wrong sign, too short)."""


# ==============================================================================
# Loop gain
# ==============================================================================

def loop_gain(data):
    """Loop gain -out/inn of an openloop data file read by wrdata."""
    return -(data["out_re"] + 1j * data["out_im"]) / (data["inn_re"] + 1j * data["inn_im"])


def sweeps(frequency):
    """Slices of the sweeps that wrdata appended to one file, split where the
    frequency starts again."""
    starts = [0] + list(np.nonzero(np.diff(frequency) < 0)[0] + 1) + [len(frequency)]
    return [slice(first, last) for first, last in zip(starts[:-1], starts[1:])]


def loop_figures(frequency, gain):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees.

    gain is the complex open-loop gain, positive real at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise FigureError("frequency points must rise")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise FigureError(f"phase at {frequency[0]:g} Hz is {phase[0]:.0f} deg, loop sign is wrong")
    if magnitude[0] <= 1:
        raise FigureError("loop gain is below one at the lowest frequency")

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise FigureError("loop gain never falls to one")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    unity = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])

    return 20 * np.log10(magnitude[0]), unity, 180 + phase_unity


GainMargin = namedtuple("GainMargin", "margin_db frequency reached peak_db")


def gain_margin(frequency, gain, unity):
    """Gain margin and the highest loop gain above twice the unity-gain
    frequency.

    The margin is the least of -20 log10 abs(T) at the frequencies above the
    first 0 dB crossing (unity, in Hz) where the phase of T crosses -180 deg
    modulo 360; it is negative where abs(T) exceeds 1 there. A sweep whose
    phase never gets there gives the margin at its last frequency, with
    reached False. peak_db is the highest loop gain above 2 x unity, in dB.
    Both are interpolated on log frequency and log magnitude.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise FigureError("frequency points must rise")
    if not frequency[0] < unity < frequency[-1]:
        raise FigureError(f"unity-gain frequency {unity:g} Hz is outside the sweep")
    if frequency[-1] <= 2 * unity:
        raise FigureError(f"sweep ends at {frequency[-1]:g} Hz, below twice the unity-gain frequency")

    log_f = np.log10(frequency)
    log_m = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # turns of -180 deg below zero: the phase crosses -180 + 360 j where this changes
    turn = np.floor((phase + 180) / 360)
    margins = []
    for k in np.nonzero(np.diff(turn) != 0)[0]:
        lo, hi = sorted(turn[k:k + 2])
        for j in np.arange(lo + 1, hi + 1):
            share = (360 * j - 180 - phase[k]) / (phase[k + 1] - phase[k])
            at = log_f[k] + share * (log_f[k + 1] - log_f[k])
            if 10 ** at > unity:
                magnitude = log_m[k] + share * (log_m[k + 1] - log_m[k])
                margins.append((-20 * magnitude, 10 ** at))
    if margins:
        margin_db, at = min(margins)
        reached = True
    else:
        margin_db, at, reached = -20 * log_m[-1], frequency[-1], False

    above = frequency > 2 * unity
    edge = log_m[~above][-1] + (np.log10(2 * unity) - log_f[~above][-1]) * (
        (log_m[above][0] - log_m[~above][-1]) / (log_f[above][0] - log_f[~above][-1]))
    peak_db = 20 * max(edge, log_m[above].max())
    return GainMargin(margin_db, at, reached, peak_db)


# ==============================================================================
# Pole pair above the unity-gain frequency
# ==============================================================================

PolePair = namedtuple("PolePair", "frequency damping error order low high")


def pole_pair(frequency, loop, gate, unity, low=1 / 3, high=20, error_limit=0.02,
              floor=0.2, orders=range(4, 24, 2)):
    """Complex pole pair that dominates the loop above the unity-gain frequency.

    loop is the loop gain and gate the transfer from the amplifier's input to
    the output gate gp, both taken against the inverting input in the same
    sweep. Both are ratios to the same node voltage, so they share their
    poles. Fitting them with common poles keeps a pole that one of them nearly
    cancels with a zero, as the transfer to gp does in the PMOS range.

    The fit is vector fitting with relative weights from low x unity to
    high x unity. A model with one real pole, one zero and one complex pair
    missed the transfer to gp of the buffer by up to 40%, because the folding,
    split and class-AB nodes put more poles and zeros inside that band. At the
    slow corners the pair lies near 9 to 12 x unity, so the band reaches 20 x
    unity and the pair is looked for up to the band's top. The order rises in
    steps of two poles until both transfers are met within error_limit and the
    next order gives the same pair (fn within 2%, damping within 0.02). Where the
    lowest order that meets error_limit needs no complex pair, there is none
    to report and the fit fails.

    A pair counts where its own term reaches floor of the fitted transfer at
    its natural frequency in either transfer, so a pole that a nearby zero
    cancels is passed over. Of the pairs that count, the least damped is
    taken. Pairs damped within 0.05 of it cannot be told apart by their
    damping, and the lowest in frequency of them is taken, because it costs
    the most phase at the unity-gain frequency. Damping is negative for a pair
    in the right half-plane.

    Returns PolePair(fn in Hz, damping, worst relative error of the fit,
    number of poles, band edges in Hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    gate = np.asarray(gate, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise FigureError("frequency points must rise")
    if not unity > 0:
        raise FigureError("unity-gain frequency is not positive")
    if frequency[0] > low * unity or frequency[-1] < high * unity:
        raise FigureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                          f"{low * unity:g} to {high * unity:g} Hz")
    band = (frequency >= low * unity) & (frequency <= high * unity)
    s = 1j * frequency[band] / unity
    responses = [loop[band], gate[band]]
    if any(np.any(np.abs(response) == 0) for response in responses):
        raise FigureError("a transfer is zero inside the fitting band")

    # order rises until the pair settles
    previous = None
    notes = []
    for order in orders:
        try:
            poles, residues, constants, models = vectfit.fit(s, responses, _start(order, low, high))
        except vectfit.FitError as error:
            notes.append(f"{order} poles: {error}")
            previous = None
            continue
        error = max(np.max(np.abs(model / response - 1)) for model, response in zip(models, responses))
        pair = _least_damped(poles, residues, constants, high, floor)
        if error > error_limit:
            notes.append(f"{order} poles: error {100 * error:.1f}%")
            previous = None
            continue
        if pair is None:
            raise FigureError(f"{order} poles fit within {100 * error:.2f}% with no complex pair "
                              f"from {unity:g} to {high * unity:g} Hz")
        if previous is not None and _same(previous, pair):
            return PolePair(abs(pair) * unity, -pair.real / abs(pair),
                            error, order, low * unity, high * unity)
        previous = pair
    raise FigureError("no settled complex pole pair (" + "; ".join(notes[-3:]) + ")")


def _start(order, low, high):
    heights = np.logspace(np.log10(low), np.log10(high), order // 2)
    return list(-0.01 * heights + 1j * heights)


def _least_damped(poles, residues, constants, ceiling, floor, tie=0.05):
    candidates = []
    for number, pole in enumerate(poles):
        if pole.imag == 0 or not 1 <= abs(pole) <= ceiling:
            continue
        at = 1j * abs(pole)
        weight = 0.0
        for residue, constant in zip(residues, constants):
            term = abs(residue[number]) / max(abs(pole.real), 1e-12 * abs(pole))
            weight = max(weight, term / abs(_evaluate(poles, residue, constant, at)))
        if weight >= floor:
            candidates.append(pole)
    if not candidates:
        return None
    least = min(-pole.real / abs(pole) for pole in candidates)
    return min((pole for pole in candidates if -pole.real / abs(pole) <= least + tie), key=abs)


def _evaluate(poles, residues, constant, s):
    value = constant
    for pole, residue in zip(poles, residues):
        if pole.imag == 0:
            value += residue.real / (s - pole.real)
        else:
            value += residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))
    return value


def _same(first, second, frequency_tolerance=0.02, damping_tolerance=0.02):
    return (abs(abs(second) / abs(first) - 1) <= frequency_tolerance
            and abs(second.real / abs(second) - first.real / abs(first)) <= damping_tolerance)


# ==============================================================================
# Input transconductance over common mode
# ==============================================================================

def gm_figures(cm, gm, current_n, current_p, vdd, share_floor=0.2):
    """Deviation of gm from mid-supply, overlap window and PMOS share.

    Returns (deviation_pct, gm_mid, window_v, pmos_share_mid). The window is
    the widest common-mode range in which each pair carries at least
    share_floor of the tail.
    """
    cm, gm, current_n, current_p = (np.asarray(x, dtype=float) for x in (cm, gm, current_n, current_p))
    if len(cm) < 3 or np.any(np.diff(cm) <= 0):
        raise FigureError("common-mode points must rise")
    low, high, mid = 0.1, vdd - 0.1, vdd / 2
    if cm[0] > low + 1e-3 or cm[-1] < high - 1e-3:
        raise FigureError(f"sweep {cm[0]:.3f} to {cm[-1]:.3f} V does not cover {low:.3f} to {high:.3f} V")
    total = current_n + current_p
    if np.any(total <= 0) or np.any(gm <= 0):
        raise FigureError("tail current or gm is not positive")

    gm_mid = np.interp(mid, cm, gm)
    inside = (cm >= low - 1e-6) & (cm <= high + 1e-6)
    deviation = 100 * np.max(np.abs(gm[inside] / gm_mid - 1))

    share_p = current_p / total
    margin = np.minimum(share_p, 1 - share_p) - share_floor
    window = _widest_run(cm, margin)
    return deviation, gm_mid, window, np.interp(mid, cm, share_p)


def _widest_run(x, y):
    """Widest interval of x where y >= 0, with linear interpolation at its ends."""
    widest = 0.0
    start = None
    for k in range(len(x)):
        if y[k] >= 0 and start is None:
            start = x[0] if k == 0 else _crossing(x, y, k - 1)
        if start is not None and (y[k] < 0 or k == len(x) - 1):
            end = x[k] if y[k] >= 0 else _crossing(x, y, k - 1)
            widest = max(widest, end - start)
            start = None
    return widest


def _crossing(x, y, k):
    return x[k] + (0 - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


# ==============================================================================
# Noise
# ==============================================================================

def density_at(frequency, density, target):
    """Noise density at target, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"{target:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise FigureError("noise density is not positive")
    return 10 ** np.interp(np.log10(target), np.log10(frequency), np.log10(density))


# ==============================================================================
# Transient
# ==============================================================================

def edges(time, signal, threshold=5e-3, hold=100e-9):
    """Start times of the steps of a piecewise-constant signal."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    found = []
    level = signal[0]
    k = 1
    while k < len(time):
        if abs(signal[k] - level) > threshold:
            start = k - 1
            while start > 0 and abs(signal[start] - level) > threshold / 100:
                start -= 1
            found.append(time[start])
            settled = np.searchsorted(time, time[start] + hold)
            if settled >= len(time):
                break
            level = signal[settled]
            k = settled
        k += 1
    return found


def follow_error(time, source, signal_in, signal_out, delay=4e-6):
    """Worst |out - in| at delay after each step of the source, with the edge times.

    Edges are found on the source ahead of the input resistor, because the
    input pin itself is disturbed while the supply ramps.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(signal_out, dtype=float) - np.asarray(signal_in, dtype=float)
    starts = edges(time, source)
    if not starts:
        raise FigureError("input has no step")
    errors = []
    for start in starts:
        if start + delay > time[-1]:
            raise FigureError(f"record ends before {delay * 1e6:g} us after the step at {start * 1e6:g} us")
        errors.append(np.interp(start + delay, time, error))
    worst = max(errors, key=abs)
    return abs(worst), list(zip(starts, errors))


def overshoot(time, source, signal_out, largest=30e-3, guard=50e-9):
    """Worst overshoot of the output in percent of its step.

    Steps are found on the source. Only steps of at most largest volts count, so that the moves
    between test levels are left out. Each step's final value is read guard
    seconds before the next step, which an edge detected late would disturb.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    signal_out = np.asarray(signal_out, dtype=float)
    starts = edges(time, source)
    ends = [start - guard for start in starts[1:]] + [time[-1]]
    worst = None
    for start, end in zip(starts, ends):
        if abs(np.interp(end, time, source) - np.interp(start, time, source)) > largest:
            continue
        before = np.interp(start, time, signal_out)
        after = np.interp(end, time, signal_out)
        step = after - before
        if abs(step) < 1e-3:
            raise FigureError(f"output did not follow the step at {start * 1e6:g} us")
        inside = (time >= start) & (time <= end)
        peak = np.max((signal_out[inside] - after) * np.sign(step))
        worst = max(worst or 0.0, 100 * max(peak, 0.0) / abs(step))
    if worst is None:
        raise FigureError("input has no small step")
    return worst


def ramp_end_index(supply):
    """Index of the first sample where the supply reaches its final value."""
    supply = np.asarray(supply, dtype=float)
    return int(np.argmax(supply >= 0.999 * supply[-1]))


def settle_time(time, supply, signal_in, signal_out, tolerance=10e-3):
    """Time from the end of the supply ramp until |out - in| stays within tolerance.

    Returns None where the output is still outside at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    error = np.abs(np.asarray(signal_out, dtype=float) - np.asarray(signal_in, dtype=float))
    ramp_end = time[ramp_end_index(supply)]
    if error[-1] >= tolerance:
        return None
    outside = np.nonzero(error >= tolerance)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    crossing = time[k] + (error[k] - tolerance) * (time[k + 1] - time[k]) / (error[k] - error[k + 1])
    return max(crossing - ramp_end, 0.0)


def ramp_peak(time, supply, signal_in, signal_out, hold=1e-6):
    """Peak of out above in, in volts, from the start of the supply ramp to the end of the record.

    The supply must sit at its final value for the last hold seconds of the
    record, so the whole ramp is covered. The result is negative where out
    never rises above in.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    excess = np.asarray(signal_out, dtype=float) - np.asarray(signal_in, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise FigureError("time points must rise")
    if supply[-1] - supply[0] < 0.5:
        raise FigureError(f"supply moves only from {supply[0]:.3f} to {supply[-1]:.3f} V, no ramp")
    ramp_end = ramp_end_index(supply)
    if time[-1] - time[ramp_end] < hold:
        raise FigureError("record ends before the supply ramp does")
    return np.max(excess)
