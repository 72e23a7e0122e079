Design review
=============

The plan was reviewed twice before design work, by reading it and working concrete cases by hand.
The table keeps every fault that held for the plan, the fix that went into the design, and the
test or run that covers it. Cases S1 to S4 come from the second review. The figures in the last
column are from the schematic, from the signoff run of the CI script on 2026-12-22 unless a make
target or a single ``signoff sim`` run is named.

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
     - None yet. The decision still depends on the charge left by the old dC.
     - sign_unequal, its own row: 5.49 periods at tt, pending.
   * - S2
     - serious
     - After a toggle the amplifier's offset current over the half period after CS can use up
       the 10 mV margin at 10 fF and lock out one polarity.
     - The amplifier's mirrors, sources and loads were enlarged, which cut its chopped DC
       current from 6.3 to 2.3 nA sigma. The comparator's 6.7 mV sigma offset is still open.
     - sign_small_mismatch, its own row of five samples: one polarity never forms a pulse in
       three samples with the first amplifier and in one after its mirrors were enlarged;
       pending, with the comparator's offset.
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
