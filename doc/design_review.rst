=====================
alpbuf design review
=====================

1 Scope
=======

The plan was reviewed against the specification before design work, by
reading and hand calculation, and a second set of cases was raised later on
the plan and the specification. Each finding below keeps its failing case,
its severity, the fix or the reason for none, and the bench, row or fault
that covers it. Figures quoted here come from the schematic, from the runs
named in the table of the README.

2 Findings
==========

The table lists every finding with its present state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pfet_01v8 needs about 1.1 V of VSG at ss, -40 C, so the PMOS pair is
       off at mid-range at 1.62 V and a dead band opens between the pairs.
     - Fatal
     - NMOS pair carries mid-range and the upper end. Input devices in deep
       weak inversion, PMOS pair's well forward biased by a fixed current
       sink, clamp reference taken from PMOS and NMOS replicas. The window
       where both pairs carry 20 % of the tail is 130 mV wide at ss_cold,
       below mid-supply. Both pairs conducting at mid-range at 1.62 V,
       -40 C cannot hold and is listed as pending.
     - gm bench window_mv and pmos_share_mid_pct at every corner; follow
       setpoints 0.45 V and 0.6 V.
   * - R2
     - A 20 uA tail cannot give 0.4 mS of input Gm.
     - Serious
     - PMOS tail 52 uA, NMOS share set by the clamp mirror; Gm measured at
       0.46 mS at tt mid-supply (0.34 mS at ss_cold), short of the 0.5 mS
       budget; compensation sized from the measured Gm.
     - gm bench gm_mid_ms; openloop ugb at tt and ss_hot.
   * - R3
     - IC of 1 at the full tail gives a 15.6 % gm step at the hand-over.
     - Serious
     - Input devices at IC 0.06 or less (NMOS) and deep weak inversion
       (PMOS). The PMOS pair gets about 1.4 times the NMOS current for its
       poorer subthreshold slope, with a bypass share on the clamp mirror
       that falls with temperature. Deviation 8.7 to 12.4 %, worst at tt;
       the row is met, the 8 % stretch is not.
     - gm_flatness row at every corner.
   * - R4
     - The 1.71 mV random-offset budget fails a 30-sample 3-sigma estimate
       about one run in three.
     - Serious
     - Budget tightened to 1.24 mV in the plan. Sink degeneration resistors
       widened after they proved the largest source. The present sigma is
       about 1.9 mV at tt and 2.4 mV at ss_cold in the NMOS range (3 sigma
       5.6 mV at tt, 7.2 mV at ss_cold), so the offset row is open.
     - offset row (pending); the 300-sample record is not built yet.
   * - R5
     - Class-AB stacks of two pfet_01v8 VSG do not fit 1.62 V at -40 C.
     - Serious
     - pfet_01v8_lvt output PMOS, control device and stack; nfet_01v8_lvt in
       the NMOS loop. At ss_cold and mid-supply the vabp stack takes 1.51 V
       of the 1.62 V supply, leaving 0.11 V across its nbias sink, and the
       vabn stack 1.28 V (operating point of the openloop deck at ss_cold
       from the CI run of 2026-12-24, schematic).
     - follow and step at ss_cold; startup at ramp_us = 1 at ss_cold.
   * - R6
     - The UGB budget left out the resistor's temperature coefficient.
     - Serious
     - Bias gm follows ln(K)/R with res_high_po; openloop sweeps every
       common mode in 0.1 V steps at every corner.
     - ugb row at every corner (pending).
   * - R7
     - Gain at 125 C falls to about 79 dB.
     - Serious
     - First stage raised by wide top cascodes and long sinks: 83 to 87 dB
       at tt, ss_hot and the cold corners. At ff_hot the top cascode keeps
       only 0.09 V under gp (63.2 dB), so the gain row is open there after
       three recorded attempts.
     - gain row at ss_hot and ff_hot (pending).
   * - R8
     - The summing mirror pole lands near the UGB.
     - Serious
     - Mirror in pfet_01v8_lvt, 160/1 um, in weak inversion; sinks long and
       degenerated so their gm stays under the input Gm. Margin 58.3 degrees
       or more at every corner and common mode.
     - phase_margin row over common mode.
   * - R9
     - A swap of the halves of a split device would pass LVS.
     - Serious
     - The planted layout fault straps one split node to its drain.
     - Fault of the analog configuration, not built yet (pending).
   * - S1
     - The PMOS well's forward bias had no generator or hot limit, and its
       substrate current is not simulated.
     - Serious
     - Well pulled down by a 0.25 uA sink, so the DC junction current is
       bounded and the forward bias falls with temperature (0.50 V at
       ss_cold, 0.05 to 0.07 V at 125 C). Over setpoint steps and a 1 us
       supply ramp the source-to-well peak still reaches 0.65 V at -40 C and
       0.34 V at 125 C; no generator bounds the peaks yet; open.
     - wellbias bench at every corner; listed as pending.
   * - S2
     - A model fitted to the buffer's own response matches its UGB by
       construction, and one pole misses the UGB spread over common mode.
     - Serious
     - The model takes gm, capacitances and effective compensation against
       common mode from block simulations, never from the buffer's UGB, and
       is compared at every openloop common mode with the worst error
       reported. Not built yet.
     - model_ugb row (pending).
