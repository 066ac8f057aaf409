NMOS-to-PMOS current ratio must rise with temperature
=====================================================

The PMOS pair's gm/Id barely moves with temperature (18.7 at -40 C, 16.8 at
125 C) while the NMOS pair's falls roughly as 1/T, so a fixed clamp-mirror
ratio leaves the gm deviation large at one end of the temperature range.

Fix: an nfet_01v8_lvt bypass diode (24/4 um) on the clamp node takes a share
of the clamp current that shrinks as temperature rises. The NMOS-to-PMOS
current ratio now goes from about 0.62 cold to 0.88 hot. The cost is gm at
mid-supply at ss_cold (0.37 mS), which lowers the UGB there.

Figures come from device runs and from `signoff sim signoff/alpbuf.toml gm` on the schematic at the five corners.
