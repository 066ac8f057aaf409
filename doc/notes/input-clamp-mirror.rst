Clamp mirror lost the tail-sum accuracy
=======================================

A plain nfet_01v8_lvt mirror from the clamp to the NMOS tail (L = 2 or 8 um)
drifted 6 to 12 percent as the NMOS tail node moved over the common-mode
range, so the current reaching the two pairs did not stay constant.

Fix: a self-cascoded mirror, nfet_01v8 lower halves under 4x wider lvt upper
halves. The sum now spans 1.5 percent or less at every corner but ss_cold
(3.7 percent, where the tail's own drain voltage shrinks to 0.18 V).

Figures come from block-level DC sweeps of the input-stage schematic at the five corners, made while designing.
