NMOS-to-PMOS current ratio must rise with temperature
=====================================================

The PMOS pair's gm/Id barely moves with temperature (18.7 at -40 C, 16.8 at
125 C) while the NMOS pair's falls roughly as 1/T, so a fixed clamp-mirror
ratio leaves the gm deviation large at one end of the temperature range.

Fix: an nfet_01v8_lvt bypass diode on the clamp node takes a share of the
clamp current that shrinks as temperature rises. With 24/4 um the
NMOS-to-PMOS current ratio went from about 0.62 cold to 0.88 hot. The cost is
gm at mid-supply at ss_cold (0.37 mS), which lowers the UGB there.

Later, once the top folding cascodes got back their headroom, gm at
mid-supply rose by about 4 % and the deviation reached 17 % at tt. A 28/4 um
diode centres it again (8.7 to 12.4 % over the five corners); 30/4 um gave
10.4 % but cut gm at mid-supply by a further 4 to 5 %, and 36/4 um tipped the
deviation the other way (27 % at ss_cold).

Figures come from device runs and from `signoff sim signoff/alpbuf.toml gm` on the schematic at the five corners.
