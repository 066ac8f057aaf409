Equal-half PMOS pair lost half its gm inside the buffer
=======================================================

With two equal halves in weak inversion, the PMOS pair's output conductance
was about 1.8 uS per side. In the gm bench the bottom folding nodes swing
about 100 times the input at 0.1 V common mode, because the cascode above
them carries only about 10 uA into the high-impedance gn node, and that swing
times the output conductance cancelled about half of the pair's 0.38 mS. The
gm bench read 0.196 mS at 0.1 V against 0.515 mS at mid-supply at tt.

Fix: each PMOS device is a self-cascode, a 600/1 um source half under a
600/0.15 um drain half, and the PMOS tail is 21 fingers (52 uA at tt) because
the kit's PMOS gives about 17 gm/Id against 25 for the NMOS pair. The gm bench
now reads 12.6 to 14.3 percent of deviation at four corners and 23 percent at
ff_hot (signoff run, schematic).

Figures come from `signoff sim signoff/alpbuf.toml gm` and .ac probes on the schematic.
