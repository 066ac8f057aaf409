Class-AB stacks cannot run at IC 0.1 with equal-length loops
============================================================

A translinear loop only holds its current over corners when every device in it
has the same length. With equal lengths and the reference stacks at IC 0.1,
the control and output devices must sit in deep weak inversion, and even
400 um control devices left the quiescent current at 130 uA. Mixed lengths
reached IC 0.05 to 0.13 but lost tracking (an idle device fell to 0 at a
rail).

Fix: equal lengths in each loop (PMOS 0.35 um, NMOS 0.5 um) with the stacks
in moderate inversion (IC 0.4 to 2.9). The IC budget is not met.

Figures come from block-level runs of the output-stage schematic at the five corners, made while designing.
