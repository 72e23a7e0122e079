# vitra-duty datasheet

vitra-duty reads a differential capacitive sensor (a MEMS accelerometer or pressure cell of 1 pF +- dC per side) and puts dC out as the width of a pulse on one digital pin. A microcontroller measures the pulse with a timer input and reads the sign from the half of the conversion that holds it. The IP runs on SKY130 at 1.62 to 1.98 V and 0 to 70 C, converts +-200 fF into +-8 us at the nominal code, and takes 17.0 uW at 1.8 V, 27 C and +100 fF (power row of the CI run of commit 16b9dff, extracted current amplifier). Near dC = 0 it takes more, because the comparator's inputs then rest near its threshold and its output switches several times a conversion.

Each figure below says whether it comes from the model, from the schematic, or from extracted layouts, and which run made it. The table of electrical characteristics is from the CI run of commit 5d90013 with all five blocks extracted; the prose sections still quote the CI run of 16b9dff (extracted current amplifier, other blocks schematic) and the records made before the other four blocks were drawn, where they name them. The resolution is an estimate from small-signal noise analysis (ngspice has no periodic noise analysis), and is labelled so wherever it appears.

## How it works

```
            E (0 to 0.8 V, follows CLK)
            |
     C_x ===+=== C_r                      I_D, dI_B (y, db)
            |                          +-------------------- idac <-- iref, code[4:0]
  inx ------+------ inr                |
   |                 |                 v
 +-+-----------------+-+  outp  +-----------+      +-----+   cmp   +-------------+
 | camp: common-gate   |========| integ     |=====>| cmp |-------->| vitra_ctrl  |--> pwm
 | CA, SA1/SA1b, CMFB  |  outn  | 2 x 8 pF  |      +-----+         | logic       |
 +---------------------+        +-----------+         ^            +-------------+
     ^ ib_ca      ^ chop             ^ cs             | ib_cmp      ^ clk, rst_n
     |            +------------------+----------------|-------------+ chop, cs, y, db
 bias_beta ---------------------------------------------+
```

The excitation E steps the sensor's common electrode between 0 and 0.8 V after every CLK edge. The current amplifier (camp) holds both sensing nodes at about 0.46 V, takes in the charge of each edge, and passes half of the difference to the integrator through the chopper SA1, which runs at CLK. Every edge therefore adds 0.1 mV per fF to the integrator's differential voltage V_d, with the sign of dC. A conversion lasts two CLK periods (40 us at 50 kHz) and takes four edges.

The discharge DAC (idac) steers two currents into the integrator: I_D (4 nA x code) and dI_B (0.9 of I_D). Outside the pulse they oppose each other and swap at every CLK edge, so they leave no net charge. During the pulse both discharge the integrator, and the pulse ends when the comparator (cmp) sees V_d cross its threshold. Charge balance over a conversion gives

    tau = 2 dC V_E / I_D

which is 8.0 us at 200 fF and code 10 (40 ns/fF). The gain depends only on V_E, the amplifier's mirror ratio and I_D against IREF, so process and temperature drop out to first order. The integrator is never reset in normal operation, so every pulse removes charge that the sensor delivered and the sum of the signed pulses is exact.

The control logic reads the comparator at every rising CLK edge in the sense of its polarity POL. A charge on the other side toggles POL at once, and the pulse starts at that same edge if the window that opens is the new polarity's active window. A change of sign reaches the pin within 2.5 CLK periods.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 50 kHz, 50% duty, CMOS levels |
| rst_n | input | active low; release it while CLK is low, at least 1 us from a rising edge; assert it after any stop of CLK |
| inx, inr | analog | sensing nodes, C_x = 1 pF + dC on inx, C_r = 1 pF - dC on inr, held near 0.46 V |
| iref | analog | 128 nA reference current drawn out of the pin |
| b0 to b4 | input | static DAC code, I_D = 4 nA x code, 10 specified (see DAC code) |
| pwm | output | the pulse, for up to 10 pF |

The sensor's common electrode is driven by the system with E: 0 to 0.8 V, high while CLK is high, changing 50 to 200 ns after each CLK edge so that the chopper has switched before the charge arrives.

## Timing

```
 CLK    __|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|_________|
 E      ___|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|_________|‾‾‾‾‾‾‾‾‾|________
 CK2    __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
           <- CK2-high window -><- CK2-low window ->
 pwm    ______________________|‾‾‾‾‾‾‾‾|_____________________________   dC > 0
 pwm    __|‾‾‾‾‾‾‾‾|_____________________________|‾‾‾‾‾‾‾‾|__________   dC < 0
```

