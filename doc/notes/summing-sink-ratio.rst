Summing-stage sinks missed their current
========================================

The first sinks were nfet_01v8 56/2 um on the 4/1 um nbias unit. The
different length gave 55 uA instead of 35 uA, which starved the class-AB
control's design point.

Fix: each sink carries its own reference, an exact one-eighth slice of the
sink (16/4 um with eight times the degeneration resistance) fed by one pbias
unit. The sinks now carry 40 uA at tt.

Figures come from whole-buffer operating points of the schematic at tt.
