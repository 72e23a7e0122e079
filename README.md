# vitra-duty

vitra-duty is a capacitance-to-duration interface for a differential MEMS sensor on SKY130 at 1.8 V. The sensor's dC (up to +-200 fF) becomes the width of a pulse on one pin, and the half of the conversion that holds the pulse gives the sign, so a microcontroller reads it with one timer input. It is a dual-clock charge-balancing converter after the thesis "Design of a CMOS capacitance-to-duration converter optimised for noise and power consumption" (University of Pisa, chapters 3 to 5), with a square excitation and a Mealy sign-detection state machine that switches the polarity at the sample that detects the change. The target is 1 fF rms per conversion at under 36 uW.

```
            E (0 to 0.8 V, follows CLK)
            |
     C_x ===+=== C_r                      I_D, dI_B (y, db)
            |                          +-------------------- idac <-- iref, code[4:0]
  inx ------+------ inr                |
   |                 |                 v
 +-+-----------------+-+  outp  +-----------+      +-----+   cmp   +-------------+
 | camp: common-gate   |========| integ     |=====>| cmp |-------->| vitra_ctrl  |--> pwm
 | CA, SA1/SA1b, CMFB  |  outn  | 2 x 8 pF  |      +-----+         | (d_cosim)   |
 +---------------------+        +-----------+         ^            +-------------+
     ^ ib_ca      ^ chop             ^ cs             | ib_cmp      ^ clk, rst_n
     |            +------------------+----------------|-------------+ chop, cs, y, db
 bias_beta ---------------------------------------------+
```

Each excitation edge pushes 0.8 V x C into both sensing nodes. The current amplifier (camp) holds them at about 0.46 V and passes half of each side's charge to the integrator through the chopper SA1, which is driven by CLK, so every edge adds 0.1 mV per fF to V_d with the sign of dC. Outside the pulse the DAC's two currents, I_D and dI_B (0.9 of I_D), oppose each other and swap at every CLK edge, and during the pulse both discharge the integrator. Charge balance gives tau = 2 dC V_E / I_D, 8 us at 200 fF and code 10 (40 ns/fF). The gain depends only on V_E, the mirror ratio and I_D against IREF.

The logic reads the comparator at every rising CLK edge, in the sense of the polarity POL. A charge on the other side toggles POL at once, and the pulse starts at that same edge if the window that opens is the active one of the new polarity. A change of sign between 10 and 200 fF shows on the pin within 2.5 CLK periods. Nothing resets the integrator in normal operation, so the charge carries across a change of sign and the sum of the signed pulses stays exact.

## Results

