Phase margin limited by the indirect-compensation loop
======================================================

With 1.8 pF on each folding node and 0.8 pF on each split node the loop had
14 to 19 MHz of UGB and 20 to 30 degrees of phase margin at tt. Doubling the
output pair's current moved the margin by 3 degrees only. The first stage's
transfer to gp shows a high-Q pole pair near 40 MHz, formed by the loop from
out through the folding-node capacitor, the cascode and gp back to out.

Fix so far: folding-node capacitors of 3.9 pF, which bring the margin to 49 to
63 degrees at tt and the UGB to 6.4 to 10.5 MHz. The ugb and phase_margin rows
are not met together yet. Raising the cascodes' gm and cutting the
capacitance of the folding nodes (the PMOS pair's drains are about 1 pF) are
the next steps.
