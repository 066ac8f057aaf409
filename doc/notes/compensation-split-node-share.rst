Split nodes carried almost none of the compensation
===================================================

The first cut put 0.2 pF on each split node against 3.9 pF on each folding
node, so moving a split-node capacitor to the other device of its pair
changed the worst phase margin by 0.5 degree and the planted fault could not
fail.

A split node passes the current injected into it to the pair's differential
output in the share k/(k + 1). The share bench, which injects at sn2 and sp2
of the input stage alone with its drains held at the buffer's folding-node
voltages, gives 0.56 at tt and 0.60 at ss_cold for the NMOS pair at
cm_fraction 0.75, and 0.996 and 0.995 for the PMOS pair, whose short drain
half makes k large, at cm_fraction 0 (`signoff sim signoff/alpbuf.toml share
--at cm_fraction=0,0.75`, extracted input stage). A cut-off pair's share
reads 0.05 to 0.24 there only because the bench forces the injection.

Fix: 3.9 pF on sn2, so the NMOS split node carries about a quarter of the
effective compensation in the NMOS range. With the capacitor taken out, UGB
at tt rises from 7.05 to 10.3 MHz over the range to 9.03 to 14.3 MHz, and at
ss_cold from 4.89 to 7.45 MHz to 5.73 to 8.03 MHz, which puts 28 % of the
compensation on sn2 at the top of the NMOS range (openloop at tt and
ss_cold, extracted input stage, 84b65cd, with and without XCsn). sp2 carries
0.5 pF, kept small because with the PMOS pair off it drives the well's
vertical PNP, whose substrate current no bench of the project gives.

The planted fault that moves sn2's capacitor to the inn-side device of the
pair now takes the worst phase margin to 32 degrees at ff_hot (openloop at
five corners on a patched copy), and fails the phase_margin row.
