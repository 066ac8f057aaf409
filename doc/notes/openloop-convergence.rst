Loop-break operating point lost at ff_cold
==========================================

With the loop broken by 1 GH and 1 F, the operating point at 1.5 V common mode
and ff_cold failed gmin and source stepping, fell back to a transient operating
point and gave a loop gain below one at 1 Hz.

Fix: the openloop and gm benches inject the AC signal with a 0 V source in
series between out and inn. The loop stays closed at DC, so each operating
point is the follower's own, and the gain is still -v(out)/v(inn) because inn
drives only gates.

Seen in `signoff sim signoff/alpbuf.toml openloop --corner ff_cold` on the schematic.
