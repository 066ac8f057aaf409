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

Gain margin, Gm over corners and UGB over common mode
------------------------------------------------------

The design review that followed added three targets for the loop: a gain
margin of 11 dB (10 dB locked) with the loop gain under -6 dB above twice the
UGB, Gm at mid-supply within 1.4 times over the corners, and UGB within 1.3
times over common mode at each corner, 8.5 MHz in each pair's range and at
the hand-over.

Gm over the corners is now held by the bias core. Its resistor and the
cascode generators' resistors are in n+ diffusion, so the unit current rises
with temperature as the pairs' gm/Id falls, and the clamp mirror's bypass is
an lvt device of 17/2 um beside an nfet_01v8 of 11/0.75 um (note on the input
Gm spread over corners). Gm at mid-supply runs from 0.481 mS (ss_cold) to
0.519 mS (tt), 1.08 times, against 1.59 before.

The gain margin is held by two changes. Bleed sources XM13 and XM14 (320/2
um, 1.5 kOhm) add 45 uA at tt to each top cascode without passing through
the top mirror, and the bottom sinks grow to 272/4 um to carry it. The
compensation is shared as 2 pF on sn2, 3 pF on dn2, 0.5 pF on sp2 and 5.5 pF
on dp2, so that the NMOS range's own folding node carries a real share. The
attempts, each from `signoff sim signoff/alpbuf.toml` at the corners named
with the extracted input stage unless marked as scratch, are listed below.

================================ ========= ========= ============ =========================
Attempt                          Worst GM  Worst PM  UGB (MHz)    Result
                                 (dB)      (deg)
================================ ========= ========= ============ =========================
5. 56 uA more sink current, no   9.3       49.3      5.0 to 11.8  rejected, the extra
   bleed, caps 1.2/0.5/3.25/4.2                                   current passes the top
   pF (tt, ss_cold, ff_hot)                                       mirror; 67 dB at ff_hot
6. Bleed 2 x 37 uA, caps         10.4      59.1      4.6 to 10.2  rejected, the pole-pair
   2.5/0.5/3.2/5.5 pF (tt,                                        fit found no pair under
   ss_cold, ff_hot)                                               12 x UGB at ss_cold
7. As 6 with 2/0.5/3/5.5 pF,     10.20     58.1      4.30 to      kept
   five corners                                      10.20
8. As 7 with the n+ diffusion    10.35     58.4      5.76 to      kept, the design as
   bias and the new bypass,                          8.85         it stands
   five corners (`signoff run`)
9. As 8, all four capacitors at  8.9       51.0      7.0 to 10.7  rejected, phase and gain
   0.8 times (scratch)                                            margin
10. As 8, all four capacitors    7.4       42.5      8.45 to      rejected, phase and gain
    at 0.65 times (scratch)                          12.6         margin
================================ ========= ========= ============ =========================

With Gm flat over the corners, UGB now spreads 1.14 to 1.26 times over
common mode at ss_cold, ss_hot, ff_cold and ff_hot and 1.44 times at tt,
where the hand-over near 0.6 V dips to 5.76 MHz. The dip follows the
floating current source XMA1 and XMB1, whose NMOS device turns on there and
leaves nfl at high impedance for a moment. The worst figures per corner are
5.76 MHz (tt), 6.02 (ss_cold), 6.19 (ss_hot), 7.28 (ff_cold) and 7.05 MHz
(ff_hot). The capacitor scan shows the trade left: 8 MHz everywhere needs
about two thirds of today's compensation, and the pole pair then leaves 42
to 51 degrees of phase margin. The bleed current that buys the gain margin
also lowers the output pair's quiescent current through the class-AB
control, by about a fifth at mid-supply and a third at 0.1 V, which holds the
pole pair at 37 to 86 MHz. The ugb row therefore stays in pending. The
next step is more output current for the same stack budget, which the
class-AB stack cannot give at 1.62 V and -40 C with today's bias (pending
entry on the stack headroom).

Attempt 8 is the run of `signoff run signoff/alpbuf.toml` on the merged
design, and attempts 9 and 10 are ngspice runs of its decks with signoff's
own settings and the capacitors changed, made while designing.
