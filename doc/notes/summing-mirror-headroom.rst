Summing mirror left no room for the stack below it
==================================================

The low-voltage cascode mirror takes its gate from the top of the floating
current source. With pfet_01v8 mirror devices that node sits about 1.14 V
below VDD (0.66 V at 1.8 V, near 0.35 V at ss, 1.62 V), too low for the
floating source, the cascode and the sink underneath. The left branch
collapsed, a sink went into triode and the loop railed. Source degeneration
of the mirror made it worse.

Fix: pfet_01v8_lvt mirror devices without degeneration, which lift the node
to about 1.2 V at tt.

Figures come from whole-buffer operating points of the schematic at tt, made while designing.
