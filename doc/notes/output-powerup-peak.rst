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
settling times, before and after the hold.

======== ======= ============= ============= ============ ============
Corner   Ramp    Peak before   Peak after    Settle       Settle
                                             before       after
======== ======= ============= ============= ============ ============
tt       1 us    786.8 mV      103.7 mV      0.66 us      1.17 us
ss_cold  1 us    799.0 mV      94.2 mV       0.99 us      1.09 us
ss_hot   1 us    642.3 mV      59.7 mV       0.86 us      1.18 us
ff_cold  1 us    871.3 mV      125.5 mV      0.67 us      0.91 us
ff_hot   1 us    402.3 mV      103.1 mV      0.51 us      0.85 us
tt       100 us  15.4 mV       2.2 mV        0            0
ss_cold  100 us  2.2 mV        2.2 mV        0            0
ss_hot   100 us  1.2 mV        1.1 mV        0            0
ff_cold  100 us  1.3 mV        1.5 mV        0            0
ff_hot   100 us  0.1 mV        0.1 mV        0            0
======== ======= ============= ============= ============ ============

With the setpoint at 0.1 V the peak fell from 0.30 to 1.59 V to 36 to 115
mV, and with it at VDD - 0.1 V from up to 80 mV to under 6 mV. Out settled
within 1.94 us of the ramp's end in both cases.

In the wellbias bench, whose supply ramps with the input at 0.1 V, the peak
substrate current at ff_hot rose from 1.6 to 3.9 uA, under the 10 uA budget,
and the highest forward bias of the well fell from 0.721 to 0.664 V.

The remaining peak on the 1 us ramp is an overshoot of about 0.3 us after
the release. Out is held near 0 V and then rises to the setpoint while the
input stage's clamp reference (vref) and NMOS tail mirror are still settling.
A step of the same size in normal operation overshoots by 5 to 17 mV. A
release nearer the started nsink (trip up to 0.74 V, in an earlier sizing) cut
the ff_hot peak to 64 mV, but left the other corners within 5 mV and cost up
to 1.3 uA at ff_hot, so it was not kept.

Figures come from `signoff sim signoff/alpbuf.toml` with the startup,
follow, step, openloop, noise, gm, offset, power and wellbias benches on the
schematic at the five corners. The device currents, trip points, the 0.1 V
and VDD - 0.1 V setpoints and the normal-operation step come from
transients and operating-point runs of the same schematic in scratch benches
made while designing.
