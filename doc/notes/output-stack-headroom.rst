vabp stack too tall at 1.62 V and -40 C
=======================================

The vabp reference stack holds two lvt VSG, which track the output PMOS and
the PMOS control device, over its nbias current source. At ss_cold it left
117 mV across that source (power bench, stack_p_mv), under the 150 mV that
keeps it saturated.

The stack can only be as low as VSG(XMP) + VSG(XMA) at the quiescent
current. A narrower output PMOS would give the top folding stage headroom at
ff_hot but makes the stack taller, and tying XMA and XP2 to their own
sources removed the body effect (207 mV) but let the loop ring at 50 MHz
(69 % overshoot at ff_hot), so neither was kept.

Fix: XMA and its copy XMA1 are four times wider (268/0.5 um) and XP2 with
them, so XMA runs at a quarter of the current density and its VSG falls by
about 40 mV. The stacks carry 6 uA. The stack now leaves 160 mV at ss_cold
(`signoff sim signoff/alpbuf.toml power --corner ss_cold`, extracted input
stage, 84b65cd), and the wider XMA cost about 2 degrees of phase margin at
ff_hot.
