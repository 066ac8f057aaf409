Second zero-current state in the cascode generators
===================================================

The pcas sink was first biased from nbias, while the nbias generator stack
needs pcas to conduct. Both could stay off together, a zero-current state
that the core's start-up does not reach.

Fix: the pcas sink mirrors the core's own NMOS diode node, which the start-up
always brings up.

Found in block-level supply-ramp transients of the bias schematic made while designing.
