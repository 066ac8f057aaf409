Split-node capacitors barely act with equal halves in weak inversion
====================================================================

In weak inversion with both halves of equal W/L, the source-side half's drain
conductance equals the drain-side half's source transconductance (both I/UT),
so current injected at the split node divides evenly. Half reaches the drain
and half returns through the tail to the other device, and the two cancel in
the output current. Changing the split-node capacitors from 0.05 to 0.8 pF
moved the UGB by less than 3 percent in the openloop bench.

Fix: none yet. A drain-side half k times stronger (shorter) than the
source-side half gives an effective share of (k - 1)/(k + 1). The split-node
capacitors are kept at 0.2 pF until that is built.
