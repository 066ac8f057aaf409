# ------------------------------------------------------------------------------
# plots.py : datasheet curves from bench data and records
# ------------------------------------------------------------------------------

import os

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter

from alpbuf_meas import figures

WIDTH_IN  = 6.4
HEIGHT_IN = 4.0
DPI       = 100
MAX_BYTES = 100_000

COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink",
           "tab:olive"]


class PlotError(Exception):
    """A curve cannot be drawn from its data, or its file is too large."""


# ==============================================================================
# Common
# ==============================================================================

def _figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, axes[:, 0]


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    return size


def _colour(index):
    return COLOURS[index % len(COLOURS)]


# ==============================================================================
# Loop gain
# ==============================================================================

def loop_gain(sweeps, output, title):
    """Magnitude and phase of the loop gain, one curve per corner.

    sweeps is a list of (corner, frequency, complex loop gain).
    """
    figure, (top, bottom) = _figure(rows=2)
    for index, (corner, frequency, gain) in enumerate(sweeps):
        phase = np.degrees(np.unwrap(np.angle(gain)))
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=_colour(index), label=corner, lw=1)
        bottom.semilogx(frequency, phase, color=_colour(index), lw=1)
    top.axhline(0, color="grey", lw=0.5)
    bottom.axhline(-180, color="grey", lw=0.5)
    top.set_ylabel("Magnitude (dB)")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    top.set_title(title, fontsize=10)
    top.legend(fontsize=7, ncol=5, loc="upper right")
    for axis in (top, bottom):
        axis.grid(True, which="major", lw=0.3)
    return _save(figure, output)


# ==============================================================================
# Sweeps against common mode and frequency
# ==============================================================================

def gm_curves(sweeps, output):
    """Total input gm against common mode; sweeps is a list of (corner, cm, gm)."""
    figure, (axis,) = _figure()
    for index, (corner, cm, gm) in enumerate(sweeps):
        axis.plot(cm, gm * 1e3, color=_colour(index), label=corner, lw=1)
    axis.set_xlabel("Input common mode (V)")
    axis.set_ylabel("Total input gm (mS)")
    axis.set_ylim(bottom=0)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=5, loc="lower center")
    return _save(figure, output)


def noise_curves(sweeps, output):
    """Input-referred noise density; sweeps is a list of (corner, frequency, V/rtHz)."""
    figure, (axis,) = _figure()
    for index, (corner, frequency, density) in enumerate(sweeps):
        axis.loglog(frequency, density * 1e9, color=_colour(index), label=corner, lw=1)
    axis.axvline(1e3, color="grey", lw=0.5)
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(plain)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, ncol=5)
    return _save(figure, output)


# ==============================================================================
# Waveforms
# ==============================================================================

def follow_waveform(time, signal_in, signal_out, output):
    figure, (top, bottom) = _figure(rows=2)
    top.plot(time * 1e6, signal_in, color=_colour(0), lw=1, label="inp")
    top.plot(time * 1e6, signal_out, color=_colour(1), lw=1, ls="--", label="out")
    top.set_ylabel("Voltage (V)")
    top.legend(fontsize=7)

    # error clipped so the settled part stays readable after each edge
    bottom.plot(time * 1e6, np.clip((signal_out - signal_in) * 1e3, -20, 20), color=_colour(2), lw=0.8)
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("out - inp (mV)")
    bottom.set_xlabel("Time (us)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    return _save(figure, output)


def step_waveform(time, source, signal_out, output, largest=30e-3, window=0.6e-6):
    """Output of every small source step, aligned on its edge and signed upward."""
    starts = figures.edges(time, source)
    figure, (axis,) = _figure()
    drawn = 0
    for start in starts:
        before = np.interp(start, time, source)
        after = np.interp(start + window, time, source)
        if abs(after - before) > largest or abs(after - before) < 1e-3:
            continue
        inside = (time >= start) & (time <= start + window)
        sign = np.sign(after - before)
        level = np.interp(start, time, signal_out)
        label = f"{before:.2f} V {'up' if sign > 0 else 'down'}"
        axis.plot((time[inside] - start) * 1e6, (signal_out[inside] - level) * sign * 1e3,
                  color=_colour(drawn), lw=0.9, ls="-" if sign > 0 else "--", label=label)
        drawn += 1
    if not drawn:
        raise PlotError("step record has no small step")
    axis.set_xlabel("Time after the edge (us)")
    axis.set_ylabel("Output change (mV)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    return _save(figure, output)


# ==============================================================================
# Records
# ==============================================================================

def settling_curves(records, corners, output):
    """Settling time against step size; records hold corner, start_v, end_v, settle_us."""
    figure, (axis,) = _figure()
    for index, corner in enumerate(corners):
        rows = [row for row in records if row["corner"] == corner]
        steps = [row["end_v"] - row["start_v"] for row in rows]
        axis.plot(steps, [row["settle_us"] for row in rows], "o", ms=4, color=_colour(index), label=corner)
    axis.set_xlabel("Step, end minus start (V)")
    axis.set_ylabel("Settling time (us)")
    axis.set_ylim(bottom=0)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=5)
    return _save(figure, output)


def offset_histogram(samples, corners, output):
    """Offset samples of every common mode, one outline per corner."""
    values = [sample["offset_mv"] for sample in samples]
    edges = np.linspace(min(values), max(values), 25)
    figure, (axis,) = _figure()
    for index, corner in enumerate(corners):
        chosen = [sample["offset_mv"] for sample in samples if sample["corner"] == corner]
        axis.hist(chosen, bins=edges, histtype="step", color=_colour(index), lw=1.2,
                  label=f"{corner} ({len(chosen)})")
    axis.set_xlabel("Input offset (mV)")
    axis.set_ylabel("Samples")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    return _save(figure, output)
