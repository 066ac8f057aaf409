Offset led by the top mirror
============================

The untrimmed offset was 7.2 mV at 3 sigma at ss_cold and mid-supply, with a
random sigma of 2.4 to 2.6 mV in the NMOS range and 0.8 mV at 0.1 V. The top
mirror carries the NMOS pair's current plus the folding branch, about 1.8
times the input Gm in transconductance at tt and 2.5 times at ss_cold. A
scratch run with the mirror four times larger in area (320/2 um) cut sigma to
1.6 mV, which puts about 2.4 mV of the 2.65 mV on the mirror and 1.0 mV on
everything else. Four times the area of the sinks changed nothing.

Fix: XM5 and XM6 are 320/2 um, at the same current density, so their
saturation voltage and the headroom under gp do not change. Its larger gate
capacitance moves the mirror pole down and cost 5 to 8 degrees of phase
margin, which the new compensation split took back. The sinks went from 40 to
48 uA rather than the 56 uA that the supply-budget review asked for, because
every extra microamp of sink also flows in the top mirror in the NMOS range
and raised sigma to 1.6 mV at ss_cold.

The offset row now reads -4.10 mV at ff_hot and VDD - 0.1 V, with sigma 1.24
mV or less at all nine points (`signoff sim signoff/alpbuf.toml offset`,
extracted input stage, 84b65cd). The decomposition comes from 30-sample
scratch runs at ss_cold and mid-supply on the schematic.

XM5 and XM6 were later halved in area to 226/1.41 um at the same W/L, for the
phase margin at the low MIM corner (note on the phase margin at the low MIM
corner), and the offset row then read -5.23 mV.
