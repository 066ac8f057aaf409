False operating point at ff_cold with short PMOS source halves
==============================================================

Variants of the self-cascoded PMOS pair with 26 uA per side and no bypass
diode converged at ff_cold, 1.475 V common mode, to an operating point with
out at 1.97 V and inn at 0.53 V and gm near zero.

Fix: the final netlist converges at every point of the gm and openloop benches,
and both benches check the supply current at every operating point. The spot
stays fragile and is watched by those checks.

Seen in `signoff sim signoff/alpbuf.toml gm --corner ff_cold` on schematic variants made while designing.
