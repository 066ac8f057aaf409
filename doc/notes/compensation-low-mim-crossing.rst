Phase margin at the low MIM corner against slow devices
=======================================================

At the crossings that put the low resistor and MIM corners against ss
devices, the phase margin fell to 52.2 deg at 1.62 V and 125 C, 53.6 deg at
1.98 V and 125 C and 53.2 deg at 1.62 V and -40 C, against the 55 deg of the
specification. The gain margin read 8.57 to 9.86 dB at five such crossings.
The worst points lay in the PMOS pair's range, 0.1 to 0.5 V.

Cause: the low MIM corner shrinks all four compensation capacitors and the
low corner of the bias resistor raises the unit current, so Gm at mid-supply
is 0.61 mS against 0.48 to 0.52 mS at the five corners and the UGB rises to
8.9 to 11 MHz. The non-dominant poles do not move with the passives. The top
mirror's gate gmir lies in the path of half the signal current in both
pairs' ranges, and XM5 and XM6 at 320/2 um each, sized for their offset
share, put 1280 um2 of gate on it. With ss devices at 125 C that pole and
the pair behind it sit lowest.

Fix: XM5 and XM6 are 226/1.41 um. The W/L, and so the current density, VSG
and headroom under gp, are unchanged, and the gate area is halved. The top
folding node's capacitor XCfp went from 3 to 3.5 pF, which returns the gain
margin of the NMOS range at tt and keeps the worst UGB where it was. The
smaller mirror raises the random offset in the NMOS range, and the offset
row now reads -5.23 mV at ff_hot and VDD - 0.1 V. The input noise at 1 kHz
rose from 51.6 to 62.4 nV/rtHz at ff_hot with both changes of 622c5d0
(sign-off run), within the 80 nV/rtHz of the specification. The mirror's
flicker noise, which goes as one over its gate area, is the likely cause; no
run separated the contributions.

Attempts, each openloop at the corners named, with the input stage
extracted (scratch copies of 3347820 run by `signoff sim
crossings/alpbuf_crossings.toml openloop`). The crossing columns cover ss
at 1.62 V and 1.98 V and 125 C, ss at 1.62 V and 1.98 V and -40 C and tt at
1.98 V and 125 C, all with the low passives, and ff at 1.62 V and 125 C.

================================ ====== ====== ====== ====== ====== ======================
Attempt                          Five corners         Crossings     Result
-------------------------------- -------------------- ------------- ----------------------
\                                UGB    PM     GM     PM     GM
                                 (MHz)  (deg)  (dB)   (deg)  (dB)
================================ ====== ====== ====== ====== ====== ======================
Design of 3347820                5.76   58.4   10.35  52.2   8.57   the fault
1. XM5/XM6 226/1.41 um           6.01   63.5   10.00  56.4   8.52   phase margin met;
                                                                    gain margin at tt on
                                                                    its limit
2. XM5/XM6 160/2 um, lower gm/Id 6.03   57.4   9.16   54.3   7.96   rejected, VSG takes
                                                                    the top's headroom
3. XM5/XM6 226/2 um              5.30   58.0   9.78   53.0   8.20   rejected
4. As 1, XCfp 3.5 pF, XCfn 5 pF  6.00   62.1   10.20  55.7   8.63   rejected, two
   (tt, ff_cold, ff_hot and two                                     crossings only
   crossings)
5. As 1, XCsn 2.5 pF, XCfn 5 pF  6.17   61.4   9.69   54.1   8.21   rejected
   (same corners as 4)
6. As 1, XCfp 3.5 pF             5.74   63.8   10.50  57.6   8.95   kept
7. As 6, top cascodes 240/0.5 um 5.75   63.9   10.49  58.6   9.03   not kept; gain up 3 to
                                                                    4 dB except at ff_hot,
                                                                    margins unchanged
8. As 6, XCfp 4 pF (five corners 5.50   64.2   10.96  58.7   9.36   rejected, UGB down
   and four crossings)                                              4.5 % at tt
9. As 6, XCsn 2.5 pF (same)      5.63   64.0   10.46  57.4   8.94   rejected
================================ ====== ====== ====== ====== ====== ======================

A narrower bleed unit (33.3/2 um over 37.5 um of resistor) on attempt 6
moved no figure by more than 0.1 dB or 0.2 deg. Attempt 6 together with the
clamp-mirror change of the note on the clamp mirror at the resistor corners
gives 5.80 MHz, 63.2 deg and 10.54 dB at the five corners and 57.6 deg and
9.23 dB at the crossings (scratch run of 622c5d0).

The gain margin at the crossings is what remains. It is set by the ratio of
the frequency where the phase reaches -180 deg, near 25 to 31 MHz, to the
UGB, and the low MIM corner raises the UGB by the full 1.26 of the MIM spread
over the locked ss corner. Holding 10 dB there would take about 5 pF on the
top folding node, which lowers the UGB at tt by more than a tenth. The misses
stand in signoff/pending under crossings_missed_rows.

The smaller mirror also weakens the split-node fault. On the transistors it
now takes the phase margin to 54.7 deg at ff_cold, and the model to 53.9 deg,
both still under the 55 deg of the row.
