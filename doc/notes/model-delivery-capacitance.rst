Settling record stopped by a negative delivery capacitance
==========================================================

After the bleed sources and the shared compensation, `make settling` stopped
at the first step at tt. ngspice reported the time step too small 0.46 us
after the setpoint edge, with out alternating in sign from one time point
to the next.

Cause: the model card fits what each folding node delivers to the output
gates beyond its conductive current as a capacitance, by least squares over
1 to 30 MHz. For the bottom folding node it came out at -0.97 pF. The term
enters the gate equations as a derivative of the folding node's voltage, so a
negative value makes the model's capacitance matrix indefinite. The loop gain
in the AC model bench is unaffected, but the transient rings at the time step.
A step deck with that one value set to zero ran to the end.

Fix: the folding nodes' delivery capacitances cxt and cxb are held at zero or
above (folding_delivery in the model code). The model bench then agrees with
the transistors' UGB within 1.9 to 3.6 % at the five corners (3.7 % before),
its phase margin is 57.3 deg or more, and the settling record runs at every
corner, 2.1 us worst at ff_hot.

Figures come from `signoff sim signoff/alpbuf.toml model` at the five corners
and from `make settling` on the design of f5deb75, and the step deck from
ngspice runs of the deck that `make settling` wrote, made while designing.
