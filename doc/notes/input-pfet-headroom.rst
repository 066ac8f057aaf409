An lvt PMOS pair with its well at vdd had no headroom at low common mode
========================================================================

A pfet_01v8_lvt pair with the well tied to vdd avoids the forward-biased
well, but its tail sits only 0.2 to 0.33 V above the input while the bottom
folding nodes sit at 0.31 to 0.45 V, so gm fell to near zero at 0.1 V at the
hot corners.

Fix: none taken; the pfet_01v8 pair with a forward-biased well stays, as the
specification names it.

Seen in `signoff sim signoff/alpbuf.toml gm` on a schematic variant at the hot corners, made while designing.
