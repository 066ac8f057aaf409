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
