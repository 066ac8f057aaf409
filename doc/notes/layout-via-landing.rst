Via1 wider than the generator's metal1 strips
=============================================

The kit's MOS generator draws a 0.23 um metal1 strip over each diffusion
contact, and the first drawing dropped 0.26 um via1 cuts straight onto them.
Magic's full rules flagged 3344 corners where metal1 did not run 0.03 um past
the via in either direction (via.5a); KLayout's deck did not flag them.

Fix: every via1 is drawn with its own 0.26 x 0.32 um metal1 landing. Two
metal1 spacing errors of the same first run had the same kind of cause: a
via landing at the centre of the 0.42 um well-bias sink sat 0.06 um from its
16 um gate pad, and a ring tie beside a ring corner left a 0.015 um notch.
The well-bias sinks moved to a row of their own whose strips run down to
buses under the row, and the ring metal was widened to 0.26 um.

Found by the first `signoff run signoff/alpbuf_input.toml --only drc` on the
drawn stage.