The figures are from the `signoff run` that `.ci/run` made on a clean clone of commit 16b9dff with an empty HOME on 2026-12-24, with nothing else running. It ended SIGNOFF PASS on signoff/camp.toml and signoff/vitra_crossings.toml and SIGNOFF OPEN on signoff/vitra.toml, whose only misses are the three rows of the project's own on single conversions listed in signoff/pending (edge_transfer, settle_step and settle_sign). The whole of `.ci/run` took about 20.5 minutes on 8 cores, of which the signoff runs took 18.5 minutes and 132.1 CPU minutes (GNU time), and the 149 simulations 132.0 minutes of run time (`scripts/cpu_time.py`, printed by `make test`). That is over the 100 CPU minutes that CI is planned for: the new settling and edge-transfer rows took 33.4 minutes, and the decks that did not change took 28% longer than in the CI run of ee7aded, with the same Newton iterations, because this machine ran slower (doc/design_notes.md, Single conversions after a change). "Extracted" means that the current amplifier is simulated from its drawn layout (capacitance-only extraction) and the other blocks from their schematics with estimated wire loads. "Schematic" means that no drawn block takes part. The logic runs in d_cosim in every converter bench. doc/datasheet.md describes the IP to a user, with its table of electrical characteristics from the same run.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| full-scale pulse, +-200 fF, code 10 | 4 to 10 us | 7.95 us | 8.01 us | 7.93 us | extracted | convert |
| nonlinearity, 9 points | 1 %FS | 0.073 %FS | 0.082 %FS | 0.036 %FS | extracted | linearity |
| sign detection latency, 10 to 200 fF at 4 edge phases | 4 periods | 2.49 | 2.49 | 2.49 | extracted | sign |
| resolution per conversion (estimate from .noise) | 1 fF rms | 0.643 fF | 0.624 fF | 0.679 fF | model | model |
| resolution, stretch (not met) | 0.5 fF rms | 0.643 fF | 0.624 fF | 0.679 fF | model | model |
| zero-dC offset, mean +- 3 sigma, 30 samples | +-25 fF | -4.39 to +4.47 fF | | | extracted | offset |
| full-scale drift, 0 to 70 C | 2 % | 0.25 % | | | extracted | drift |
| CMFB phase margin | 50 deg | 58.6 deg | 59.3 deg | 54.7 deg | extracted | cmfb |
| supply power, +100 fF (higher near dC = 0, see doc/datasheet.md) | 36 uW | 17.0 uW | | | extracted | power |
| bias start-up, 1 us ramp (the 1 ms ramp settles before its end, 0 us, at every corner) | 100 us | 0.18 us | 0.38 us | 0.37 us | extracted | startup |
| model gain against a two-point transistor run | 3 % | 0.69 % | 0.20 % | 0.75 % | model | model |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus | logic |
| flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.557 ns, 0.073 ns | | | sky130_fd_sc_hd | flow |
| sign change between unequal magnitudes (own row) | 4 periods | 2.49 | 2.49 | 2.49 | extracted | sign_unequal |
| +-10 fF sign changes, every one of 5 samples (own row) | 4 periods | 2.49 | | | extracted | sign_small |
| chopped DC current of the amplifier, mean +- 3 sigma, 10 samples (own row) | +-5 nA | -3.05 to +2.80 nA | | | extracted | chop_current |
| input-loop phase margin, gx and gr (own row) | 45 deg | 66.4 deg | 65.8 deg | 67.6 deg | extracted | input_loop |
| dI_B against I_D at code 10, every one of 10 samples (own row) | 0.85 to 0.95 | 0.884 to 0.910 | | | schematic | idac_ratio |
| comparator delay, 10 mV/us ramp (own row) | 60 ns | 38.5 ns | 47.5 ns | 34.3 ns | schematic | cmp_delay |
| comparator delay, every one of 20 samples (own row) | 60 ns | 35.3 to 45.4 ns | | | schematic | cmp_delay |
| comparator offset, mean +- 3 sigma, 20 samples (own row) | +-10 mV | -5.5 to +7.1 mV | | | schematic | cmp_delay |
| edge charge transfer, 99.9% of a full-scale edge, falling and rising (own row, open) | 2.5 us | 5.04, 5.62 us | 5.49, 6.31 us | 4.65, 4.89 us | extracted | edge_transfer |
| third pulse after a step, worst of 8 steps (own row, open) | +-1 fF | 2.51 fF | 3.38 fF | 2.73 fF | extracted | settle_step |
| third pulse after reset, +200 and -100 fF (own row) | +-1 fF | -0.25 fF | -0.39 fF | -0.29 fF | extracted | settle_reset |
| third pulse of a new sign, +200 to -50 and -30 to +30 fF (own row, open) | +-1 fF | 2.57 fF | 2.63 fF | 1.78 fF | extracted | settle_sign |

The flow rows time the logic at the kit's slow and fast Liberty in one run. The four planted faults were each caught: the divider resetting CK2 high (logic bench), a DAC unit on the wrong bit (idac_ratio), the comparator's inputs swapped (cmp_delay), and a CMFB tail gate drawn on the wrong net in the amplifier's layout (LVS). signoff/camp.toml passed with zero DRC errors and an LVS match of 215 devices, and signoff/vitra_crossings.toml holds the bias start-up and the comparator delay at ss, 1.62 V, 0 C with low resistors and capacitors (0.40 us and 38.9 ns), where both once failed. `make crossings` runs the blocks' short benches at all four crossings of the specification's ranges, and doc/records keeps what they printed. At codes 1 (+-20 fF) and 31 (+-200 fF) the converter settles and converts at tt, at 7.93 to 7.98 us and 2.55 to 2.56 us (`make records`, doc/records). These runs start from the operating point. After a supply ramp at ss_cold code 26 fails (doc/datasheet.md, DAC code), so code 10 is the code specified.

