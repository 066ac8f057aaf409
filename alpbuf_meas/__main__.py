# ------------------------------------------------------------------------------
# __main__.py : print a bench's figures from its data files
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from alpbuf_meas import figures, wrdata


def openloop(folder):
    data = wrdata.read(os.path.join(folder, "openloop.dat"),
                       ["frequency", "out_re", "out_im", "inn_re", "inn_im", "gp_re", "gp_im", "cm", "vsup"])
    vdd = data["vsup"][0]
    gain = figures.loop_gain(data)
    gate = (data["gp_re"] + 1j * data["gp_im"]) / (data["inn_re"] + 1j * data["inn_im"])
    printed_gain = False
    for rows in figures.sweeps(data["frequency"]):
        cm = data["cm"][rows.start]
        gain_db, unity, margin = figures.loop_figures(data["frequency"][rows], gain[rows])
        print(f"# cm {cm:.3f} V: gain {gain_db:.1f} dB, ugb {unity / 1e6:.2f} MHz, pm {margin:.1f} deg")
        if abs(cm - vdd / 2) < 1e-6:
            print(f"gain_db = {gain_db:.3f}")
            printed_gain = True
        print(f"ugb_mhz = {unity / 1e6:.4f}")
        print(f"pm_deg = {margin:.3f}")
        stop = figures.gain_margin(data["frequency"][rows], gain[rows], unity)
        if stop.reached:
            print(f"# cm {cm:.3f} V: gain margin {stop.margin_db:.2f} dB at {stop.frequency / 1e6:.2f} MHz, "
                  f"peak {stop.peak_db:.2f} dB above {2 * unity / 1e6:.2f} MHz")
        else:
            print(f"# cm {cm:.3f} V: phase never reaches -180 deg above the UGB; gain margin taken at the "
                  f"last frequency, {stop.frequency / 1e6:.0f} MHz: {stop.margin_db:.2f} dB, "
                  f"peak {stop.peak_db:.2f} dB above {2 * unity / 1e6:.2f} MHz")
        print(f"gain_margin_db = {stop.margin_db:.3f}")
        print(f"peak_db = {stop.peak_db:.3f}")
        pair = figures.pole_pair(data["frequency"][rows], gain[rows], gate[rows], unity)
        print(f"# cm {cm:.3f} V: pair {pair.frequency / 1e6:.2f} MHz ({pair.frequency / unity:.2f} x ugb), "
              f"damping {pair.damping:.3f}, {pair.order} poles within {100 * pair.error:.2f}% "
              f"from {pair.low / 1e6:.2f} to {pair.high / 1e6:.1f} MHz")
        print(f"pair_mhz = {pair.frequency / 1e6:.4f}")
        print(f"pair_damping = {pair.damping:.4f}")
    if not printed_gain:
        raise figures.FigureError("no sweep at mid-supply")


def gm(folder):
    data = wrdata.read(os.path.join(folder, "gm.dat"), ["cm", "gm", "i_n", "i_p", "vsup"])
    _, order = np.unique(data["cm"], return_index=True)
    deviation, gm_mid, window, share = figures.gm_figures(
        data["cm"][order], data["gm"][order], data["i_n"][order], data["i_p"][order], data["vsup"][0])
    print(f"deviation_pct = {deviation:.3f}")
    print(f"gm_mid_ms = {gm_mid * 1e3:.4f}")
    print(f"window_mv = {window * 1e3:.1f}")
    print(f"pmos_share_mid_pct = {share * 100:.2f}")


def noise(folder):
    data = wrdata.read(os.path.join(folder, "noise.dat"), ["frequency", "inoise_spectrum"])
    for target, name in ((1e3, "en_1k_nv"), (1e4, "en_10k_nv")):
        value = figures.density_at(data["frequency"], data["inoise_spectrum"], target)
        print(f"{name} = {value * 1e9:.3f}")


def follow(folder):
    data = wrdata.read(os.path.join(folder, "follow.dat"), ["time", "src", "inp", "out"])
    worst, errors = figures.follow_error(data["time"], data["src"], data["inp"], data["out"])
    for start, error in errors:
        print(f"# step at {start * 1e6:.2f} us: error {error * 1e3:+.3f} mV")
    print(f"error_mv = {worst * 1e3:.4f}")


def step(folder):
    data = wrdata.read(os.path.join(folder, "step.dat"), ["time", "src", "out"])
    print(f"overshoot_pct = {figures.overshoot(data['time'], data['src'], data['out']):.3f}")


def startup(folder):
    data = wrdata.read(os.path.join(folder, "startup.dat"), ["time", "vsup", "inp", "out"])
    settle = figures.settle_time(data["time"], data["vsup"], data["inp"], data["out"])
    if settle is None:
        window = data["time"][-1] - data["time"][figures.ramp_end_index(data["vsup"])]
        print(f"# output still outside 10 mV at the end of the record; figure is the whole window")
        settle = window
    print(f"settle_us = {settle * 1e6:.4f}")
    peak = figures.ramp_peak(data["time"], data["vsup"], data["inp"], data["out"])
    print(f"peak_mv = {peak * 1e3:.2f}")


BENCHES = {"openloop": openloop, "gm": gm, "noise": noise, "follow": follow,
           "step": step, "startup": startup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m alpbuf_meas {{{','.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except (wrdata.DataError, figures.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
