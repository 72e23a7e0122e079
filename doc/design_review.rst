Design review
=============

The plan was reviewed twice before design work, by reading it and working concrete cases by hand,
and once more when the sign detection was rewritten. The tables keep every fault that held, the fix
that went into the design, and the test or run that covers it. Cases S1 to S4 come from the second
review. In the first table the figures are from the schematic of the first converter, from the
signoff run of the CI script on 2026-12-22, unless a make target or a single ``signoff sim`` run is
named. The second table names its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - R1
     - critical
     - I_D steered by the pulse alone leaves I_D (T - 2 tau) a conversion, so tau is 28 us at
       200 fF and 20 us at zero.
     - I_D pushes V_d down outside the active window and during the pulse, and up after it
       (``y`` in the logic).
     - convert at +-200 fF: 7.95 us at tt, 8.01 at ss_cold, 7.91 at ff_hot.
   * - R2
     - critical
     - dI_B steered by CK2 alone ramps upward during a pulse at POL = 1, so negative dC never
       converts.
     - dI_B is steered by the active window (``db``).
     - convert at -200 fF (7.94 us at tt); sign.
   * - R3
     - serious
     - With a fixed 64 nA dI_B the window-start margin is 4.2 steps and a +200 to -200 fF step
       takes 4.5 CLK periods.
     - dI_B = I_D + 8 nA from the same mirror, a margin of 3.4 steps.
     - sign: steps of +-200 and +-10 fF at four edge phases, worst 3.99 periods at every corner.
   * - R4
     - serious
     - A fixed dI_B is below I_D from code 16 up, every sample is low and the polarity toggles
       for ever.
     - dI_B tracks the code (code + 2 units).
     - ``make records``: convert at code 31 gives 2.55 us at +-200 fF, and 7.9 us at code 1
       with +-20 fF (doc/records).
   * - R5
     - serious
     - A reset shorter than the logic can time leaves the new window 57 to 152 mV high, so the
       first pulse after a toggle is 110 to 300 fF long and the 0 fF point moves.
     - CS lasts one CLK half period and ends on the mid-window edge, about 10 mV of margin.
     - sign at 10 fF (first pulse after a toggle 1.07 us against 0.41 us settled, a single run
       at tt on the first amplifier); linearity
       0 fF point; ``make records``: deadband at -3, 0 and +3 fF (-0.14, 0 and +0.14 us mean).
   * - R6
     - serious
     - SA1 at the integrator nodes moves their parasitic charge in the signal direction at every
       chop, 12 fF for 30 fF of wiring.
     - SA1 switches at the output cascodes' sources, and SA1b at the load cascodes' sources.
     - linearity, the +-50 fF points.
   * - R7
     - medium
     - A shock or a stopped clock winds the integrator into the amplifier's output limit.
     - A pulse still high at the end of its window asserts CS for the next half period.
     - ``make records``: overrange, +600 fF then -200 fF, first negative pulse after 3.0
       periods at tt.
   * - R8
     - medium
     - The offset budget reaches 28 fF at ss_cold with the budgeted mirror area.
     - Mirrors sized for 11 fF at tt.
     - offset, 30 samples at tt: mean +- 3 sigma from -26.9 to +30.9 fF, missed, because one
       sample lost a polarity after a toggle; pending.
   * - S1
     - serious
     - A change from +200 to -10 fF just after the mid edge of the inactive window keeps forming
       wrong pulses from the old charge, and the first correct pulse comes 5.5 periods later.
     - Closed by the sign-detection change (R9 below).
     - sign_unequal, its own row at every corner.
   * - S2
     - serious
     - After a toggle the amplifier's offset current over the half period after CS can use up
       the 10 mV margin at 10 fF and lock out one polarity.
     - Closed by the sign-detection change (R10 below): no toggle resets the integrator.
     - sign_small_mismatch, its own row of five samples.
   * - S3
     - serious
     - An error current that enters after the chopper lengthens both polarities' pulses alike,
       so the intercept of the +-50 fF points hides it.
     - SA1b chops the loads, so every current source of the amplifier lies before a chopper.
       The offset figure is each polarity's own pulse at the nominal 40 ns/fF, the larger in
       magnitude.
     - offset; tests/test_durations.py::test_offset_per_polarity.
   * - S4
     - serious
     - The sign lies only in which CK2 half holds the pulse, and the phase of CK2 after reset was
       not stated, so a user could read every sign inverted.
     - CK2 goes high at the first CLK rising edge after rst_n is released (README, Ports). The
       benches decode the sign from clk, rst_n and pwm alone.
     - scripts/durations.py and its tests; every converter bench.

