Start-up latched a wrong state at ss_cold
=========================================

The first start-up device injected current from pbias into the core's NMOS
diode node. At ss, 1.62 V and -40 C this held pbias near that node (about
0.53 V), so the node stayed too low for the device that turns the start-up
off, and the core settled in a false state.

Fix: the kick device pulls pbias to vss instead, so it only ever turns the
PMOS mirror on. The start-up then releases at every corner (startup bench).

Found in a block-level supply-ramp transient of the bias schematic at ss_cold, made while designing.