## Layout

Every analog block is drawn by its own short klayout.db script in layout/ on the layers, rules, contact stacks and transistor drawer of layout/kit.py, and passes its own configuration in signoff/ with zero DRC errors, an LVS match and one row on its extraction at every corner. The converter's benches simulate all five extractions (capacitance only). The wire loads between the blocks in cells/vitra_duty.spice are still estimates, because the top level is not drawn.

| block | area | devices (LVS) | drawn matching | row of its own configuration | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| camp | 111,370 um2 | 215 | common-centroid mirrors and sources, shielded chop lines | CMFB phase margin, 50 deg min | 58.6 deg | 59.2 deg | 54.7 deg |
| integ | 14,594 um2 | 18 | 2 pF MIM units ABBA over BAAB, equal top-plate tracks | outp against outn capacitance, +-0.5 % | -0.013 % | -0.012 % | -0.015 % |
| idac | 46,071 um2 | 162 | one common-centroid array of 94 units with dummies, shielded steering | dI_B / I_D, 0.85 to 0.95 | 0.900 | 0.900 | 0.900 |
| cmp | 2,824 um2 | 54 | common-centroid input pair and loads, matched input tracks | delay on a 10 mV/us ramp, 60 ns max | 45.8 ns | 56.0 ns | 39.4 ns |
| bias_beta | 3,166 um2 | 22 | unit at the centre of the eight, six res_high_po pieces with end dummies | start-up after a 1 us ramp, 100 us max | 0.50 us | 1.07 us | 0.42 us |

The figures are from the CI run of commit 5d90013, which ended SIGNOFF PASS on every block configuration and on signoff/vitra_crossings.toml and SIGNOFF OPEN on signoff/vitra.toml with only edge_transfer, settle_step and settle_sign failing (signoff/pending), and caught all three planted faults. Its signoff runs took 238.5 CPU minutes (GNU time) and 33.8 minutes of wall time on 8 cores, against the 100 and 25 planned (open item ci-time): with the drawn DAC the converter decks run on ngspice's default solver. The results table below is still that of the CI run of 16b9dff with only the current amplifier drawn; the datasheet's table of characteristics gives the run of 5d90013. `make plots` draws the blocks side by side into doc/layout.png. doc/design_notes.md (Every block drawn) keeps what went wrong on the way. The drawn DAC carries about five times the steering charge of its schematic, because the tails reach units spread over the whole array, and this lowered the gain by about 2% and raised the nonlinearity (idac_charge record).

