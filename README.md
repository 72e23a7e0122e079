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

Every figure is from the schematic (transistor level with estimated wire loads, logic in d_cosim), from the `signoff run signoff/vitra.toml` that `.ci/run` made on a clean clone of commit 0ea16c6 on 2026-12-22. It ended SIGNOFF OPEN: everything that failed is in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| full-scale pulse, +-200 fF, code 10 | 4 to 10 us | 7.95 us | 8.01 us | 7.91 us | convert |
| nonlinearity, 9 points | 1 %FS | 0.18 %FS | 0.04 %FS | 0.23 %FS | linearity |
| sign detection latency | 4 periods | 3.99 | 3.99 | 3.99 | sign |
| full-scale drift, 0 to 70 C | 2 % | 0.31 % | | | drift |
| CMFB phase margin | 50 deg | 71.6 deg | 70.0 deg | 69.4 deg | cmfb |
| supply power | 36 uW | 12.0 uW | | | power |
| bias start-up, 1 us and 1 ms ramps | 100 us | 0.16 us | 0.59 us | 0.03 us | startup |
| zero-dC offset, mean +- 3 sigma, 30 samples | +-25 fF | -26.9 to +30.9 fF, missed | | | offset |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 (Icarus, RTL) | | | logic |
| sign change between unequal magnitudes (project row) | 4 periods | 5.49, missed | 5.49, missed | 5.49, missed | sign_unequal |
| +-10 fF sign changes under mismatch, 5 samples (project row) | 4 periods | 1 sample loses a polarity | | | sign_small |

Resolution, the model's gain agreement and the flow are not built yet. At codes 1 (+-20 fF) and 31 (+-200 fF) the converter settles and converts, at 7.91 to 7.95 us and 2.54 to 2.55 us (`make records`, doc/records, tt).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| clk | input | 50 kHz, 50% duty, CMOS levels |
| rst_n | input | active low; release it while CLK is low, at least 1 us from a rising edge |
| inx, inr | analog | sensing nodes of C_x and C_r |
| iref | analog | 128 nA drawn out of the pin |
| b0 to b4 | input | static DAC code, I_D = 4 nA x code, 10 nominal |
| pwm | output | the pulse, 10 pF load |

CK2 goes high at the first CLK rising edge after rst_n is released, so the first whole CLK period after release is a CK2-high window, and windows alternate from there. A pulse in a CK2-low window means dC > 0, a pulse in a CK2-high window dC < 0. A pulse that fills its whole window marks over-range, and the integrator is then reset in the first half of the next window. The excitation E must change 50 to 200 ns after each CLK edge (high while CLK is high) so that the chopper has switched before the charge arrives. rst_n must be asserted after any stop of CLK, because a stopped clock freezes the steering and the integrator winds away.

Every pulse removes charge that the sensor delivered, so the sum of the signed pulses is exact, but a single pulse carries the edges since the last one and some pulses do not give the magnitude. Read the magnitude from the third pulse after any of the events below. The second is within about 3% at full scale, and the records in doc/records (`make records`, tt) show each case conversion by conversion.

| event | first pulses after it | record |
|---|---|---|
| reset | 4.70, 8.12, 7.94 us at +200 fF | clockstop |
| over-range, then -200 fF | +13.01 (old sign), -10.94, -7.75, -7.96 us | overrange |
| new sign, +10 to -200 fF | first pulse up to 1.5 times full scale, then one edge short if it passed 10 us | sign, overrange |
| step of more than about 100 fF toward a small value | +200 to +10 fF: -0.34 (other sign), +0.30, +0.41 us | samesign |
| a stop of CLK | over-range pulses of either sign until rst_n is asserted | clockstop |

Between about 25 and 60 fF the edge charge arrives while the pulse is still running, and single conversions ring after a change for about five conversions (+200 to +50 fF: 1.18, 2.51, 1.77, 2.10, 1.61 us against 2.0 us, samesign record). This is an open item of the current amplifier. Below about 5 fF the polarity can alternate from one conversion to the next, with short pulses of both signs, but the mean signed width still follows dC through zero with no dead band (-0.075, +0.004 and +0.082 us at -2, 0 and +2 fF, deadband record).

## Building and testing

```
make
make test
```

`make` builds the control logic into the d_cosim library (Verilator through ngspice's vlnggen). `make test` runs the unit tests of the measurement scripts and then `signoff run` on every configuration in signoff/. The project needs the `signoff` command, which is installed on the development machines. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. `make records` runs the long records kept in doc/records. The CI script `.ci/run` installs what the build uses (make, g++ and Icarus Verilog from the distribution, numpy and pytest from PyPI) and runs both commands.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist vitra_duty.spice |
| rtl/ | the control logic in SystemVerilog and its vector wrapper for d_cosim |
| benches/ | ngspice decks, one a figure, the shared rig around the converter, and the logic testbench |
| scripts/ | pulse-width extraction and bench figures |
| tests/ | unit tests of the scripts, their input cases, and planted faults |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design notes, the design review and recorded runs |
