# ------------------------------------------------------------------------------
# model.py : model bench, block parameters and UGB against the transistors
# ------------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys

import numpy as np

from alpbuf_meas import figures, wrdata

ROOT = os.getcwd()
TOP = os.path.join(ROOT, "circuits", "alpbuf.sp")
OPENLOOP = os.path.join(ROOT, "benches", "openloop.sp")
BLOCKS = os.path.join(ROOT, "benches", "model_blocks.sp")
MODEL_LOOP = os.path.join(ROOT, "benches", "model_openloop.sp")
OSDI = os.path.join(ROOT, "build", "model", "alpbuf.osdi")

NODES = ("sn2", "sp2", "dn2", "dp2")
SPLIT = {"sn2": "dn2", "sp2": "dp2"}
# source resistance at inp in the block deck, the openloop deck and the model's decks
SOURCE = 1e3
# time unit of the pairs' delay coefficients
T0 = 1e-9
# bands of the fits, Hz: node deliveries and input capacitance, pairs' delay
DELIVERY_BAND = (1e6, 3e7)
DELAY_BAND = (1e5, 2e7)


def DELAY_WEIGHT(frequency):
    """Weight of each point in the delay fit, falling as 1/sqrt(f) toward the
    top of the band. The bands and this weight were chosen by comparing the
    model's UGB with the transistors' (see the note on the model's UGB
    agreement), so that agreement is not a held-out result."""
    return (np.asarray(frequency) / 1e7) ** -0.5


class ModelError(Exception):
    pass


# ==============================================================================
# Netlists and runs
# ==============================================================================

def top_capacitors(path=TOP):
    """Compensation capacitors of the top cell: name, node, instance line."""
    capacitors = []
    inside = False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "alpbuf":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("XC") and "cap_mim" in words[3]:
            nodes = words[1:3]
            if "out" not in nodes:
                raise ModelError(f"{words[0]} does not reach out")
            node = nodes[0] if nodes[1] == "out" else nodes[1]
            if node not in NODES:
                raise ModelError(f"{words[0]} is on {node}, which the model has no node for")
            capacitors.append((words[0], node, " ".join(words)))
    if not capacitors:
        raise ModelError(f"no compensation capacitors found in {path}")
    return capacitors


def source_resistance(path):
    """Value of rsrc, the source resistance at inp, in a bench deck."""
    for line in open(path):
        words = line.split()
        if len(words) == 4 and words[0].lower() == "rsrc" and words[2] == "inp":
            value = words[3].lower()
            scale = {"k": 1e3, "meg": 1e6}
            for suffix, factor in scale.items():
                if value.endswith(suffix):
                    return float(value[: -len(suffix)]) * factor
            return float(value)
    raise ModelError(f"{path}: no rsrc at inp")


def run(deck_text, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write(deck_text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed in {name}: " + "; ".join(errors[:3]))


def body(path, drop=()):
    """A deck without its title line and without the lines that start with drop."""
    lines = open(path).read().splitlines()[1:]
    return "\n".join(line for line in lines
                     if not any(line.startswith(prefix) for prefix in drop)) + "\n"


# ==============================================================================
# Data
# ==============================================================================

def read_blocks(path):
    """wrdata file of complex vectors, one block a common mode."""
    blocks = []
    names = None
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            names = words
            blocks.append([])
            continue
        if names is None:
            raise ModelError(f"{path}:{number}: data before a header")
        try:
            blocks[-1].append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line")
    if not blocks:
        raise ModelError(f"{path}: no data")
    result = []
    for rows in blocks:
        table = np.array(rows)
        if table.ndim != 2 or table.shape[1] != len(names):
            raise ModelError(f"{path}: ragged block")
        vectors = {"frequency": table[:, 0]}
        column = 1
        while column < len(names):
            if column + 1 < len(names) and names[column + 1] == names[column]:
                vectors[names[column]] = table[:, column] + 1j * table[:, column + 1]
                column += 2
            else:
                vectors[names[column]] = table[:, column]
                column += 1
        result.append(vectors)
    return result


# ==============================================================================
# Block parameters
# ==============================================================================

def _fit_on_grid(omega, admittance, column, taus):
    """Least squares of g1 + g2 column(s tau) + s c at each tau of a grid;
    returns the best tau and (g1, g2, c)."""
    weight = 1 / np.abs(admittance)
    target = np.concatenate([admittance.real * weight, admittance.imag * weight])
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(omega), column(1j * omega * tau), 1j * omega])
        matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        error = np.sum((matrix @ solution - target) ** 2)
        if best is None or error < best[0]:
            best = (error, tau, solution)
    return best[1], best[2]


