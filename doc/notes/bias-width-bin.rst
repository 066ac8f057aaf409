nbias 18 to 20 percent above pbias
==================================

The nbias generator first used a half-width nfet_01v8 diode (W = 2 um) against
the W = 4 um unit. The two widths fall in different model bins, and the diode
also ran at another drain voltage, so the unit current came out 18 to 20
percent high.

Fix: a full-size cascoded replica of the consumer stack. The two units now
agree within 0.2 percent at every corner.

Figures come from block-level transients of the bias schematic at the five corners, made while designing.
