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

Below about 5 fF the polarity may alternate, with a short pulse of the other sign, but the charge
is kept and the mean signed width follows dC. ``make records``: deadband at 0, +-2 and +-5 fF.