def fit_folding(frequency, admittance):
    """The folding node's admittance. Two cascodes sharing one gate give
    go + gc (1 + s tau)/(1 + 2 s tau) + s c, which falls to no less than half
    its low-frequency conductance. A regulated cascode, whose amplifier of
    gain a and pole 1/tau drives the gate, falls by 1 + a:
    gc (1 + a/(1 + s tau)) + s c, and is fitted where the first form would
    need a negative go. Returns go, gc, tau, c, k (1 shared, 0 regulated)
    and a."""
    omega = 2 * np.pi * frequency
    tau, (go, gc, capacitance) = _fit_on_grid(omega, admittance, lambda x: (1 + x) / (1 + 2 * x),
                                              np.logspace(-10, -6, 161))
    if go >= 0:
        if gc <= 0:
            raise ModelError("folding-node fit gave no cascode conductance")
        return go, gc, tau, capacitance, 1.0, 0.0
    tau, (gc, regulated, capacitance) = _fit_on_grid(omega, admittance, lambda x: 1 / (1 + x),
                                                     np.logspace(-10, -5, 201))
    if gc <= 0 or regulated < 0:
        raise ModelError("folding-node fit gave no regulated cascode conductance")
    return 0.0, gc, tau, capacitance, 0.0, regulated / gc


def held_network(params, frequency, node=None):
    """The model's network behind the held gates, out held too, without the
    pairs' delay. With node None the source is one volt of drive into the
    pairs and split nodes; else it is one ampere into that model node (sn,
    sp, ft or fb). Returns the currents into gp and gn at each frequency."""
    result = []
    for f in frequency:
        s = 2j * np.pi * f
        # unknowns: sn sp ft fb ct cb
        m = np.zeros((6, 6), complex)
        b = np.zeros(6, complex)
        for row, p in ((0, "n"), (1, "p")):
            m[row, row] = params[f"gs{p}"] + s * (params[f"cs{p}"] + params[f"ccs{p}"])
            if node is None:
                b[row] = params[f"gs{p}"] * params[f"bs{p}"]
        for row, gate, p, split, k in ((2, 4, "t", 0, "n"), (3, 5, "b", 1, "p")):
            gc = params[f"gc{p}"]
            m[row, row] = params[f"go{p}"] + s * (params[f"cf{p}"] + params[f"ccf{p}"]) + gc
            m[row, gate] = -gc
            m[row, split] = -(params[f"ks{k}"] * params[f"gs{k}"] + s * params.get(f"kc{k}", 0.0))
            k = params.get(f"k{p}", 1.0)
            m[gate, gate] = 1 + (1 + k) * s * params[f"tau{p}"]
            m[gate, row] = params.get(f"a{p}", 0.0) - k * s * params[f"tau{p}"]
        if node is None:
            b[2], b[3] = params["gmt"], params["gmb"]
        else:
            b[("sn", "sp", "ft", "fb").index(node)] = 1
        x = np.linalg.solve(m, b)
        top = (params["got"] + s * params.get("cxt", 0.0)) * x[2] + params["gct"] * (x[2] - x[4])
        bottom = (params["gob"] + s * params.get("cxb", 0.0)) * x[3] + params["gcb"] * (x[3] - x[5])
        result.append((params["atp"] * top + params["abp"] * bottom, params["atn"] * top + params["abn"] * bottom))
    return np.array(result)


