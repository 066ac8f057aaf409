Scaled current sources missed their ratio
=========================================

A W = 80 um tail on the W = 10 um pbias reference gave 37 uA instead of 40 uA,
because the kit's narrow-width threshold term differs between the two widths.
Likewise a pfet_01v8 2/1 um copy of the 10/1 um unit gave 1.5 uA for 1 uA, and
a summing-stage sink of W/L = 56/2 um on the 4/1 um nbias unit gave 55 uA for
35 uA.

Fix: ratioed sources repeat the reference device (17 fingers in the tail, 1:1
copies in the output stacks), or carry a local reference that is an exact
slice of the source (the summing-stage sinks).

Figures come from block-level operating points of the schematic and from the first whole-buffer operating point at tt.
