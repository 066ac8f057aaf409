Class-AB control current moves with common mode
===============================================

The bottom sources carry I_T/2 + 15 uA, so the current through the floating
class-AB control is 15 uA where the PMOS pair conducts and 35 uA where the
NMOS pair does. The control devices, sized for 15 uA, starved the output pair
at mid-supply.

Fix: the control devices and their copy in the summing stage are sized for
35 uA, the value over most of the range. The output pair's quiescent current
then rises where the PMOS pair conducts (about 300 uA at 0.3 V), which the
power bench measures at 0.1 V.

Figures come from whole-buffer operating points of the schematic at tt, made while designing.