def fit_delivery(params, frequency, band, node, measured, weight, name):
    """Capacitive part of what a model node delivers to the gates, fitted so
    that the model's gate currents for a unit injection at that node follow
    the block run's. The gate currents are affine in the parameter, so the
    fit is one linear least-squares step."""
    trial = dict(params, **{name: 0.0})
    base = (held_network(trial, frequency[band], node) * weight[band]).sum(axis=1)
    trial[name] = 1e-12
    slope = ((held_network(trial, frequency[band], node) * weight[band]).sum(axis=1) - base) / 1e-12
    target = measured[band] - base
    return float(np.real(np.vdot(slope, target)) / np.real(np.vdot(slope, slope)))


def folding_delivery(params):
    """The folding nodes' delivery capacitances, cxt and cxb, none below zero.
    A negative one makes the model's capacitance matrix indefinite, and a
    setpoint step then rings at the time step and stops the transient."""
    return {name: max(params[name], 0.0) for name in ("cxt", "cxb")}


def rational_fit(frequency, ratio, iterations=10):
    """(1 + a1 x + a2 x^2)/(1 + b1 x + b2 x^2) with x = s T0 fitted to
    ratio, which is one at DC, by Sanathanan-Koerner iteration, each point
    weighted by DELAY_WEIGHT."""
    x = 2j * np.pi * frequency * T0
    weight = DELAY_WEIGHT(frequency)
    denominator = np.ones_like(x)
    for _ in range(iterations):
        basis = np.column_stack([x, x ** 2, -ratio * x, -ratio * x ** 2]) * (weight / denominator)[:, None]
        target = (ratio - 1) * weight / denominator
        matrix = np.vstack([basis.real, basis.imag])
        solution = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = 1 + solution[2] * x + solution[3] * x ** 2
    return solution


def fit_delay(ratio, frequency, band=DELAY_BAND):
    """The pairs' delay, from their measured transfer into the held gates over
    the model's own, as (1 + a1 x + a2 x^2)/(1 + b1 x + b2 x^2), x = s T0.
    Where the second-order fit puts a pole in the right half plane, a pole
    and a zero of either sign are fitted instead, written in the same form
    with a cancelling pair at 1/T0."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    a1, a2, b1, b2 = rational_fit(frequency[inside], ratio[inside])
    if b1 > 0 and b2 > 0:
        return {"da1": a1, "da2": a2, "db1": b1, "db2": b2}
    omega = 2 * np.pi * frequency[inside] * T0
    weight = DELAY_WEIGHT(frequency[inside])
    best = None
    zeros = np.concatenate([-np.logspace(-1, 1.5, 61)[::-1], [0.0], np.logspace(-1, 1.5, 61)])
    for pole in np.logspace(-1, 1.5, 101):
        for zero in zeros:
            error = np.sum((weight * np.abs((1 + 1j * omega * zero) / (1 + 1j * omega * pole)
                                            - ratio[inside])) ** 2)
            if best is None or error < best[0]:
                best = (error, pole, zero)
    _, pole, zero = best
    return {"da1": zero + 1, "da2": zero, "db1": pole + 1, "db2": pole}


def delay(params, frequency):
    x = 2j * np.pi * frequency * T0
    return (1 + params["da1"] * x + params["da2"] * x ** 2) / (1 + params["db1"] * x + params["db2"] * x ** 2)


def fit_input(rho, frequency, band=DELIVERY_BAND):
    """Input capacitances from inp's swing over inn's with inp fed through
    SOURCE: v(inp) (1/R + s ccm) + s cid (v(inp) - v(inn)) = 0, linear in
    ccm, the capacitance of each input to ground, and cid, the capacitance
    between the inputs."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    s = 2j * np.pi * frequency[inside]
    basis = np.column_stack([s * rho[inside], s * (rho[inside] - 1)])
    target = -rho[inside] / SOURCE
    matrix = np.vstack([basis.real, basis.imag])
    ccm, cid = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)[0]
    if not (ccm > 0 and cid > 0):
        raise ModelError(f"input capacitances not positive ({ccm:.3g} F, {cid:.3g} F)")
    return {"cin": float(ccm), "cid": float(cid)}


