=====================
alpbuf design review
=====================

1 Scope
=======

The plan was reviewed against the specification before design work, by
reading and hand calculation, and a second set of cases was raised later on
the plan and the specification. Findings R22 to R28 came from a review of the
built design with its input stage extracted, read against its loop gain at
every corner and common mode. Each finding below keeps its failing case,
its severity, the fix or the reason for none, and the bench, row or fault
that covers it. Figures quoted here come from the runs named in the table of
the README, with the input stage extracted from its layout and the other
blocks as schematics, unless an entry says otherwise.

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
       where both pairs carry 20 % of the tail is 137 mV wide at ss_cold,
       below mid-supply. Both pairs conducting at mid-range at 1.62 V,
       -40 C cannot hold and is listed as pending.
     - gm bench window_mv and pmos_share_mid_pct at every corner; follow
       setpoints 0.45 V and 0.6 V.
   * - R2
     - A 20 uA tail cannot give 0.4 mS of input Gm.
     - Serious
     - PMOS tail 52 uA, NMOS share set by the clamp mirror; Gm measured at
       0.45 mS at tt mid-supply (0.34 mS at ss_cold), short of the 0.5 mS
       budget; compensation sized from the measured Gm.
     - gm bench gm_mid_ms; openloop ugb at tt and ss_hot.
   * - R3
     - IC of 1 at the full tail gives a 15.6 % gm step at the hand-over.
     - Serious
     - Input devices at IC 0.06 or less (NMOS) and deep weak inversion
       (PMOS). The PMOS pair gets about 1.4 times the NMOS current for its
       poorer subthreshold slope, with a bypass share on the clamp mirror
       that falls with temperature and stays nearly level over the
       hand-over. Deviation 6.1 to 7.9 %, worst at tt, so the 8 % stretch
       is met too (note on the input Gm spread).
     - gm_flatness row at every corner.
   * - R4
     - The 1.71 mV random-offset budget fails a 30-sample 3-sigma estimate
       about one run in three.
     - Serious
     - Budget tightened to 1.24 mV in the plan. Top mirror enlarged to
       320/2 um (see R12), later 226/1.41 um (R31). The row reads -5.23 mV
       at 3 sigma, worst at ff_hot, VDD - 0.1 V.
     - offset row; 300-sample record of make offset-record (-5.63 mV worst
       at 3 sigma, 622c5d0).
   * - R5
     - Class-AB stacks of two pfet_01v8 VSG do not fit 1.62 V at -40 C.
     - Serious
     - pfet_01v8_lvt output PMOS, control device and stack; nfet_01v8_lvt in
       the NMOS loop. See R14 for the stack headroom at ss_cold.
     - follow and step at ss_cold; startup at ramp_us = 1 at ss_cold.
   * - R6
     - The UGB budget left out the resistor's temperature coefficient.
     - Serious
     - Core resistor in n+ diffusion, whose temperature coefficient makes
       the bias current rise with temperature; gm at mid-supply spreads
       1.07 over the corners (note on the input Gm spread). openloop sweeps
       every common mode in 0.1 V steps at every corner.
     - ugb row at every corner (pending).
   * - R7
     - Gain at 125 C falls to about 79 dB.
     - Serious
     - First stage raised by wide top cascodes and long sinks: 83 to 87 dB
       at tt, ss_hot and the cold corners. At ff_hot the top cascode keeps
       only 0.09 V under gp (63.2 dB), so the gain row is open there after
       three recorded attempts; 72.9 dB there now, 84.4 dB or more at the
       other corners.
     - gain row at ss_hot and ff_hot (pending).
   * - R8
     - The summing mirror pole lands near the UGB.
     - Serious
     - Mirror in pfet_01v8_lvt, 226/1.41 um since R31; sinks long and
       degenerated so their gm stays under the input Gm. Margin 63.2 degrees
       or more at every corner and common mode.
     - phase_margin row over common mode.
   * - R9
     - A swap of the halves of a split device would pass LVS.
     - Serious
     - The planted layout fault straps one split node to its drain.
     - Fault of the analog configuration, caught by LVS.
   * - S1
     - The PMOS well's forward bias had no generator or hot limit, and its
       substrate current is not simulated.
     - Serious
     - Well pulled down by a 0.25 uA sink, so the DC junction current is
       bounded and the forward bias falls with temperature. The substrate
       current is still not simulated; see R16.
     - wellbias bench forward bias at every corner.
   * - S2
     - A model fitted to the buffer's own response matches its UGB by
       construction, and one pole misses the UGB spread over common mode.
     - Serious
     - The model takes gm, capacitances and effective compensation against
       common mode from block simulations, never from the buffer's UGB, and
       is compared at every openloop common mode with the worst error
       reported. Built as the model bench, with the gate pair gp and gn as two
       coupled nodes, the input capacitances and a second-order delay of the
       pairs. The worst error is 1.9 to 7.0 % a corner (sign-off run of
       622c5d0) and 5.0 % at four crossing corners. The fit bands and weight
       were chosen by comparing with the transistors' UGB at the five corners
       of an earlier design, so only the crossing figure is held out (note on
       the model's UGB agreement).
     - model bench, model_ugb row, model_phase_margin row.
   * - R10
     - The split nodes carry almost none of the compensation; the split-node
       fault fails nothing.
     - Serious
     - A real share on sn2: 3.9 pF at first, 2 pF since the compensation was
       shared for the gain margin (R22). The fault that moves it to the
       inn-side device takes the phase margin to 54.7 degrees at ff_cold on
       the transistors and 53.9 degrees in the model.
     - share bench; openloop with and without XCsn at tt and ss_cold (note on
       the split-node share); split-node fault on phase_margin.
   * - R11
     - UGB 5.34 MHz at ss_cold; the first-order knobs do not close it with the
       phase margin.
     - Serious
     - Not closed. Four recorded attempts reached 7.8 to 8.8 MHz at ss_cold
       with 25 to 41 degrees at ff_hot. The kept compensation gives 4.89 MHz
       at ss_cold and 58.2 degrees or more.
     - ugb row (pending), phase_margin row; note on the corner spread of the
       unity-gain bandwidth.
   * - R12
     - Offset 7.2 mV at 3 sigma, led by the top mirror.
     - Serious
     - Top mirror 320/2 um, halved to 226/1.41 um by R31; sink and bleed
       resistors 5.64 um wide since the bleed sources (R28). Row -5.23 mV at
       ff_hot.
     - offset row at three corners and common modes.
   * - R13
     - Gain 63 dB at ff_hot.
     - Serious
     - No further attempt in this round; the changes for offset and headroom
       raised it to 72.9 dB. Gain before and after at every corner is in the
       note on the top headroom.
     - gain row (pending).
   * - R14
     - The vabp stack leaves 0.11 V across its current source at ss_cold.
     - Moderate
     - XMA, XMA1 and XP2 four times wider; 160 mV at ss_cold. The n+
       diffusion core resistor raised the cold bias current, which leaves
       125 mV there, under the 150 mV budget (note on the input Gm spread).
     - power bench stack_p_mv and stack_n_mv (ss_cold run recorded in the note
       on the stack headroom).
   * - R15
     - A fast supply ramp drives the setpoint line to the rail.
     - Moderate
     - gp held at vdd by XMH until the sinks' gate line is up. Peak on a 1 us
       ramp 91 to 212 mV, from 402 to 871 mV; 4.4 mV or less on a 100 us
       ramp.
     - startup.peak_mv at both ramps and five corners, recorded in the README.
   * - R16
     - The forward-biased well's substrate current is not simulated.
     - Serious
     - Not closed. The sink's current is the base current of the vertical
       PNP at the well's p+ areas, so the substrate current is about its beta
       times that current. The kit's PNP in the wellbias bench sits beside
       the MOS junction diodes, which carry the current, so it does not give
       the figure.
     - well_substrate_current (pending).
   * - R17
     - The split-node share was given as (k - 1)/(k + 1).
     - Serious
     - k/(k + 1) used; measured 0.56 at tt and 0.60 at ss_cold for the NMOS
       pair, 0.995 or more for the PMOS pair.
     - share bench.
   * - R18
     - A capacitor on sp2 drives the parasitic PNP.
     - Serious
     - 0.5 pF on sp2, the share resting on sn2. The substrate current that
       it drives is not measured (R16).
     - well_substrate_current (pending).
   * - R19
     - The top mirror cannot meet 0.55 mV inside 0.42 V at ff_hot.
     - Serious
     - Mirror at the same density in four times the area; offset met, top
       headroom at ff_hot unchanged.
     - offset row; openloop phase margin and pole pair.
   * - R20
     - The supply budget left no room for more output current.
     - Serious
     - Sinks 48 uA rather than I_T/2 + 30 uA at first, because more sink
       current raised the offset (note on the top mirror). The bleed sources
       of R28 later took them to 95 uA at tt. Power 0.86 mW at tt.
     - power row at three setpoints.
   * - R21
     - The pole-pair budget bounded the frequency and not the damping.
     - Serious
     - The openloop bench fits the pair to the loop gain and the transfer to
       gp at every common mode. It sits at 34 to 57 MHz with damping 0.11 to
       0.81, under the 0.5 target at most corners; not closed.
     - openloop pair_mhz and pair_damping, recorded; phase_margin and
       stability rows.
   * - R22
     - The gain margin is 4 to 6 dB over the NMOS pair's range, and at
       ss_cold the loop gain comes back above 0 dB near 45 MHz.
     - Serious
     - gain_margin row of 10 dB locked; compensation shared as 2 pF on sn2,
       3 pF on dn2, 0.5 pF on sp2 and 5.5 pF on dp2, with the bleed sources
       of R28. Worst 10.35 dB (tt, 1.7 V), loop gain -6.2 dB or less above
       twice the UGB.
     - openloop gain_margin_db and peak_db at every corner and common mode;
       measurement tests on loops of known margin.
   * - R23
     - The gain at ff_hot is held by the top headroom.
     - Serious
     - Not closed. Regulated top cascodes reached 92.6 dB at ff_hot but broke
       the gm row, and on the merged design 77.3 dB with 9.5 dB of gain
       margin; thirteen attempts and the analysis are in the note on the top
       headroom. Gain now 64.6 dB at ff_hot, 73.5 to 78.1 dB elsewhere.
     - gain row (pending); stack_p_mv at ss_cold (pending budget entry).
   * - R24
     - UGB varies more with common mode than with anything else.
     - Serious
     - Not closed. UGB over common mode within 1.14 to 1.26 times at four
       corners and 1.44 at tt, where the hand-over dips to 5.76 MHz; worst
       7.05 MHz at ff_hot, 6.02 MHz at ss_cold.
     - ugb row (pending); openloop per common mode, given per pair range in
       the README.
   * - R25
     - The pfet_01v8 pair's headroom keeps it off at mid-range at ss_cold.
     - Moderate
     - None; the pending entry on both pairs at mid-range names the tail's
       two stacked devices as well as the pair's threshold.
     - gm bench pmos_share_mid_pct and window_mv.
   * - R26
     - A constant-gm core in weak inversion cannot hold Gm over corners.
     - Serious
     - Core and cascode-generator resistors in n+ diffusion and a clamp
       mirror with an lvt bypass (R31). Gm at mid-supply 0.480 to 0.519 mS,
       1.08 times over the corners (was 1.59); gm deviation 2.1 to 6.4 %.
     - gm bench gm_mid_ms and the gm_flatness row at five corners.
   * - R27
     - The pole-pair budget allowed 8 dB of gain margin.
     - Serious
     - Gain margin now judged directly (R22). The pair sits at 37 to 86 MHz,
       6 to 12 times the UGB, with damping 0.28 to 0.74, under the 0.7 target
       at some common mode of every corner; not closed.
     - openloop pair_mhz and pair_damping, recorded; gain_margin row.
   * - R28
     - The cascodes' gm budget gives about 5 dB of gain margin.
     - Serious
     - Bleed sources XM13 and XM14 add 45 uA at tt to each top cascode
       without passing the top mirror; sinks 272/4 um. The cascodes' gm is
       2.3 to 3.4 times Gm at mid-supply (1.16 to 1.45 mS at ff_hot), under
       the 3.5 times of the plan, and the gain margin row is met. Offset
       -5.23 mV, power 0.86 mW at tt. The bleed lowers the output pair's
       quiescent current and costs about 10 dB of gain.
     - gain_margin, offset and power rows.
   * - R31
     - Crossings: low passives against ss at 1.62 V, 125 C, 52.2 degrees;
       high passives against ff at 1.62 V, -40 C, gm deviation 15.2 %.
     - Moderate
     - Top mirror 226/1.41 um, XCfp 3.5 pF; 1:1 clamp mirror, 12.75/2 um
       bypass.
     - make crossings; gain margin there pending.
   * - R32
     - Substrate current from the PNP beside the MOS junctions, and the
       model's settling record, were given as the buffer's.
     - Moderate
     - Substrate figures withdrawn; sink current stated as the PNP's base
       current; settling record named the model's.
     - well_substrate_current (pending).
   * - R33
     - The datasheet gave its transistor curves as the model's: section 3
       took the source of the table's last row.
     - Minor
     - The table's loop keeps each row's source under its own name.
     - Datasheet test of section 3's opening sentence.
