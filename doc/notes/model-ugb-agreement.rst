Model misses the transistors' UGB where the pairs hand over
===========================================================

The Verilog-A model takes its parameters from block runs of the corner's
netlist (benches/model_blocks.sp), never from the buffer's own loop. With out
held for AC, the runs measure the pairs' current into the output gates with
both gates held, the impedance of each split and folding node and the current
that a unit injection there delivers to the held gates (the share of each
compensation capacitor), the 2 by 2 impedance of the gate pair gp and gn, the
output stage's gm from each gate, and the output node's own admittance with
the gates held. The model bench compares the model with the openloop deck at
every common mode.

Three structures were tried before the present one held, each run with
`signoff sim signoff/alpbuf.toml model` on the extracted input stage.

1. Lumped nodes: each split and folding node a conductance and a
   capacitance, one output gate. UGB 7 to 23 % high at tt and the phase margin
   25 deg high, because the folding nodes showed a negative capacitance of up
   to 26 pF that a plain node cannot hold.
2. Cascode gates as a state: the folding node's admittance fitted as
   go + gc (1 + s tau)/(1 + 2 s tau) + s C, two cascodes sharing one gate of
   finite impedance (pcas, ncas), plus the split node's swing with the input
   and a pole and right-half-plane zero on the pairs' path fitted to their
   transfer into the held gates. The phase margin then agreed within 3 deg in
   the NMOS pair's range, but UGB in the PMOS pair's range at ff_hot was 31 to
   71 % high.
3. Two output gates: the bottom folding current reaches gn, not gp, and with
   out moving gn swings 1.5 times gp at ff_hot and 0.3 V, while a current into
   either gate moves them in a fixed ratio. With the gate pair as two coupled
   nodes the PMOS-range error at ff_hot fell to 16 to 18 %.

The present model keeps structure 3 and delivers the whole conductive current
of each folding node to the gates, as the block runs show (a unit injection
reaches the held gates at 0.97 to 1.0 up to 10 MHz while the node's admittance
changes by 20 %). A second-order fit (two poles, two zeros) of the pairs' delay and a fit band moved
to 2 to 30 MHz were tried and made the phase margin worse, so neither was kept.

Each entry of the gate pair's admittance is held as g + s c where c leads g,
and as g/(1 + s tau) with tau = -c/g where it lags. The fitted matrix is not
reciprocal, and held as g + s c throughout it put a pole of the gate pair near
1 Grad/s in the right half plane, which AC does not show and which stopped
every transient of the settling record. Adding capacitance to both gates until
that pole left cost 7 to 17 deg of the model's phase margin and was not kept.

The worst UGB error over the common modes, from the model bench of the
sign-off run of commit b33a9a3 (extracted input stage):

======== ============ ======================= ========================
Corner   Worst error  Where                   Away from the hand-over
======== ============ ======================= ========================
tt       11.1 %       0.6 V                   5.6 %
ss_cold  16.0 %       0.5 V                   5.1 %
ss_hot   11.0 %       0.7 V                   7.2 %
ff_cold  29.1 %       0.7 V                   5.8 %
ff_hot   15.7 %       1.8 V                   15.7 % (at both ends)
======== ============ ======================= ========================

The model's phase margin in the same run is 57.6 deg or more, against 58.2 deg
on the transistors, and the split-node fault takes it to -19 deg at ff_hot
(32 deg on the transistors, `signoff sim` on a patched copy).

The pairs' tail currents, read from the 0 V probes, first entered the cards
with the wrong sign, so the top path's slew limit fell to its 0.1 uA floor and
the operating point of a card could sit in that limit. UGB at ff_hot moved by
up to 10 % when the sign was fixed (the magnitude is now taken); the figures
above are from after the fix.

The large-signal parts are simpler than the small-signal ones. The pairs'
currents and the folding nodes' current swing are each limited by the tail
current of the pairs at that common mode, which gives the slew rate. The
output conductance acts within 0.1 V of the level the card was taken at, so a
card also serves steps that start far from it, and the output swing is held
30 mV from each rail by a fixed soft clamp that no block run sets. The input
offset is the transistors' systematic offset at the card's level, with no
mismatch. The settling record steps each corner's model with the card nearest
to the step's end.

The limit is the decomposition, not the fits. A loop built directly from the
measured block transfers, with no fitted element, is itself 5 to 10 % high
near 10 MHz at ff_hot, where the loop gain flattens between 10 and 30 MHz and a
small error in magnitude moves the crossing a long way. Where the pairs hand
over, the tail and clamp nodes couple both pairs and neither block run sees
that coupling with the other pair's drains held. The row stays pending with
these figures.
