Clamp mirror at the resistor corners
====================================

At the crossing with ff devices, 1.62 V, -40 C and the high resistor and MIM
corners, the gm deviation read 15.2 % against the 15 % of the specification,
and 12.1 % at 1.98 V. The PMOS pair's gm at 0.1 V stood that far above the
NMOS pair's at mid-supply.

Cause: the NMOS tail is the clamp current through the clamp mirror, whose
diode had three units against four output units, with an lvt bypass of
17/2 um and an nfet_01v8 bypass of 11/0.75 um beside it. The bypasses took
45 to 57 % of the clamp current at -40 C, and the lvt bypass, which runs
nearer strong inversion than the mirror at the same gate voltage, takes a
share that falls as the current rises. The high corner of the bias resistor
lowers the unit current by about 1.3 times, so the mirror ratio fell from
0.55 to 0.50 at ff and -40 C while the ratio that balances the pairs (the
PMOS pair's gm/Id over the NMOS pair's) stayed near 0.59. A DC scan of the
mirror alone gave 0.43 at 25 uA and 0.58 at 65 uA at ff, -40 C.

Fix: four diode and four output units of the same size, and one lvt bypass
of 12.75/2 um. The bypass then takes 41 to 45 % of the clamp current cold and
about a quarter hot, so the ratio still rises with temperature as the NMOS
pair's gm/Id falls, but rises only 6.5 % from 43 to 57 uA at ff, -40 C,
against 9 % before. The drawn stage grows to 223 by 278 um.

Candidates, gm bench on scratch copies with the input stage from its
schematic, deviation in % at the five corners and at four crossings (ff at
1.62 V and 1.98 V and -40 C with the high passives, ss at 1.98 V and -40 C
and at 1.98 V and 125 C with the low passives), and the spread of gm at
mid-supply over the five corners:

========================= ==== ======= ====== ======= ====== ===== ===== ===== ===== ======
Clamp mirror              tt   ss_cold ss_hot ff_cold ff_hot ff    ff    ss    ss    Spread
                                                             1.62  1.98  cold  hot
========================= ==== ======= ====== ======= ====== ===== ===== ===== ===== ======
3:4, 17/2 and 11/0.75     8.03 7.22    4.75   6.78    2.78   15.11 12.09 9.63  8.38  1.074
4:4, 22/4                 6.73 6.97    2.69   6.43    3.26   9.75  7.04  8.97  4.93  1.098
3:3, 17/4 and 6/0.75      5.52 7.13    4.36   6.36    6.78   7.58  5.29  8.63  4.81  1.148
3:3, 11/2                 6.08 6.80    2.70   5.35    3.39   8.77  6.28  8.35  4.92  1.093
4:4, 11/2 and 11/0.75     4.56 6.44    2.80   4.80    5.87   5.75  3.99  7.60  4.86  1.137
4:4, 12.75/2 (kept)       6.39 6.88    2.74   5.31    2.73   7.90  5.48  8.50  4.98  1.085
4:4, 13/2                 5.97 6.45    2.73   4.89    2.72   8.98  6.52  8.06  4.97  1.080
========================= ==== ======= ====== ======= ====== ===== ===== ===== ===== ======

The flattest candidates spread gm at mid-supply by more than 1.1 over the
corners, because the PMOS pair's gm at 0.1 V alone spreads 1.12, so a
perfect balance at every corner would cost the Gm budget. Each micrometre of
bypass width moves the deviations by about 5 points.

With the stage drawn and extracted, the kept mirror gives 6.4 % at tt, 6.4 %
at ss_cold, 2.8 % at ss_hot, 5.2 % at ff_cold and 2.8 % at ff_hot, and 8.0 %
and 5.5 % at the two ff crossings (scratch runs of the gm bench on the
layout, then `signoff run signoff/alpbuf_input.toml`, SIGNOFF PASS with
6.37 % worst).