Sign-detection change
---------------------

The first converter met the sign row at 3.99 CLK periods with no margin and missed three of the
project's own rows, because the margin after a toggle rested on an integrator reset and a 10 us
ramp. The rules were rewritten and reviewed in three drafts against a behavioural walk (ideal
switches, a 1.16 us charge transfer, comparator delay and offset, array mismatch and the
amplifier's chopped DC current). The figures here are from the CI run of commit 81e1a10 on
2026-12-23, with the drawn amplifier extracted, unless a make target is named. The row names are
those of ``signoff/vitra.toml``, which CI judges at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - R9
     - serious
     - +200 to -10 fF just after the mid edge of the inactive window: first correct pulse after
       5.49 periods, because the sample remembers the old dC and a toggle waits a conversion.
     - A decision at every window start, no reset at a toggle, and steering that cancels by
       timing.
     - sign_unequal (2.49 periods worst of eight changes) and sign_detection (2.49 periods).
   * - R10
     - serious
     - The reset after a toggle leaves 10 to 15 mV, which the comparator's offset and the
       amplifier's chopped current take, and one polarity is lost.
     - No toggle resets the integrator, so the comparator's offset only shifts the level at
       which V_d balances.
     - sign_small_mismatch (5 samples, 2.49 periods worst); offset (30 samples).
   * - R11
     - critical
     - With dI_B = I_D + 8 nA steered by the window, the ramp after a pulse leaves V_d low at
       the inactive window's start below 143 fF, and POL toggles at every window start.
     - I_D and dI_B swap at every CLK edge outside the pulse.
     - Logic bench (steering table at every step, swaps counted); linearity and sign at every
       corner.
   * - R12
     - critical
     - E lagging CLK by 2.5 us lets a short pulse miss its window's first edge, so single
       conversions alternate by up to 21 fF from 66 to 92 fF.
     - E changes 50 to 200 ns after each CLK edge.
     - ``make records``: points (70 and 100 fF, conversion by conversion); convert.
   * - R13
     - serious
     - One edge (1 mV at 10 fF) against the comparator delay's overshoot, with the array term
       holding the old polarity when dI_B exceeds I_D.
     - dI_B drawn 10% weaker; block rows for the amplifier's chopped current, the arrays' ratio
       and the comparator's delay.
     - idac_ratio (10 samples, 0.884 to 0.910), chop_current (-4.08 to +3.90 nA, 10
       samples), cmp_delay (41.1 ns worst, at ss_cold); sign_unequal; sign_small_mismatch.
   * - R14
     - medium
     - A pulse past its window's second edge leaves no edge before the inactive window's
       sample, and the overshoot alone toggles POL.
     - The inactive window's start is decided only after a pulse that ended before that edge;
       over-range resets the integrator in the next half period.
     - Logic bench (undecided starts counted); ``make records``: overrange from +300 and +600 fF
       back to -200 fF.
   * - R15
     - medium
     - The first conversion after a reset or over-range and the first pulse of a new sign carry
       the charge of fewer or more edges, with no flag.
     - The rule for single readings (README, Ports).
     - ``make records``: convert, overrange, clockstop; sign.
   * - R16
     - medium
     - A stopped clock lets the amplifier's chopped current and the arrays' difference wind V_d,
       and the first pulses after a restart have either sign.
     - rst_n must be asserted after any stop of CLK.
     - ``make records``: clockstop, 1 ms in each half-window state, then reset.
   * - R17
     - serious
     - +200 to +10 fF: the memory of the last full-scale pulse outweighs the first 1 mV edge and
       one short pulse of the other sign goes out.
     - None in the circuit: the amplifier's term would need ten times less chopped current than
       matching gives. The pulse is charge that the sensor delivered, and the rule for single
       readings skips it.
     - ``make records``: samesign (+200 to +10, +200 to +50 and -200 to -10 fF), -0.36 us
       and then +0.32 us after +200 to +10 fF.
   * - R18
     - serious
     - A pulse over 10 us takes its window's second edge, so the next pulse is about one edge
       short, and every other conversion is over-range from about 390 fF.
     - The rule for single readings skips the pulse after a pulse over 10 us.
     - sign at +-200 fF; ``make records``: overrange.
   * - R19
     - medium
     - dI_B at 0.97 of I_D with 5 nA of chopped amplifier current takes +200 to -10 fF to 3.98
       periods.
     - dI_B is held to 0.85 to 0.95 of I_D.
     - idac_ratio; sign_unequal.

   * - R20
     - serious
     - Found in the runs, not in the walk: the differential charge of an edge reaches the
       integrator 1 to 2.5 us after the edge, because the amplifier is class A and must first
       move its gate line gx (about 7 pF) with 0.5 uA and its output sinks at 250 nA. A pulse
       that ends while its window's edge is still arriving leaves the rest to the next
       conversion, so single conversions ring. With the first drawn amplifier the pulses at
       50 fF after a step from 200 fF were 1.09, 2.52, 1.74, 2.14, 1.89 and 2.02 us against
       2.0 us. Means and sums are exact.
     - The amplifier has bleeders and a delayed common-mode cancel (the third
       chopped-current attempt in the design notes). Traced with edge_transfer: the drawn
       delay line made the cancel fall 1.37 us after chop instead of 0.35 us, which split the
       rising edge's charge in two. The line is redrawn (0.27 to 0.51 us over corners), and a
       step from 70 to 100 fF now settles by the third pulse (3.58, 4.00, 3.98 us against
       3.98 us). Steps to 30 to 50 fF still ring with a pole near -0.35, because the input
       loop is slow (154 kHz at tt), so the third pulse after a step or a change of sign is up
       to 3.38 fF off, and the rule for single readings asks for the fifth pulse. Three
       attempts to make the loop faster are in the design notes; edge_transfer, settle_step
       and settle_sign are listed as open.
     - edge_transfer; settle_step, settle_reset and settle_sign at every corner (CI run of
       16b9dff); ``make records``: samesign, points, clockstop, overrange.
   * - R21
     - medium
     - Code 26 at ss_cold after a supply ramp: the DAC lifts the common mode past the CMFB's
       range before bias settles, so pulses come out short.
     - Only code 10 is specified.
     - Run from a 1 us ramp.

Below about 5 fF the polarity may alternate, with a short pulse of the other sign, but the charge
is kept and the mean signed width follows dC. ``make records``: deadband at 0, +-2 and +-5 fF.

Proposed cancel fired by E's edge (not built)
---------------------------------------------

The single-conversion rows stay open because the timed cancel meets E's common-mode charge late
and the input loop is slow (design notes, "Single conversions after a change"). A change was
proposed: a detector of E's rising edge on inx and inr (two nfet_01v8_lvt of w=0.42 l=1 onto a
node pulled up by 250 nA from pbias) fires the cancel about 30 ns after E rises, with one 125 nA
starve unit left as a late backup, together with a faster input loop (one-device mirror and sink
units, small tails, 1.25 uA in each common-gate device with bleeders, and larger source and
bleeder units for the chopped current). Schematic study runs at tt gave third pulses within
0.14 fF. One fresh reading of the proposal against the plan, the reviews above, the cell and the
study's logs gave the cases below. None of them has been run yet, and the last column names the
run that would show each. The change is not built; the trip level, the supported edge rate of E,
the chopped current with 40 samples and the cause of the simulator's stalls are to be settled
first.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 22 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - P1
     - serious
     - The detectors rest near 105 nA against a 250 nA pull-up, so det trips only about 30 mV above
       the input level, and the mismatch of the small detectors, the level diode and the replica is
       of the same order at 3 sigma. A part can rest near the trip, and ground bounce at a CLK edge
       then fires the cancel before E arrives.
     - Set the trip level first, with margin for mismatch and supply.
     - A DC sweep of det's trip at every corner and both supply limits, 30 samples.
   * - P2
     - serious
     - The cancel falls a fixed 30 ns after the trip, whatever part of E's charge has arrived. With
       a slow E edge (200 ns) the inputs dip and gx empties; with a very slow one the fast loop
       takes E in without reaching the trip. The range of E's edge rate that the IP supports is not
       written down.
     - Decide the supported edge rate of E.
     - edge_transfer and settle_sign with E edges of 5, 200 and 1000 ns.
   * - P3
     - serious
     - If the detector misses E (no E, a weak one, or P1 and P2), the late backup fires after about
       1.3 us at tt and 1.9 us at ss_cold, and with the fast loop the cancel then pulls both inputs
       0.24 V low. The arrival is then worse than today's, and nothing flags it.
     - None yet.
     - edge_transfer with det held high, at every corner.
   * - P4
     - serious
     - The falling edge keeps the cancel first. While the inputs wait high for E to fall, the
       faster loop moves charge into the mirrors. The study's edge bench of the proposal at tt gave
       3.13 us (falling) and 3.10 us (rising) for 99.9%, against the 2.5 us row.
     - The edge-transfer row would stay open as proposed.
     - edge_transfer with E at 50 and 200 ns after CLK, at every corner.
   * - P5
     - serious
     - Four of eight schematic runs with the detector stopped 0.7 to 10 ns into a rising CLK edge,
       before E, among them settle_sign at ss_cold for the proposed loop. Whether det is still low
       when chop rises should be checked first. CI already exceeds its CPU plan.
     - Find the cause of the stalls before building.
     - Every settling row at every corner, with det and delay saved.
   * - P6
     - serious
     - The fast loop gave -6.09 to +5.92 nA of chopped DC current. Source and bleeder units of
       twice the area would bring it to about 4.2 to 5 nA on the schematic, and the drawn cell has
       given about a quarter more. One-device mirror units also give up two thirds of the area that
       the offset budget was sized with.
     - Size the sources and bleeders from a 40-sample run.
     - chop_current with 40 samples on the extracted cell; offset.
   * - P7
     - medium
     - The input loop's phase margin is 45.6 degrees at ss_cold against 45. With a third of today's
       gate on gx, its 0.33 pF of drawn wiring becomes a quarter of its load. The CMFB margin with
       one-device tails was not reported.
     - None yet.
     - input_loop and cmfb on the extracted cell, at every corner.
   * - P8
     - medium
     - Ahead of SA1 the sources carry 2.5 times and the bleeders 4 times today's current, so their
       noise raises the resolution estimate, possibly to about 0.9 to 1.1 fF against the 1 fF row.
     - None yet.
     - model at every corner.
   * - P9
     - medium
     - The amplifier would draw about 4.1 uA against its 3.5 uA budget. det rises on only 250 nA
       into a short inverter and can rest near its trip, where the cancel's excess charge at 1.98 V
       leaves the inputs about 40 mV high, with crowbar current and possible chatter.
     - None yet.
     - power; the amplifier's supply current at ff_hot.
   * - P10
     - serious
     - In power-down det would float into an inverter, and a clamp on it would sit on a node that
       switches at every CLK edge, against the power-down plan's rule for its switches. The larger
       source arrays put about four times today's gate on pbias, which lengthens the wake-up, while
       the inputs sit tens of millivolts high near the trip.
     - To be settled with the power-down mode.
     - Wake-up with pd released at four CLK phases; power-down current.
   * - P11
     - medium
     - Only 250 nA holds det high, so a few nanoseconds of coupling from chop or starve can empty
       the delay node, and nothing restores it while chop is high.
     - None yet.
     - The extracted cell's coupling to det.
   * - P12
     - medium
     - Nothing latches the cancel's fall. The falling cancel releases det, and if the delay node
       has not yet passed its inverter's trip, the cancel can stop partway.
     - None yet.
     - Traces of delay and cancel at ss_cold and 1.62 V.
   * - P13
     - low
     - The detector's drains kick back about 0.06 fF a change (estimate) into inx and inr, which
       cancels within each chop half. Differential charge also trips det, but only while chop is
       low, where it has no effect.
     - None needed.
     - offset on the extracted cell.
