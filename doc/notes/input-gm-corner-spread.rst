Input Gm spread over corners and the hand-over dip
==================================================

With the core resistor in res_high_po, gm at mid-supply ran from 0.34 mS at
ss_cold to 0.54 mS at ff_hot, a spread of 1.59. The resistor's process corner
gave 1.29 of it, and temperature the rest, because the PMOS pair's gm/Id
hardly moves with temperature.

The core resistor XR1 and the cascode-generator resistors XR2 and XR3 were
moved to res_generic_nd (n+ diffusion), whose temperature coefficient makes
the unit current rise with temperature (5.4 uA at ss_cold, 6.1 uA at tt,
7.0 uA at ff_hot). The spread fell to 1.09, but the gm deviation rose to
10.0 to 14.0 % at the five corners, because the clamp mirror had been
shaped for the old current:

- The lvt bypass diode (28/4 um) leaves weak inversion as the clamp current
  rises, so its share falls from about 70 % at 3 uA to 44 % at 60 uA at tt.
  The NMOS-to-clamp current ratio then rose from 0.43 to 0.75 across the
  hand-over, which dug a dip of 8 to 14 %.
- The ratio that balances the pairs is the PMOS pair's gm/I over the NMOS
  pair's: 0.60 cold, 0.66 at tt and 0.78 hot. The mirror gave 0.74 at tt,
  which put the PMOS range 9.5 % under mid-supply.
- At 125 C the NMOS pair lost 10 % of its gm near VDD - 0.1 V. The top
  folding nodes sat 0.30 V under VDD, and the pair's output resistance fell
  against the folding node's impedance.

Fix: the lvt bypass is now 17/2 um, and an nfet_01v8 bypass of 11/0.75 um
sits beside it. Its higher threshold gives it 2 to 8 % of the clamp current,
more at the top, so the total bypass share falls less over the hand-over. A
constant mirror ratio cannot follow the 0.60 to 0.78 that temperature asks
for. The pcas resistor XR3 went from 232 to 205 um, which raises the top
folding nodes by about 20 mV and leaves a drop of 0.10 V at -40 C to 0.19 V
at 125 C. The mirror's size is sensitive: a lvt bypass at L = 4 um moves the
cold PMOS range by 20 % between 28 and 36 um of width, and the predicted
deviation of the chosen pair stays within 9.4 % for a 4 % change in its lvt
width.

The gm bench now gives the figures below, from `signoff sim
signoff/alpbuf.toml gm openloop noise power startup` at the five corners
with the extracted input stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm at mid-supply (mS)
     - Deviation (%)
     - Gain (dB)
     - Worst UGB (MHz)
     - Worst phase margin (deg)
   * - tt
     - 0.504
     - 7.93
     - 86.5
     - 8.36
     - 61.3
   * - ss_cold
     - 0.473
     - 6.84
     - 83.3
     - 6.98
     - 71.1
   * - ss_hot
     - 0.472
     - 6.82
     - 84.3
     - 7.38
     - 62.9
   * - ff_cold
     - 0.489
     - 6.14
     - 85.0
     - 7.72
     - 59.4
   * - ff_hot
     - 0.485
     - 7.32
     - 75.2
     - 7.90
     - 57.8

The spread of gm at mid-supply is 1.07. Noise at 1 kHz is 35 to 46 nV/rtHz
and start-up 2.0 us or less. The higher bias current raises the quiescent
power at tt to 0.90 mW (0.81 mW before) and leaves 125 mV across the vabp
stack's current source at ss_cold, under the 150 mV budget. The offset row
reads -5.28 mV at 3 sigma (ff_hot, VDD - 0.1 V, `signoff sim
signoff/alpbuf.toml offset`), against -4.11 mV before. Its mean there,
-1.1 mV, is the same as before, and the sigma of 30 samples rose from 1.03
to 1.38 mV.

Figures come from isolated sweeps of the clamp mirror at the five corners,
from gm runs of the extracted input stage while designing, and from the run
named above.

The two bypasses were later replaced by one lvt bypass of 12.75/2 um beside
a mirror of equal diode and output units, because the high resistor corner
starved the NMOS pair at -40 C (note on the clamp mirror at the resistor
corners).