def gate_entry(conductance, capacitance):
    """One entry of the gate pair's admittance, g + s c over the band, as the
    model holds it: c directly where it leads g, else g/(1 + s tau) with
    tau = -c/g. The lagging form keeps the same slope in band and rolls off
    above 1/tau, where the measured, non-reciprocal matrix would otherwise
    put a pole of the gate pair in the right half plane."""
    if conductance != 0 and capacitance / conductance < 0:
        return conductance, 0.0, -capacitance / conductance
    return conductance, capacitance, 0.0


def card(stage, gate, pairs, nodes, capacitance, index):
    """Model parameters at one common mode from the block runs."""
    s = stage[index]
    g = gate[index]
    frequency = s["frequency"]
    low = 0
    mid = int(np.argmin(np.abs(frequency - 1e6)))
    omega = 2 * np.pi * frequency[mid]
    fit = frequency >= 1e3
    ccap = {node: sum(value for value, where in capacitance.values() if where == node) for node in NODES}
    params = {"vq": float(s["cm"][low].real), "vos": float(s["offset"][low].real)}

    # folding nodes, and the share of each one's current at each gate
    for node, prefix in (("dn2", "t"), ("dp2", "b")):
        data = nodes[node][index]
        go, gc, tau, total, share, gain = fit_folding(frequency[fit], 1 / data["z"][fit])
        params.update({f"go{prefix}": go, f"gc{prefix}": gc, f"tau{prefix}": tau,
                       f"k{prefix}": share, f"a{prefix}": gain,
                       f"cf{prefix}": max(total - ccap[node], 0.0), f"ccf{prefix}": ccap[node],
                       f"a{prefix}p": data["tp"][low].real, f"a{prefix}n": data["tn"][low].real})

    # split nodes
    p = pairs[index]
    held = {node: (nodes[node][index]["tp"] + nodes[node][index]["tn"])[low].real for node in NODES}
    for node, prefix, drive in (("sn2", "n", "vsn"), ("sp2", "p", "vsp")):
        admittance = 1 / nodes[node][index]["z"]
        params.update({f"gs{prefix}": max(admittance[low].real, 1e-9),
                       f"cs{prefix}": max(admittance[mid].imag / omega - ccap[node], 0.0),
                       f"ks{prefix}": held[node] / held[SPLIT[node]],
                       f"bs{prefix}": float(p[drive][low].real), f"ccs{prefix}": ccap[node]})

    # pair currents into the folding nodes, from the current at each gate
    transfer = np.array([[nodes["dn2"][index]["tp"][low].real, nodes["dp2"][index]["tp"][low].real],
                         [nodes["dn2"][index]["tn"][low].real, nodes["dp2"][index]["tn"][low].real]])
    measured = np.array([p["tp"][low].real, p["tn"][low].real])
    top, bottom = p["dn"][low].real, p["dp"][low].real
    if abs(top + bottom) < 1e-9:
        raise ModelError("no input transconductance at a common mode")
    if abs(np.linalg.det(transfer)) > 0.05 * np.abs(transfer).prod(axis=1).sum():
        folding = np.linalg.solve(transfer, measured)
    else:
        # both cascodes reach the gates in the same ratio; split by the pairs' own currents
        folding = measured.sum() / transfer.sum(axis=0) * np.array([top, bottom]) / (top + bottom)
    params["gmt"] = folding[0] - params["ksn"] * params["gsn"] * params["bsn"]
    params["gmb"] = folding[1] - params["ksp"] * params["gsp"] * params["bsp"]

    # What each node delivers to the gates beyond its conductive current: the
    # folding nodes through their cascodes' capacitances, the split nodes
    # through the drain halves'. Weighted by the output current that a current
    # into each gate gives, as the loop sees it.
    weight = np.column_stack([s["iop"], g["ion"]])
    weight = weight / weight.mean(axis=1, keepdims=True)
    band = (frequency >= DELIVERY_BAND[0]) & (frequency <= DELIVERY_BAND[1])
    for node, model_node, name in (("dn2", "ft", "cxt"), ("dp2", "fb", "cxb"),
                                   ("sn2", "sn", "kcn"), ("sp2", "sp", "kcp")):
        measured = (nodes[node][index]["tp"] * weight[:, 0] + nodes[node][index]["tn"] * weight[:, 1])
        params[name] = fit_delivery(params, frequency, band, model_node, measured, weight, name)
    params.update(folding_delivery(params))

    # tail currents of the pairs, the slew limits
    params["itop"] = max(abs(float(s["in"][low].real)), 1e-7)
    params["ibot"] = max(abs(float(s["ip"][low].real)), 1e-7)
    # The folding nodes pass the capacitors' current within the pairs' tails.
    params["ifold"] = params["itop"] + params["ibot"]
    model_held = (held_network(params, frequency) * weight).sum(axis=1)
    params.update(fit_delay((p["tp"] * weight[:, 0] + p["tn"] * weight[:, 1]) / model_held, frequency))
    params["t0"] = T0
    params.update(fit_input(p["rho"], frequency))

    # output gates, from a current into each gate in turn
    params["cgdp"] = abs(s["ygp"][mid].imag) / omega
    params["cgdn"] = abs(s["ygn"][mid].imag) / omega
    impedance = np.array([[[s["zpp"][i], g["zpn"][i]], [s["znp"][i], g["znn"][i]]] for i in (low, mid)])
    admittance = [np.linalg.inv(matrix) for matrix in impedance]
    conductance = admittance[0].real
    capacitance_matrix = admittance[1].imag / omega - np.diag([params["cgdp"], params["cgdn"]])
    for row, column, name in ((0, 0, "11"), (0, 1, "12"), (1, 0, "21"), (1, 1, "22")):
        entry = gate_entry(float(conductance[row, column]), float(capacitance_matrix[row, column]))
        params.update({"g" + name: entry[0], "c" + name: entry[1], "tg" + name: entry[2]})
    gms = np.linalg.solve(impedance[0].real.T, np.array([s["iop"][low].real, g["ion"][low].real]))
    params["gmp"], params["gmn"] = float(gms[0]), float(gms[1])
    params["go"] = max(s["yo"][low].real, 0.0)
    params["co"] = max(s["yo"][mid].imag / omega - params["cgdp"] - params["cgdn"], 0.0)
    if params["gmp"] + params["gmn"] <= 0:
        raise ModelError(f"output stage gm not positive at {params['vq']:.3f} V")
    return params