![drawn blocks](doc/layout.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| clk | input | 50 kHz, 50% duty, CMOS levels |
| rst_n | input | active low; release it while CLK is low, at least 1 us from a rising edge |
| inx, inr | analog | sensing nodes, C_x = 1 pF + dC on inx, C_r = 1 pF - dC on inr |
| iref | analog | 128 nA drawn out of the pin |
| b0 to b4 | input | static DAC code, I_D = 4 nA x code, 10 specified (see doc/datasheet.md, DAC code) |
| pwm | output | the pulse, 10 pF load |

CK2 goes high at the first CLK rising edge after rst_n is released, so the first whole CLK period after release is a CK2-high window, and windows alternate from there. A pulse in a CK2-low window means dC > 0, a pulse in a CK2-high window dC < 0. A pulse that fills its whole window marks over-range, and the integrator is then reset in the first half of the next window. The excitation E must change 50 to 200 ns after each CLK edge (high while CLK is high) so that the chopper has switched before the charge arrives. rst_n must be asserted after any stop of CLK, because a stopped clock freezes the steering and the integrator winds away.

Every pulse removes charge that the sensor delivered, so the sum of the signed pulses is exact, but a single pulse carries the edges since the last one and some pulses do not give the magnitude. Read the magnitude from the fifth pulse after any of the events below, or better from a mean over several conversions. In the settling decks of the CI run of 16b9dff at tt, ss_cold and ff_hot (steps of +70 to +100, +100 to +70, +200 to +50 and -10 to -40 fF at two phases against CLK, reset at +200 and -100 fF, and changes of sign from +200 to -50 and -30 to +30 fF) the fifth pulse was within 0.90 fF of the settled width and the fourth within 0.99 fF, and after the resets at +200 and -100 fF the third was within 0.39 fF. At smaller dC, such as +-50 fF, the third pulse after a reset is more than 1 fF off (a run at +-50 fF, tt and code 10, with the settling deck's reset timing), so the fifth-pulse rule applies after a reset too. The third pulse after a step or a change of sign was up to 3.38 fF off, so the plan's rule of reading the second pulse does not hold yet (signoff/pending). The records in doc/records (`make records`, tt) show each case conversion by conversion.

| event | first pulses after it (tt) | record |
|---|---|---|
| reset | 4.76, 8.11, 7.94, 7.95 us at +200 fF | clockstop |
| over-range, then -200 fF | +13.02 (old sign), -12.96, -5.90, -8.05, -7.94 us | overrange |
| new sign, +300 to -200 fF | -4.81, -8.10, -7.94, -7.94 us | overrange |
| step of more than about 100 fF toward a small value | +200 to +10 fF: -0.36 (other sign), +0.32, +0.40, +0.40 us | samesign |
| a stop of CLK | over-range pulses of either sign until rst_n is asserted | clockstop |

Single conversions ring after a change, because the rising edge's charge reaches the integrator over 5.6 us at tt (99.9%, 1.37 us to half; edge_transfer in the CI run of 16b9dff) and pulses of 30 to 50 fF (1.2 to 2 us) end while it arrives. From +200 to +50 fF the pulses were 1.49, 2.17, 1.94, 2.01 us (samesign record), and the third pulse after a change is up to 3.38 fF from the settled width against the project's own 1 fF rows (CI run of 16b9dff, signoff/pending). Steps between 70 and 100 fF settle by the third pulse: 3.58, 4.00, 3.98, 3.98 us from +70 to +100 fF against 3.98 us (points record). A bench-only study with the cancel driven at E's own edges and a faster input loop met both rows by the third pulse, so the fix is a change of the amplifier's architecture (doc/design_notes.md, Single conversions after a change). Below about 5 fF the polarity can alternate from one conversion to the next, with short pulses of both signs, but the mean signed width still follows dC through zero with no dead band (-0.076, +0.003 and +0.083 us at -2, 0 and +2 fF, deadband record).

## Building and testing

```
make
make test
```

`make` builds the control logic into the d_cosim library (Verilator through ngspice's vlnggen). `make test` runs the unit tests of the measurement scripts and then `signoff run` on every configuration in signoff/, side by side. It prints the CPU time of those runs (GNU time) and the simulations' run time per bench (scripts/cpu_time.py), then each configuration's log, with the converter's verdict last. The project needs the `signoff` command, which is installed on the development machines. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. `make records` runs the long records kept in doc/records, and `make model-records` the model's transfer curve over 41 points and its resolution against code at every corner. `make flow` runs the kit's stock OpenROAD flow on the control logic into build/flow, and `make plots` draws the datasheet's curves in doc/plots from the records and the last signoff run. The CI script `.ci/run` installs what the build uses (make, g++, Icarus Verilog and GNU time from the distribution, numpy, pytest and matplotlib from PyPI) and runs both commands. The model needs only numpy, so scipy is not installed.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist vitra_duty.spice |
| rtl/ | the control logic in SystemVerilog and its vector wrapper for d_cosim |
| benches/ | ngspice decks, one a figure, the shared rig around the converter, and the logic testbench |
| scripts/ | pulse-width extraction, bench figures and the datasheet's plots |
| model/ | the Python model of the converter, its block runs and their decks |
| flow/ | the OpenROAD flow's configuration, constraints and script for the control logic |
| tests/ | unit tests of the scripts, their input cases, and planted faults |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | the datasheet and its plots, design notes, the design review and recorded runs |
