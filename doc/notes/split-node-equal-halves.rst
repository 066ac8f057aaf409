Split-node capacitors barely act with equal halves in weak inversion
====================================================================

In weak inversion with both halves of equal W/L, the source-side half's drain
conductance equals the drain-side half's source transconductance (both I/UT),
so current injected at the split node divides evenly. Half reaches the drain
and half returns through the tail to the other device, and the two cancel in
the output current. Changing the split-node capacitors from 0.05 to 0.8 pF
moved the UGB by less than 3 percent in the openloop bench.

Fix: the PMOS pair is now a self-cascode (drain half 600/0.15 um over a
600/1 um source half), so its split node passes nearly all the injected
current. The NMOS pair still has equal halves. A drain-side half k times
stronger than the source-side half gives an effective share of
(k - 1)/(k + 1). The split-node capacitors are kept at 0.2 pF, where earlier
runs showed no measurable effect on the margin.

The capacitor sweep was an openloop run of the schematic at tt, made while designing.