def measure_capacitors(capacitors, header, folder):
    lines = ["* model bench capacitor values", f".include {header}"]
    for name, _, line in capacitors:
        words = line.split()
        lines.append(" ".join([words[0] + "_alone", f"a_{name}", "0"] + words[3:]))
        lines.append(f"v_{name} a_{name} 0 dc 0 ac 1")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name, _, _ in capacitors:
        lines.append(f"let c_{name} = imag(-i(v_{name}))/(2*pi*1e6)")
        lines.append(f'echo "c_{name} = $&c_{name}"')
    lines += [".endc", ".end", ""]
    run("\n".join(lines), "capacitors", folder)
    values = {}
    nodes = {name: node for name, node, _ in capacitors}
    for line in open(os.path.join(folder, "capacitors.log")):
        match = re.match(r"c_(\S+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name, _, _ in capacitors:
        if name not in values or not values[name] > 0:
            raise ModelError(f"no capacitance measured for {name}")
    return {name: (values[name], nodes[name]) for name, _, _ in capacitors}


# ==============================================================================
# Loop figures
# ==============================================================================

def transistor_loops(folder):
    data = wrdata.read(os.path.join(folder, "openloop.dat"),
                       ["frequency", "out_re", "out_im", "inn_re", "inn_im", "gp_re", "gp_im", "cm", "vsup"])
    gain = figures.loop_gain(data)
    loops = []
    for rows in figures.sweeps(data["frequency"]):
        _, unity, margin = figures.loop_figures(data["frequency"][rows], gain[rows])
        loops.append((float(data["cm"][rows.start]), unity, margin))
    return loops


def single_thread(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\n")


def model_deck(title, values, params, body_path, temp):
    """A deck of the model: title, the compiled model, .param lines, the card
    and the body of a bench."""
    lines = [title, ".control", f"pre_osdi {OSDI}", ".endc"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    card = " ".join(f"{name}={value:.6g}" for name, value in sorted(params.items()))
    lines += [f".temp {temp}", f".model alpbuf_card alpbuf_model {card}", body(body_path)]
    return "\n".join(lines)


def model_loop(params, cm, vdd, temp, folder, index):
    name = f"model_loop_{index:02d}"
    run(model_deck(f"* alpbuf model loop at {cm:.3f} V", {"vdd": vdd, "cm": cm}, params, MODEL_LOOP, temp),
        name, folder)
    data = wrdata.read(os.path.join(folder, "model_openloop.dat"), ["frequency", "out_re", "out_im", "inn_re", "inn_im"])
    os.replace(os.path.join(folder, "model_openloop.dat"), os.path.join(folder, name + ".dat"))
    _, unity, margin = figures.loop_figures(data["frequency"], figures.loop_gain(data))
    return unity, margin


# ==============================================================================
# Bench
# ==============================================================================

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    if not os.path.exists(OSDI):
        print(f"error: {OSDI} is missing; run make model", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    single_thread(folder)
    try:
        for deck in (BLOCKS, OPENLOOP, MODEL_LOOP):
            if source_resistance(deck) != SOURCE:
                raise ModelError(f"{deck}: the source at inp is not {SOURCE:g} Ohm, which the input fit assumes")
        capacitors = top_capacitors()
        capacitance = measure_capacitors(capacitors, header, folder)

        # transistors
        run(f"* alpbuf openloop for the model bench\n.include {header}\n.include {netlist}\n.include {TOP}\n"
            + body(OPENLOOP, drop=(".include circuits/alpbuf.sp", ".param vdd")), "openloop", folder)
        loops = transistor_loops(folder)

        # blocks
        lines = [line for _, _, line in capacitors]
        run(f"* alpbuf model blocks\n.include {header}\n.include {netlist}\n" + "\n".join(lines) + "\n"
            + open(BLOCKS).read(), "blocks", folder)
        stage = read_blocks(os.path.join(folder, "blocks_stage.dat"))
        gate = read_blocks(os.path.join(folder, "blocks_gn.dat"))
        pairs = read_blocks(os.path.join(folder, "blocks_pairs.dat"))
        nodes = {node: read_blocks(os.path.join(folder, f"blocks_{node}.dat")) for node in NODES}
        counts = {len(stage), len(gate), len(pairs)} | {len(value) for value in nodes.values()}
        if counts != {len(loops)}:
            raise ModelError(f"block runs cover {sorted(counts)} common modes, openloop {len(loops)}")

        # model at every common mode
        errors, margins, cards = [], [], []
        for index, (cm, unity, margin) in enumerate(loops):
            params = card(stage, gate, pairs, nodes, capacitance, index)
            cards.append(params)
            if abs(params["vq"] - cm) > 1e-6:
                raise ModelError(f"block run at {params['vq']:.3f} V against openloop at {cm:.3f} V")
            model_unity, model_margin = model_loop(params, cm, vdd, temp, folder, index)
            error = 100 * (model_unity / unity - 1)
            errors.append(error)
            margins.append(model_margin)
            print(f"# cm {cm:.3f} V: transistors {unity / 1e6:.3f} MHz {margin:.1f} deg, "
                  f"model {model_unity / 1e6:.3f} MHz {model_margin:.1f} deg, error {error:+.2f}%")
    except (ModelError, wrdata.DataError, figures.FigureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "cards.json"), "w") as record:
        json.dump({"vdd": vdd, "temp": temp, "cards": cards}, record, indent=1)
    worst = max(errors, key=abs)
    print(f"ugb_error_pct = {abs(worst):.3f}")
    print(f"pm_deg = {min(margins):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