CK2 is CLK divided by two, and goes high at the first rising CLK edge after rst_n is released. Each conversion is one CK2-high window followed by one CK2-low window, each one CLK period long. CK2 is internal, so the microcontroller counts windows from the release of rst_n: the first whole CLK period after release is a CK2-high window. A pulse always starts at a rising CLK edge, the start of its window.

| pulse in | meaning |
|---|---|
| a CK2-low window | dC > 0, width = gain x dC |
| a CK2-high window | dC < 0, width = gain x abs(dC) |
| the whole window | over-range; the integrator is reset in the first half of the next window |

## Reading single conversions

The mean of the signed pulses follows dC exactly, because every pulse removes charge that the sensor delivered. A single pulse, however, carries the edges that arrived since the last pulse ended, so some pulses do not give the magnitude. Read the magnitude from the fifth pulse after any of the events below, or from a mean over several conversions. In the settling decks of the CI run of 16b9dff at tt, ss_cold and ff_hot the fifth pulse after a step, a reset or a change of sign was within 0.90 fF of the settled width, the fourth within 0.99 fF, and after a reset at +200 and -100 fF the third was within 0.39 fF (extracted current amplifier). At smaller dC, such as +-50 fF, the third pulse after a reset is more than 1 fF off (a run at +-50 fF, tt and code 10, with the settling deck's reset timing), so the fifth-pulse rule applies after a reset too.

| event | first pulses after it (tt) | record |
|---|---|---|
| reset | 4.76, 8.11, 7.94, 7.95 us at +200 fF | clockstop |
| over-range, then -200 fF | +13.02 (old sign), -12.96, -5.90, -8.05, -7.94 us | overrange |
| new sign, +300 to -200 fF | -4.81, -8.10, -7.94, -7.94 us | overrange |
| a step of more than about 100 fF toward a small value | +200 to +10 fF: -0.36 (other sign), +0.32, +0.40, +0.40 us | samesign |
| a pulse over 10 us | the next pulse is about one edge short | overrange |
| a stop of CLK | over-range pulses of either sign until rst_n is asserted | clockstop |

Single conversions ring after a change, because the charge of the edge that opens the active window reaches the integrator over a few microseconds (at tt half of it after 1.37 us and 99.9% after 5.6 us, edge_transfer in the CI run of 16b9dff), and pulses of 30 to 50 fF end while it arrives: from +200 to +50 fF the pulses were 1.49, 2.17, 1.94 and 2.01 us (samesign record), and the third pulse after a step to 40 or 50 fF was up to 3.38 fF from the settled width (CI run of 16b9dff). Steps between 70 and 100 fF settle by the third pulse: 3.58, 4.00, 3.98 and 3.98 us from +70 to +100 fF against a settled 3.98 us (points record). The records are the runs of `make records` at tt (extracted current amplifier, other blocks schematic) listed in doc/records.

## Over-range

Between 250 fF and about 390 fF at code 10 the pulse passes its window's second CLK edge. Single pulses then alternate around the right mean, and the gain follows dI_B (about 44 ns/fF) instead of I_D. A pulse that is still high when its window closes marks over-range, and fills the whole window on the pin. From about 390 fF every other conversion is over-range. The first pulses after a return into range follow the rule above.

## Small dC

Below about 5 fF the polarity can alternate from one conversion to the next, with short pulses of both signs. The charge is kept, so the mean signed width still follows dC through zero with no dead band: -0.076, +0.003 and +0.083 us at -2, 0 and +2 fF (deadband record, tt).

## DAC code

The code sets I_D and so the gain, 399 ns/fF at code 1 and 15.4 ns/fF at code 26 (model at tt, model_codes record) over the span that gives an 8 us full-scale pulse (200 fF, or 20 fF x code below code 10). Code 10 is the code specified. The specification's rows are set there, and no other code has been shown to work at every corner in a run from a supply ramp.

I_D and dI_B always flow into the integrator, and the amplifier's CMFB takes their sum, so a higher code needs more of the CMFB's range. At ss, 1.62 V and 0 C with high resistors and capacitors, code 26 fails after a supply ramp from 0 V (a 1 us ramp with no initial condition, +200 fF, all five blocks extracted, rst_n released at 15 us). The DAC's current lifts the integrator's common mode before the amplifier is biased, the CMFB is then out of its range and has no loop gain to pull it back, and the common mode stays high, so the pulses come out short. Code 26 settled there only in runs started from the operating point (`signoff sim signoff/vitra.toml convert --at code=N --corner ss_cold`, extracted current amplifier, 700 us each, described in the design notes), with the common mode at 1.06 V. In the same runs the common mode at code 27 was still climbing after 700 us, and at code 31 the pulses lost their sign. At tt, in runs from the operating point, code 1 converted +-20 fF and code 31 converted +-200 fF (2.55 to 2.56 us at code 31, convert_code1 and convert_code31 records, extracted current amplifier), and the model converts codes 27 to 31 at ff_hot (model_codes record).

## Electrical characteristics

Min and max are taken over the three corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with high resistors and capacitors, ff_hot at 1.98 V and 70 C with low ones) and, where a row has samples, over its mismatch samples. The resolution is an estimate from small-signal noise analysis.

