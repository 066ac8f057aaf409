Shorted dummies in the forward-biased wells carried the well sink
==================================================================

The first drawing closed the pair and clamp rows with dummies tied to tail,
and the PMOS replica with dummies tied to vdd. Magic gives the source of a
dummy whose source and drain share a net no junction area (as = 0, ps = 0),
and the model then falls back to a junction current that ignores area and
grows as temperature falls. At -40 C and 0.42 V of forward bias, one 50 um
dummy drew 9e-8 A this way against 7e-12 A with its drawn area. In the wells
that are held 0.4 to 0.6 V below their sources, five such dummies took almost
all of the 0.25 uA well sink. At ss_cold and 0.55 V of common mode, wellp sat
at 1.07 V against 0.80 V on the schematic and wellr at 1.41 V against 1.21 V,
so the PMOS pair lost about a third of its forward body bias and the hand-over
moved. The gm deviation at ss_cold rose from 8.72 percent on the schematic to
14.99 percent, against the 15 percent limit.

Fix: every dummy in wellp and wellr has its gate, source and drain at the
well's own potential, so its junctions carry no forward bias. The replica's
dummies became separate one-finger devices for that. The extracted stage then
gave 8.36 percent at ss_cold.

The failing figure is from the first full `signoff run
signoff/alpbuf_input.toml` of the drawn stage (extracted layout, gm bench,
five corners). The node voltages come from an operating point of that run's
ss_cold deck, and the fixed figure from `signoff sim signoff/alpbuf_input.toml
gm --corner ss_cold`. The single dummy's currents come from an ngspice
operating point of one pfet_01v8 with the ss parameters, made while designing.
