Output rose toward vdd while the bias started
=============================================

The summing stage holds gp at vdd from the start of the supply ramp until
nsink, the gate line of the bottom sinks, is up. XMH (pfet_01v8, 4/0.5 um)
pulls gp to vdd while hold is low. Two inverters drive hold from nsink. The
first is a pull-up of two 0.42/8 um pfet_01v8_lvt in series against a 2/4 um
nfet_01v8 sense, all gated by nsink. The second is a 1/0.5 um pair with an
lvt NMOS. Hold falls below VDD/2 once nsink passes 0.54 to 0.67 V over the
five corners, and nsink settles at 0.785 to 0.808 V once started. The lvt
devices bring hold low from VDD of about 0.6 V, which matters at ff_hot,
where gp lags vdd early in the ramp.

Cause
-----

The two sinks' gates charge from one pbias unit (5 uA), so nsink needs about
1 us after the core starts. Until then the floating source and the top mirror
carry nothing and gmir sits near vdd, while the NMOS input pair, whose tail
starts with pbias, pulls gp down through XM8. The output PMOS then drove out
to 1.6 to 1.85 V, and the supply drew about 1 mA. At ff_hot gp also lags vdd
during the ramp itself, and out had already reached 1.24 V at VDD = 1.59 V
before the core started.

Normal operation
----------------

Once nsink is up, idle sits at 0.7 to 19 mV and hold at vdd, so XMH has
VGS = 0. With 0.4 V across it, XMH passes 34 pA and 1.2 pS at ff_hot,
which is under 0.1 uV of offset at 0.5 mS of input Gm. The first inverter and
the leakage of the second draw 21 nA at ss_cold to 0.50 uA at ff_hot, and
the power row at tt rises by 0.35 uW. The drain of XMH on gp moves phase
margin by -0.03 to +0.02 deg and the gp pole pair down by 0.15 MHz or less.
Gain, noise and gm are unchanged to the printed digits, the follow error
moves by 0.1 uV or less and step overshoot rises by 0.08 points or less.

The offset samples move by up to 0.2 mV, and the 3-sigma figures by 0.03 mV
or less, because the new devices shift the mismatch draws of the devices
netlisted after them. With the drain of XMH moved off gp, a sample at ff_hot
and mid-supply (seed 7) gives the same offset as with XMH on gp, to 0.1 uV.

Results
-------

The startup bench gave the following peaks of out above the setpoint and
settling times on the present circuit (`signoff sim signoff/alpbuf.toml
startup`, extracted input stage, 84b65cd). The figures without the hold come
from the same bench on the committed summing stage before it (33e22d8,
schematic).

======== ====================== =============== ===============
Corner   Peak, 1 us ramp,       Peak, 1 us      Settle, 1 us
         without the hold       ramp            ramp
======== ====================== =============== ===============
tt       786.8 mV               189.5 mV        1.43 us
ss_cold  799.0 mV               317.4 mV        2.10 us
ss_hot   642.3 mV               155.9 mV        1.77 us
ff_cold  871.3 mV               285.1 mV        1.11 us
ff_hot   402.3 mV               166.4 mV        0.99 us
======== ====================== =============== ===============

With a 100 us ramp the peak is 2.0 mV or less and out settles before the
ramp ends at every corner. The remaining peak on the 1 us ramp is an
overshoot after the release: out is held near 0 V and then rises to the
setpoint while the input stage's clamp reference (vref) and NMOS tail mirror
are still settling. The hold's leakage, its effect on the other benches and
the trip points were read on the committed summing stage before the retune,
from transients and operating points of scratch benches.