<!-- characteristics: generated by scripts/datasheet_table.py, do not edit by hand -->
Figures of the CI run of commit 5d90013. Typ is the mean at tt, and for the latency and the start-up the slowest case at tt. The third-pulse rows give the event of largest error at each corner.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Full-scale pulse width | +-200 fF, code 10 | 7.69 | 7.78 | 7.97 | us | extracted, all five blocks |
| Duration gain | +-200 fF, code 10 | 38.4 | 38.9 | 39.8 | ns/fF | extracted, all five blocks |
| End-point nonlinearity | 9 points over +-200 fF | 0.137 | 0.208 | 0.489 | %FS | extracted, all five blocks |
| Resolution per conversion | estimate from .noise | 0.618 | 0.65 | 0.695 | fF rms | model |
| Zero-dC offset, untrimmed | mean +- 3 sigma, 30 samples, tt | -5.06 | 0.791 | 6.64 | fF | extracted, all five blocks |
| Full-scale drift | 0 to 70 C, tt | 0.385 | 0.472 | 0.558 | % | extracted, all five blocks |
| Sign-change latency | +-10 to +-200 fF, mismatch at tt | 0.485 | 2.49 | 2.49 | CLK periods | extracted, all five blocks |
| Supply power | converting, +100 fF, 1.8 V, tt | 17.1 | 17.1 | 17.1 | uW | extracted, all five blocks |
| Bias start-up, 1 us ramp | to 5% of final current, after the ramp | 0.362 | 0.465 | 0.943 | us | extracted, all five blocks |
| Bias start-up, 1 ms ramp | the same; 0 when settled before the ramp ends | 0 | 0 | 0 | us | extracted, all five blocks |
| CMFB phase margin |  | 56.6 | 60.1 | 60.3 | deg | extracted, all five blocks |
| Input loop phase margin | gx and gr | 65.8 | 66.5 | 67.8 | deg | extracted, all five blocks |
| Chopped DC differential current | mean +- 3 sigma, 10 samples, tt | -3.26 | -0.273 | 2.71 | nA | extracted, all five blocks |
| dI_B / I_D | code 10, 10 samples, tt | 0.886 | 0.896 | 0.916 |  | extracted, all five blocks |
| Comparator delay | 10 mV/us ramp | 38.9 | 45.5 | 56.1 | ns | extracted, all five blocks |
| Comparator offset | mean +- 3 sigma, 20 samples, tt | -8.24 | 0.262 | 8.76 | mV | extracted, all five blocks |
| Model gain against transistors | same corner | 0.674 | 1.09 | 1.26 | % | model |
| Edge charge transfer, 99.9% | full-scale edge, from its CLK edge, both edges | 4.63 | 5.31 | 6.2 | us | extracted, all five blocks |
| Third pulse after a step | four same-sign steps at two phases, against pulses 6 to 8 | 2.39 | 2.39 | 3.5 | fF | extracted, all five blocks |
| Third pulse after reset | +200 and -100 fF, against pulses 6 to 8 | -0.329 | -0.329 | 0.933 | fF | extracted, all five blocks |
| Third pulse of a new sign | +200 to -50 and -30 to +30 fF, against pulses 6 to 8 | 2.04 | 2.42 | 2.42 | fF | extracted, all five blocks |
<!-- end of characteristics -->

## Curves

The curves are generated by scripts/plots.py (`make plots`). The transfer curve and resolution against code come from the model's records (`make model-records`), with the transistor points of the linearity row from the CI run of commit 16b9dff. The plot marks a code as out of the CMFB's range where the model's operating point puts the common mode outside it. Because the model starts from the operating point, code 26 at ss_cold is not marked, although it fails after a supply ramp (DAC code). The sign change is the overrange record at tt.

![transfer](plots/transfer.png) ![resolution against code](plots/resolution_code.png) ![sign change](plots/sign_change.png) ![drawn blocks](layout.png)
