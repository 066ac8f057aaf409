Model missed the transistors' UGB: no input capacitance, and a pairs' delay too short
=====================================================================================

The Verilog-A model takes its parameters from block runs of the corner's
netlist (benches/model_blocks.sp), never from the buffer's own loop. With out
held for AC, the runs measure the pairs' current into the output gates with
both gates held, the impedance of each split and folding node and the current
that a unit injection there delivers to the held gates (the share of each
compensation capacitor), the 2 by 2 impedance of the gate pair gp and gn, the
output stage's gm from each gate, the output node's own admittance with the
gates held, and the swing of inp over inn through the 1 kOhm source. The model
bench compares the model with the openloop deck at every common mode.

Structures tried
----------------

Each was run with `signoff sim signoff/alpbuf.toml model` on the extracted
input stage.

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
   nodes the error fell to 11 to 29 % a corner, worst where the pairs hand
   over (29.1 % at ff_cold, 0.7 V) and 16 % at both ends at ff_hot (sign-off
   run of commit b33a9a3).
4. The present model, structure 3 with the three changes below.

Each entry of the gate pair's admittance is held as g + s c where c leads g,
and as g/(1 + s tau) with tau = -c/g where it lags. The fitted matrix is not
reciprocal, and held as g + s c throughout it put a pole of the gate pair near
1 Grad/s in the right half plane, which AC does not show and which stopped
every transient of the settling record.

Where the error came from
-------------------------

To find which part of structure 3 was wrong, one scratch run of the block deck
(not committed) also drove out with the gates held and inn held, and kept the
held current into out. With that column the block runs give the whole
3-port (gp, gn, out) of the buffer with the loop open at inn, and the loop
rebuilt from it matched the openloop deck to 0.00 % in UGB at every common
mode at tt and ff_cold. Putting the model's version of one port entry at a
time into that exact loop showed:

- The first stage's current into the held gates carried most of the error,
  3 to 29 %. Against the pairs' own transfer per volt between inp and inn the
  model was close, but the openloop deck drives inn and feeds inp through
  1 kOhm, and inp follows inn through the pairs' gate capacitance: the
  differential input is 5 to 6 % smaller than inn's swing at 10 MHz and 8 to
  16 % smaller at 20 MHz (largest in the NMOS range). The model had no input
  capacitance, so its loop was high by that much in the NMOS range, and most
  at ff_hot, where UGB is highest.
- The out-to-gate entries (the compensation currents) were 5 to 10 % strong in
  the PMOS range: what each folding and split node delivers to the gates at
  10 MHz was 6 to 8 % above the block run's, because structure 3 took the
  delivered current as the node's conductive current only. The node's
  impedance fits could not tell a capacitance that is lost from one whose
  current passes the cascode.
- At the hand-over the pairs' common-mode current (the tail steering, 40 % of
  the differential current at ff_cold and 0.7 V) reaches the gates through
  the top mirror's pole, and the ratio of the measured transfer to the model's
  dips to 0.82 near 5 to 10 MHz and recovers at 18 MHz, which one pole and
  one zero cannot follow.

The fix
-------

- Input capacitances: cin from each input to ground and cid between them,
  fitted to the swing of inp over inn through the source resistance
  (alpbuf_meas.model.fit_input); 5.4 to 15 pF and 1.2 to 3.4 pF over common
  mode and corners.
- Capacitive delivery: each folding node passes s cxt V(ft) (s cxb V(fb)) to
  the gates beside its conductive current, and each split node passes
  s kcn V(sn) (s kcp V(sp)) to its folding node beside its resistive share,
  each fitted from 1 to 30 MHz to the gate currents that a unit injection at
  that node gives in the block run, weighted by the output current that a
  current into each gate gives.
- Pairs' delay of second order, (1 + a1 x + a2 x^2)/(1 + b1 x + b2 x^2) with
  x = s 1 ns, fitted from 0.1 to 20 MHz with weights falling as 1/sqrt(f) to
  the ratio of the measured transfer into the held gates to the model's, both
  weighted as above. Where that fit puts a pole in the right half plane, a
  pole and a zero of either sign are fitted instead.
- The block runs take 10 points a decade instead of 4.

The bands and the 1/sqrt(f) weight were chosen among about fifteen variants
by comparing the model's UGB with the transistors' at the five corners, from
the block data of the sign-off run of b33a9a3 and one scratch run at 40 points
a decade, so the agreement below is not a held-out result. The parameters
themselves are still taken from block runs alone. The model bench was run at
the four crossing corners of the crossing record, which took no part in that
choice; its figures are in the table below.

Result
------

Worst UGB error over the common modes (the model low in each of these
five), model bench of `make settling` at
commit 099df7c (extracted input stage), which runs the same bench as sign-off:

======== ============ ======= =========================
Corner   Worst error  Where   Model phase margin, worst
======== ============ ======= =========================
tt       7.4 %        0.4 V   65.8 deg
ss_cold  4.7 %        0.6 V   74.8 deg
ss_hot   7.4 %        0.3 V   68.9 deg
ff_cold  8.3 %        0.4 V   64.6 deg
ff_hot   7.5 %        0.5 V   57.8 deg
======== ============ ======= =========================

At the four crossing corners, which took no part in choosing the fit
settings (`signoff sim crossings/alpbuf_crossings.toml model` at commit
099df7c, extracted input stage):

================= ============ ======= =========================
Corner            Worst error  Where   Model phase margin, worst
================= ============ ======= =========================
ss_cold_vdd_high  +9.8 %       0.7 V   75.7 deg
ff_hot_vdd_low    -7.2 %       0.4 V   58.3 deg
ss_cold_rc_low    -7.8 %       0.3 V   66.3 deg
ff_hot_rc_high    +6.9 %       1.88 V  70.0 deg
================= ============ ======= =========================

The held-out worst, 9.8 % where the pairs hand over at ss_cold and 1.98 V,
leaves little margin to the specification's 10 %: the hand-over is where the
second-order delay is least sure.

The split-node fault still moves the model: its phase margin falls to
20.3 deg at ff_hot (fault entry split_node_cap_model of the `make check` run
at commit 099df7c with this note's changes), against 57.8 deg without it.

The large-signal parts are simpler than the small-signal ones. The pairs'
currents and the folding nodes' current swing are each limited by the tail
current of the pairs at that common mode, which gives the slew rate; the
folding nodes' capacitive delivery is added outside that limit. The output
conductance acts within 0.1 V of the level the card was taken at, so a card
also serves steps that start far from it, and the output swing is held 30 mV
from each rail by a fixed soft clamp that no block run sets. The input offset
is the transistors' systematic offset at the card's level, with no mismatch.
The settling record steps each corner's model with the card nearest to the
step's end.

The pairs' tail currents, read from the 0 V probes, once entered the cards
with the wrong sign, so the top path's slew limit fell to its 0.1 uA floor and
the operating point of a card could sit in that limit. UGB at ff_hot moved by
up to 10 % when the sign was fixed (the magnitude is now taken).
