Gain margin of 4 to 6 dB over the NMOS pair's range
====================================================

With 3.9 pF on sn2, 0.6 pF on dn2 and 5.4 pF on dp2, the loop gain over the
NMOS pair's range flattened above the UGB and crossed -180 degrees only 4 to
6 dB under 0 dB at every corner (4.10 dB at ff_hot, 1.6 V). At ss_cold it
came back above 0 dB near 45 MHz for inputs of 0.9 to 1.4 V, while the phase
margin at the first crossing read 80 degrees.

Cause: above the zero that each compensation capacitor makes with the
conductance taking its current, the loop gain flattens near the ratio of the
input Gm to that conductance. A split-node capacitor returns through its own
pair's drain half and follows the pair's range, but the NMOS pair's current
enters dn2, where only 0.6 pF sat, and the top cascodes carried 40 to 60 uA,
about twice Gm in conductance. The top mirror gate gmir also puts a lag pole
near 8 to 10 MHz in that range, which the lead of the shelf had hidden.

Fix: bleed sources XM13 and XM14 (320/2 um with 1.5 kOhm) add 45 uA at tt to
each top cascode without passing through XM5 and XM6, the bottom sinks grow
to 272/4 um to carry it, and the compensation is shared as 2 pF on sn2, 3 pF
on dn2, 0.5 pF on sp2 and 5.5 pF on dp2. The worst gain margin is now 10.35 dB
(tt, 1.7 V) and the loop gain stays 6.2 dB or more under 0 dB above twice the
UGB, with 58.4 degrees of phase margin or more.

The bleed has a price. Every extra microampere of cascode current also flows
through the floating class-AB control, so the output pair's quiescent current
falls by about a fifth at mid-supply, and the bleed raises the top cascodes'
VSG, so the top mirror loses drain voltage. The gain fell by about 10 dB at
every corner (64.6 dB at ff_hot), and the sink and bleed resistors had to be
widened to 5.64 um to keep the offset row (-5.05 mV). A first candidate with
2.5 pF on sn2 and 3.2 pF on dn2 stopped the openloop bench at ss_cold,
because its pole pair lay above the 12 times UGB to which the fit looks, so
2 pF and 3 pF were kept.

Figures come from `signoff run signoff/alpbuf.toml` on the design with the
n+ diffusion bias and the bleed sources (extracted input stage), and the
candidates from `signoff sim signoff/alpbuf.toml openloop` at tt, ss_cold and
ff_hot, made while designing.
