Phase margin limited by the indirect-compensation loop
======================================================

With 1.8 pF on each folding node and 0.8 pF on each split node the loop had
14 to 19 MHz of UGB and 20 to 30 degrees of phase margin at tt. Doubling the
output pair's current moved the margin by 3 degrees only. The first stage's
transfer to gp shows a high-Q pole pair near 40 MHz, formed by the loop from
out through the folding-node capacitor, the cascode and gp back to out.

Fix so far: folding-node capacitors of 3.9 pF, top cascodes widened to
160/0.5 um for gm, and the PMOS pair's drain halves cut to one 600/0.15 um
finger, which took most of the capacitance off the bottom folding nodes. The
margin is now 55.7 degrees or more at four corners and 47 degrees at ff_hot,
with 5.4 to 12.1 MHz of UGB over the corners (signoff run, schematic). The
ugb and phase_margin rows are not met together yet.

The first figures come from `signoff sim signoff/alpbuf.toml openloop --corner tt` on the first-cut schematic and from .ac probes of gp; the present ones from `signoff run signoff/alpbuf.toml`.
