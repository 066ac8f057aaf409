Top folding cascodes lose their headroom at ff and 125 C
=========================================================

At ff and 125 C the lvt output PMOS needs only 0.42 V of VSG for its
quiescent current, so gp sits 0.42 V under vdd. The pcas generator is a PTAT
drop on a res_high_po resistor and put the folding node dn2 0.33 V under vdd
there, which left 0.09 V across the top cascode against a VDSAT of 0.11 V.
The cascode ran in triode: gain 57.3 dB at ff_hot, phase margin 47 degrees at
ff_hot and a gm deviation of 23 % near VDD - 0.1 V.

Fix: the pcas resistor shortened from 88 um to 61.6 um (0.7 times the drop),
with the clamp mirror's bypass diode widened to 28/4 um to re-centre gm
against common mode. Phase margin is now 58.3 degrees or more, gm deviation
12.4 % or less and the gain 63.2 dB at ff_hot, 83 to 87 dB elsewhere.

The gain row is still missed at ff_hot. Three attempts were recorded, each on
a scratch copy with openloop and gm at the five corners:

1. pcas drop 0.7 times (kept): 57.3 to 63.2 dB at ff_hot.
2. Mirror devices 320/1 um in place of 160/1 um, with the pcas drop 0.57 or
   0.45 times: 70.4 or 74.7 dB at ff_hot, but the gain at ss_cold fell to
   81.9 or 79.5 dB, the gm deviation at ff_hot rose to 15.5 or 22.8 % and UGB
   at ss_cold fell to 5.0 or 4.8 MHz.
3. Mirror devices at the output PMOS's current density (60/1 um, or 120/2 um)
   so that gmir tracks gp: 59.0 to 66.6 dB at ff_hot, and 76 to 80 dB at the
   other corners.

The drop a PTAT resistor can give is too large at 125 C for the gain and too
small at -40 C for the mirror. A pcas generator whose drop follows the output
PMOS's VSG over temperature and process is the likely next step.

Figures come from `signoff sim signoff/alpbuf.toml openloop gm` on the
schematic at the five corners, and from whole-buffer operating points at
ff_hot, made while designing; the kept state was then confirmed by a full
`signoff run` on the schematic.

No further attempt was made at the gain row while the corners and offset
were closed. The changes made for offset, stack headroom and compensation
(top mirror 320/2 um, 48 uA sinks, 6 uA class-AB stacks with a wider XMA, a
wider output NMOS) moved the mid-supply gain as follows.

========== ================================ ==================================
Corner     Before (CI run of 562c5ca,       After (`signoff sim ... openloop`,
           schematic)                       84b65cd, extracted input stage)
========== ================================ ==================================
tt         86.6 dB                          88.6 dB
ss_cold    83.1 dB                          84.4 dB
ss_hot     83.5 dB                          86.3 dB
ff_cold    86.3 dB                          87.5 dB
ff_hot     63.2 dB                          72.9 dB
========== ================================ ==================================

Three further attempts were made with a pcas generator that tracks the top
cascodes' own VSG (a replica diode XMG7 at the cascodes' current density and
source-bulk voltage, over a PTAT drop on XR3), each on a scratch copy with
`signoff sim signoff/alpbuf.toml` at the five corners and the extracted input
stage. None was kept, so the circuit is unchanged.

========================= ========== ============= ============= ==================================
Attempt                   ff_hot     ss_cold UGB   Worst PM      Rows broken
                          gain (dB)  (MHz)         (deg)
========================= ========== ============= ============= ==================================
4. Replica XMG7 9/0.5 um, 76.9       4.87          58.3          gain at ss_cold (79.0 dB), gm
   XR3 76 um                                                     19.4 % at ff_hot
5. Replica, XM7/XM8       81.5       4.90          54.3          phase margin (ff_hot, 0.1 V),
   640/1 um                                                      gm 21.2 % at ff_hot
6. Replica, XM7/XM8       80.3       4.87          56.0          gm 19.9 % at ff_hot, UGB below
   480/0.75 um                                                   4.89 MHz, 1 us ramp peak 363 mV
                                                                 at ss_cold on a 100 us ramp
========================= ========== ============= ============= ==================================

The gain row is out of reach in this topology at this power. At ff_hot and
mid-supply the output PMOS carries 397 uA at a VSG of 0.447 V, and that
0.447 V is the whole budget for VSD of the top mirror XM6 and of the cascode
XM8. Today XM8 has 0.125 V against a VDSAT of 0.112 V (gm/gds 7.8), and the
resistance looking up from gp is about 0.32 MOhm where 80 dB needs about
0.87 MOhm. An ideal pcas source swept in an operating-point deck of the ff_hot
netlist gives at most 77.1 dB with today's sizes, with both devices at the
edge of triode, whatever generator sets it. Larger cascodes reach 80 dB only
by adding gate capacitance at dn2, which costs the phase margin, and every
pcas that takes XM8 out of triode raises the gm deviation at ff_hot, because
the gm bench measures current into folding nodes whose swing then changes
(dn2 moves 9.2 times vd instead of 19.6, dp2 66 times instead of 32). The
present 10.95 % at ff_hot holds only because XM8 runs at the edge of triode.
The best figures are 72.9 dB as designed and about 77 dB with any pcas
generator at today's sizes.

Regulated top cascodes
----------------------

The top cascodes XM7 and XM8 were then made regulated cascodes, each with an
auxiliary amplifier that holds its folding node at a fixed drop under vdd: a
pfet_01v8 common-gate input with its source on the folding node and its gate
on an hvt reference diode, an NMOS mirror and a pbias load. Five attempts were
made. None was kept, so the circuit is unchanged.

