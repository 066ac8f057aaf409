Unity-gain bandwidth too low at ss_cold for the phase margin at ff
==================================================================

The ugb row asks for 8 MHz at every corner and the phase_margin row for 55
degrees. UGB follows the input Gm over the effective compensation, so it
moves with the resistor corner (Gm near ln(K)/R), the MIM corner and
temperature together. At the same compensation, UGB at ff_hot ran 2.2 to 2.8
times that at ss_cold: Gm at mid-supply is 0.34 mS at ss_cold and 0.54 mS at
ff_hot, the MIM corners add 1.26 times, and the effective compensation
changes with common mode. A loop that keeps 55 degrees at ff_hot therefore
has to hold it at 18 to 23 MHz if it gives 8 MHz at ss_cold.

Cause: the loop has too little room above 15 MHz. The inner loop from out
through a compensation capacitor, its cascode and gp back to out forms a pole
pair at 35 to 60 MHz with damping of 0.11 to 0.8 (pair_mhz and
pair_damping of the openloop bench), and the input current that enters at
the same folding node as a capacitor adds a pole near gmc/Cc. Above the zero
at gmc/Cc the loop gain flattens to about Gm/gmc, so the gain margin is only
20 log(gmc/Gm), 4 to 10 dB with cascodes of 40 to 60 uA.

Attempts, each on a scratch copy of the circuits at 523e75b with 56 uA sinks,
openloop at the five corners on the schematic:

1. Both folding capacitors cut from 3.9 to 2.6 pF: 7.9 MHz at ss_cold, phase
   margin 34 degrees at ff_hot, 46 at ff_cold and 48 at tt, gain margin 5 dB.
2. Compensation moved to the bottom folding node (1.35 pF top, 3.5 pF
   bottom): 8.4 MHz at ss_cold, phase margin 32 degrees at ff_hot, 52 at
   ff_cold and 54 at tt, gain margin 4 dB.
3. More output current (class-AB stacks at 7 uA, power 0.76 mW at tt), an
   output PMOS of 64 um for headroom under gp at ff_hot, and 2.6 pF on each
   folding node: 7.8 MHz at ss_cold, 41 degrees at ff_hot.
4. Output PMOS of 48 um with 0.8 pF top and 3.9 pF bottom: 8.8 MHz at ss_cold
   and 25 degrees at ff_hot.

A random search over the capacitors, the cascode and sink sizes, the output
pair, the class-AB control and the stack current (about 65 points of the
same bench) found no point with more than 6 MHz at ss_cold and 55 degrees
everywhere. Making the bias core deeper in weak inversion, which should make
Gm less dependent on temperature, widened the spread instead (Gm at ff_hot
over ss_cold from 1.66 to 1.79), because the clamp mirror's bypass diode
shapes the NMOS pair's current with temperature for gm flatness.

Kept: the compensation now rests mostly on the bottom folding node (5.4 pF)
and the NMOS split node (3.9 pF), with 0.6 pF on the top folding node and
0.5 pF on the PMOS split node. Phase margin is 58.2 degrees or more and
overshoot 13.2 % or less, and UGB is 4.9 MHz at ss_cold and 13.6 MHz at
ff_hot (`signoff sim signoff/alpbuf.toml openloop` and `step`, extracted input
stage, 84b65cd). The ugb row stays in pending. Closing it needs a loop whose
non-dominant poles sit near 60 MHz with real damping, for example cascodes
with several times the present gm, or a bias whose Gm does not follow the
resistor corner.
