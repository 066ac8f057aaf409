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