The table gives each attempt's worst figures over the corners run.

========================== ========== ========= =========== ================================
Attempt                    ff_hot     Worst PM  Noise at    Rows broken
                           gain (dB)  (deg)     1 kHz
                                                (nV/rtHz)
========================== ========== ========= =========== ================================
1. Regulation crossing     92.4       49.4      not run     phase margin (ff_hot, 0.1 V)
   near 9.6 MHz
2. Regulation crossing     not run    not run   not run     unstable at ss_cold, where the
   40 to 48 MHz                                             local loop meets the pole pair
3. Slow regulation, gates  92.6       60.2      54.6 to     noise (80.3 at ff_cold), gm
   fed through 200 kOhm                         80.3        deviation 10.6 to 28.7 %
   with 2 pF to pcas
4. As 3, mirrors degen-    92.5       59.9      38.2 to     gm deviation 11.2 to 28.4 %
   erated by 500 kOhm,                          45.1
   4/8 um loads
5. As 4, NMOS tail mirror  91.2       61.3      not run     gm deviation 16.6 % at ff_hot,
   3/3 units, 20/4 um lvt                                   a one-point dip at ss_hot
   bypass diode
========================== ========== ========= =========== ================================

As designed, the worst phase margin is 58.2 deg and the noise 36.6 to
44.6 nV/rtHz.

Attempt 3 met the gain row at every corner (92.6 to 117.5 dB), with follow,
stability and startup met and the phase margin 2 degrees better than as
designed. Two rows broke. The amplifiers' flicker noise reaches the folding
node inside the regulation bandwidth and is converted to current by the top
mirror's output conductance (XM6 runs 0.15 V under vdd, near its VDSAT), so
the NMOS mirrors of the amplifiers alone added 23 nV/rtHz each at tt.
Degenerating the mirrors and lengthening the loads (attempt 4) brought the
noise back to within 5 nV/rtHz of the design at every corner. The gm
deviation does not come back. With the folding nodes held, the gm bench sees
the NMOS pair's transconductance with its drains fixed, 7 to 15 % above what
it saw before, and the clamp mirror's shaping no longer fits. Re-shaping the
NMOS tail mirror (attempt 5) flattens the two ranges to within 8 % of each
other at every corner (gm deviation 6.6 to 8.8 % at tt, ss_cold and ff_cold),
but at ff_hot the PMOS pair's gm at 0.1 V falls to 0.44 mS against 0.53 mS at
mid-supply, because the bottom folding node now swings further when the top
is held, and the PMOS pair is near triode there.

Two more attempts followed the other changes of the same design pass (the
bias resistors in n+ diffusion, the clamp-mirror bypass, and the bleed sources
with the shared compensation, which together take the gain margin to 10 dB
and cost about 10 dB of gain at every corner, 64.8 dB at ff_hot).

6. Both folding stages regulated, with amplifiers of the same kind on the
   bottom cascodes XM11 and XM12 (NMOS common-gate inputs on ncas, lvt PMOS
   mirrors). The gm deviation came back to 6.8 to 11.1 % with the input
   stage as it stood, because both pairs are then seen with fixed drains,
   but the worst gain margin per corner fell from 4.1 to 5.5 dB to 3.4 to
   4.7 dB and the phase margin to 52.8 deg at ff_cold. Without 5 MOhm ties
   from the amplifier outputs to pcas and ncas the operating point
   converged to a dead state at some input levels, and with them the gm
   bench at ff_cold did not converge at all (scratch runs on the design of
   attempt 3, ideal tie resistors).
7. Top regulation alone on the merged design, with the reference re-sized
   (XQR 1.75/2 um, inputs 4/4 um) so that XM6, XM8 and the bleed sources all
   keep some VDS above VDSAT at every corner. Gain 92.7 to 102 dB at tt, ss_cold
   and ff_cold but 79.7 dB at ss_hot and 77.3 dB at ff_hot, where the bottom
   sinks now sit at the edge of triode (VDS 5 to 10 mV above VDSAT), the gain
   margin 9.48 dB at tt (1.7 V, the NMOS range lost about 1.1 dB), and the
   operating point of the gm bench converged to a dead state at one input
   level at ss_cold. Larger coupling to pcas (8 pF) did not restore the
   margin.

The analysis left for the gain row: a regulated top holds the gain where
the top is the limit, and the noise can be held by degenerated amplifier
mirrors. Once the bleed sources raise the cascode and sink currents, the
headroom at ff_hot is gone on both sides: 0.40 V of output PMOS VSG must hold
the top mirror, the bleed source and the top cascode, and the bottom sinks sit
at the edge of triode. The row needs either less current in the folding
stage at 125 C, which costs the gain margin, or an output PMOS with more VSG,
which the class-AB stack cannot take at 1.62 V and -40 C. The regulated
cascodes also make the DC operating point hard for ngspice to find, so a
design that keeps them needs a defined start-up path for the amplifiers. The
best figures are 72.9 dB at ff_hot before this design pass, 92.6 dB with
regulated top cascodes that break the gm row (attempt 3), and 64.8 dB as now
designed.

Attempts 1 and 3 come from `signoff sim signoff/alpbuf.toml` at the corners
named, with the extracted input stage. Attempts 2 and 4 to 7 come from ngspice
runs of the decks that signoff wrote for those runs, with the summing block
(and, for attempt 5, the input-stage schematic from circuits/gen_input.py)
swapped in, made while designing. Those runs did not load signoff's ngspice
settings (ngbehavior=hsa among them), which moved figures by up to 9 % at
ss_cold in a comparison made on the same design, so they compare attempts
with each other and are not sign-off figures.
