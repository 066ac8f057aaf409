Summing-stage sources dominated the noise
=========================================

The first cut's bottom sinks (nfet_01v8 56/2 um) and top mirror (pfet_01v8
80/1 um) gave 195 nV/rtHz at 1 kHz, 78 percent of it flicker noise from the
two sinks, while the input pairs gave 6 nV/rtHz.

Fix: sinks of L = 4 um with about 3.5 kOhm of source degeneration, biased by a
slice of themselves, and an lvt mirror. The noise bench now reads 50 to
60 nV/rtHz at 1 kHz over the corners (signoff run, schematic).

The first figure comes from `signoff sim signoff/alpbuf.toml noise --corner tt` on the first-cut schematic.
