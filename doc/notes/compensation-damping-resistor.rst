Damping resistors in the compensation branches started a limit cycle
====================================================================

A res_high_po resistor of about 2 kOhm in series with each folding-node
capacitor raised the phase margin in the openloop bench to 57 degrees or more
at every corner. In the follow bench the first large setpoint step then
started a full-swing oscillation that never decayed (error 455 mV at tt,
3.2 mW in the power bench), and resistors down to about 0.7 kOhm did the same.
Small-signal margin said nothing about it.

Fix: the resistors were removed. Every compensation change is now checked
with the follow and step benches as well as openloop.

Figures come from `signoff run signoff/alpbuf.toml` and `signoff sim` of the openloop and follow benches on the schematic.
