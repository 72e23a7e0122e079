# Design notes

Each entry is a failure met while building the converter, with its cause and the fix that went in. Every figure here is from plain ngspice block benches or single converter runs (`signoff sim`) made outside CI, on 2026-12-22 for the first converter and on 2026-12-23 for the sign-detection change and the drawn amplifier, at the corner named (tt where none is), with the number of mismatch seeds where mismatch was on. Figures are from the schematic unless they say extracted.

## Converter deck stalled at the first logic event

The first whole-converter runs stopped with "Timestep too small" a nanosecond after the logic drove any line into the analog blocks (at 1 ns, then at the reset release and the first CLK edge once the earlier events were moved). The sensor was modelled with behavioural current sources, `I=ddt(C(t) * v(e, in))`, and their derivative state did not survive the event-driven breakpoints of d_cosim. A small deck with the amplifier, the logic and plain capacitors ran, and the same deck with the ddt() sources failed. The sensor is now a charge-defined capacitor, `q='(1p + v(dcf)*1f) * v(e, inx)'`, which gives the same charge and lets dC change during a run.

## Bias start-up device left on

The first start-up pull-up was one 0.42/20 PMOS with its gate at ground. It sourced about 0.5 uA, more than the release device (gate on n1) could sink, so the start-up transistor stayed on and the core ran at 580 nA instead of 250 nA. The pull-up is now three such devices in series (tens of nA) and the release device is 4/0.5. The core then runs at 242 nA at tt, 252 nA at ss_cold and 235 nA at ff_hot, with the kick node below 0.1 V.

## d_cosim library name

`ngspice vlnggen` names the shared library after the last `.v` file among its arguments, so SystemVerilog sources give a library called `.so`. The Makefile links the objects that vlnggen compiled into `build/cosim/vitra_ctrl.so` itself.

## Current amplifier gain 1.5% low

In the first camp the mirror input's drain was the sensing node itself, so it moved with every excitation edge and the mirrored charge came out 1.5% low, differently for rising and falling edges. Two units of the lvt output cascode now sit between each input node and its mirror, and a replica cascode holds both mirror drains near 0.32 V. The step per edge at 200 fF is now 19.86 to 19.94 mV against 20 mV.

## Integrator droop between edges

With 1.4 Gohm of output resistance per side, V_d sagged by 0.13% of a step at V_d = 160 mV between edges. Longer loads, longer cascodes and the 0.32 V mirror drains raised it to about 5.6 Gohm.

## Comparator too slow

A first comparator with L = 1 loads and lvt pairs took about 100 ns on the 11 mV/us ramp. The loads' gate capacitance limited each stage. L = 0.5 loads, smaller second-stage and gain-stage pairs and 2:1 output mirrors brought it to 49.5 ns at tt. It is 63 ns at ss_cold, over the 50 ns target, which shortens the pulse end by 0.7 mV of ramp and so does not move tau to first order.

## Comparator offset from the output inverter

The gain-stage output rests near 0.63 V while the first output inverter tripped near 0.9 V, which showed up as 0.1 to 0.3 mV of systematic offset and a long delay on slow ramps. The first inverter is now skewed to trip near 0.65 V.

## CPU time

One whole-converter run (the convert deck, 740 us simulated, every block at transistor level with the logic in d_cosim) took 60 s of CPU at tt on this machine, so about 80 s a simulated millisecond on one thread.

With the amplifier of bleeders and cancel, the startup bench at the ff corners takes about 18 minutes a run, against about 1 minute at ss, because ngspice takes steps of a few nanoseconds through the slow ramp's first tens of microseconds, where the supply is a few tens of millivolts. Node voltages there are smooth, with no oscillation, and a schematic camp behaves the same. An rshunt of 1e12 ohm made it slower, and neither Gear integration nor a looser trtol helped, so the steps were limited by convergence at picoampere currents rather than by truncation error. The startup deck now sets abstol to 100 pA and vntol to 10 uV, and the ff_hot run takes 3.2 minutes with the same figures (one `signoff sim` run of startup at ff_hot, extracted, 0.372 against 0.375 us after the fast ramp in the CI run before, the slow ramp's 5% point equal to seven digits). The CI run before that change took 30 min 37 s. The crossing configuration that runs in CI holds only the corner where the bias and the comparator once failed (ss_cold_low_rc), and `make crossings` runs all four.

## Offset under mismatch was a lost polarity

Two mismatch samples of the offset bench gave -57 and -6 fF for the positive polarity. Re-running one sample with mismatch in one block at a time (same draw) showed that it was no linear offset. After a toggle the integrator starts from zero and has 10 us to ramp above the comparator's threshold. The margin is 10 us x (dI_B - I_D + D) / 8 pF plus one edge, minus the comparator offset, where D is the amplifier's chopped DC differential current. At 50 fF that is about 15 mV, while D (6.3 nA sigma, 7.9 mV in 10 us) and the comparator offset (6.7 mV sigma) each took half of it, so the converter settled into wrong-sign pulses. The linear part, from block benches over 20 seeds, was 5.2 fF sigma from camp (sink mirrors and loads alike), 0.07 fF from idac and nothing measurable from the comparator.

The amplifier's gx/gr mirror units are now series pairs of w=2 l=20, the current-source units w=2 l=16, and the loads and CMFB diode series pairs of standard-Vt w=2 l=16. Over 10 seeds this gave 2.6 fF sigma of linear offset and 2.3 nA of D, at the same 2.5 uA. The CMFB phase margin went from 83 to 70 degrees (tt, ss_cold and ff_hot). The comparator's offset, 6.7 mV sigma against 1.7 mV in the budget, is still open, as is a larger acquisition ramp (dI_B = code + 4 units would double it), which changes the plan's dI_B rule.

## Comparator offset not yet reduced

Block runs over 20 seeds tried more preamp current (up to 1.5 uA), input pairs up to 24/2 and longer or wider preamp and second-stage loads. The best (2.68 mV sigma, 58.7 ns fall delay at tt) used long-L loads, which at ss_cold pushed the preamp outputs down to 0.50 V, collapsed the second stage's tail and stretched the fall delay to about 400 ns. No version met offset, delay and headroom together, so the cell stays as it was. Wider, shorter loads and a lower load Vsg are the next things to try.

## Sign-detection change

### Logic bench read a pulse's sign before it was set

The first run of the new self-checking bench reported 4.49 CLK periods for a change from +10 to -10 fF at one edge phase, against 2.5 in the plan's walk. An edge-by-edge trace showed the logic right: the first negative pulse started 2.49 periods after the change. The bench's wait loop and the block that records each pulse's sign both ran on the falling edge of PWM, and the loop read the old sign, so it skipped the first pulse of the new sign. The loop now reads CK2 at that edge, as a reader of the pin would.

### dI_B ratio spread too wide

The first dI_B array of code units (w=0.5 l=11.2 against the l=10 units of I_D) gave 0.894 of I_D at tt, but with 2.2% sigma over 30 seeds two samples fell below 0.85. The ratio depends only on the units' matching, so every unit now has four times the area at the same W/L. A narrower dI_B unit (w=0.9 l=20 against w=1 l=20) gave 0.972 instead of 0.9, because the kit's narrow-width effect raises the narrow device's current, so the arrays differ in length instead: w=1 l=18 for the reference and I_D, w=1 l=20 for dI_B. That gives 0.900 at tt and 1.17% sigma, 0.865 to 0.916 over 30 seeds.

### Steering charge of the DAC (idac-tail-charge)

The first converter carried 0.3 V between the integrator nodes at some steering edges, so the charge on the DAC's bus and tails was a listed risk. With the new steering the arrays swap at every CLK edge, but V_d at those edges is a few millivolts. benches/idac_charge.sp runs the DAC through the steering of a settled conversion with a 2 us pulse into nodes held at vdd/2 +- V_d/2 and compares the charge with -2 I_D tau. At tt it leaves 0.12 fF of dC equivalent at V_d = 0, -1.05 fF at +20 mV and +1.30 fF at -20 mV, so about -0.06 fF per mV of V_d at the swaps. In a settled conversion at 50 fF V_d stays under about 15 mV at the swaps, so the steering charge is at most about 1 fF of the offset row's 25 fF, under the third that would call for a fix. No change was made.

### Drawn amplifier added 4.8 fF of offset

The first extracted camp gave the converter -5.26 and -4.21 fF of offset at tt, nominal, against -0.30 and +0.09 fF for the schematic. The chop lines coupled unequally into the nodes ahead of the chopper (dx-chopt 2.76 fF against dr-chopt 1.22 fF, loada-chopt 1.28 fF against loadb-chopt 0.53 fF). A charge coupled there at a chop edge leaves through whichever output the switch connects after that edge, so the chopper rectifies it into a charge of one sign every CLK period, as a signal would be. The chop lines now run at the top of the switch rows with a supply track beside them, the chop columns have vss shields on both sides, and each pair of nets before the chopper has equal stubs and tracks. Every pair now sees the same coupling to each chop line within 0.05 fF, and the offset is +0.004 and +0.15 fF (extracted, tt, nominal).

### Single conversions ring between about 25 and 60 fF

Single conversions at +50 fF came out 1.09, 2.52, 1.74, 2.14, 1.89, 2.02 and 1.95 us after the first window (offset bench, extracted, tt, nominal), a ringing with a pole near -0.5, where the plan expects a memory pole between +0.05 and -0.15. V_d in an inactive half period of a 50 fF run shows why: the 5 mV of an edge arrives nothing for about 1 us, then ramps and is complete about 2.5 us after the edge, for both edges. The amplifier is class A. On a rising edge its gate line gx (about 5.4 pF of mirror gates, 1.5 pF of MIM and 0.3 pF of wiring) is raised by the 0.5 uA of its sources before the mirror takes the charge, and on a falling edge the output sinks can only fall from 250 nA to zero. A pulse shorter than the arrival ends before its own window's edge has arrived, and the rest goes to the next conversion. Where the pulse ends inside the ramp, a short pulse leaves more for the next one, which is the ringing. At 10 fF the pulse ends before any of the edge arrives, every time, so nothing rings; at 100 fF and above the pulse outlasts the ramp.

The sum of the pulses is exact, so the linearity, offset and sign rows hold. The amplifier of the third chopped-current attempt below (bleeders and a delayed common-mode cancel) moved the ringing rather than removing it. At +50 fF after +200 fF the pulses are now 1.17, 2.19, 1.94 and 1.96 us (samesign record), but a step from +70 to +100 fF now rings at 3.35, 4.15, 3.85, 4.02, 3.93 and 3.98 us against 3.96 us (points record), where the first amplifier settled at once, and the second pulse after reset is 9.40 us against 7.95 us (clockstop record). The fourth pulse after each recorded event is within about 2% of the settled width. The cause of the ringing at 100 fF was not traced here; it is traced in "Single conversions after a change" below.

### Chopped DC current of the amplifier over its row

The row asks for the amplifier's chopped DC differential current within +-5 nA at mean +- 3 sigma over 10 samples at tt. The first drawn camp gave 2.09 nA sigma, -6.93 to +5.60 nA (benches/chop_current.sp). Attempts, each run as a 10-seed block bench:

1. First converter: gx/gr mirror units, sources, loads and CMFB diode enlarged to series pairs of long devices (recorded in the first converter's notes above).
2. Every unit enlarged within the present device list (sources 6/20, mirror, sinks and tails 3/20, loads 3/20) with the bias lowered to 0.72 of its value: 2.12 nA sigma over the same seeds on the schematic (-6.73 to +5.96 nA), with the CMFB margin down from 72 to 63 degrees and the falling-edge transfer near its 0.1% budget at ss_cold. Mismatch switched on one group at a time showed sources, loads, sinks and mirror sharing D (0.97, 0.86, 0.89 and 0.63 nA of the resized cell's 1.70 nA). Not taken, because it slows the edge transfer above.

D falls mainly with bias current, and the falling edge sets how low the bias can go.

3. Halving the whole bias with a common-mode charge cancel beside it did not work: at half bias the differential charge took about 8 us to reach 99.9% at tt, because the transfer speed is the common-gate device's gm over the input node's capacitance. The common-gate devices therefore keep their 500 nA, and bleeders of 250 nA (stacks of four w=2 l=20 from a diode of the same stack) take half of it away at inx and inr. The mirror, sinks and loads then run at half current, as stacks of larger units (sources six w=3 l=16, mirror and sink units three w=1.35 l=18, loads six w=3 l=16), and D falls with them. The slewing of gx that the large edge charge caused is removed by a delayed common-mode cancel: a starved inverter from ibias with a 4x4 um MIM capacitor drives a cancel line that falls 0.29 to 0.45 us after chop rises, once E has risen, and rises 6 to 10 ns after chop falls, before E falls. Two 15x15 um MIM capacitors couple it into inx and inr. The mirror gates now give gx enough capacitance for the input loops, so their MIM capacitors were removed (input-loop phase margin 65 degrees on the schematic). On the schematic the cell gave -3.68 to +3.76 nA (10 samples, tt) and 1.00 nA sigma over 40 samples, and on the drawn cell -4.08 to +3.90 nA (1.33 nA sigma, 10 samples, extracted, tt). The layout has 213 devices against 96 and 111,366 um2 against 40,890 um2. The CMFB phase margin fell from about 70 to 54.7 degrees at ff_hot (limit 50), and the cancel is sized for the 0.8 V excitation, so it cancels about 90% of the common-mode charge at 1.8 V. Taken.

### Comparator slower than 60 ns on a ramp

The new cmp_delay row (benches/cmp_delay.sp) missed at its first run: 56.9 ns rising and 60.5 ns falling at tt, 68.3 and 72.3 ns at ss_cold, against 60 ns at every corner. On a slow ramp the comparator stays linear until it trips, so its delay is the sum of its stages' time constants. Probing each stage against its static value at the trip point gave about 9 ns for the preamp, 6 ns for the second stage, 42 ns for the gain stage and 10 ns for the inverters at tt. The gain node's time constant is its capacitance times the stage's output resistance.

Doubling the gain stage's current (1 uA) and taking the second stage to 750 nA gave 41.7 ns at tt and 52.4 ns at ss_cold, but 71.2 ns at ss_cold_low_rc in `make crossings`, and it raised the comparator's current by about 1.7 uA, because the gain stage's fold and output branches follow its tail. Shortening the gain stage's mirrors and sinks to L = 0.15 lowers the gain node's resistance with no current, and the gain stage went back to 500 nA. The second stage stays at 750 nA. The delay is now 25.4 ns at tt and 41.1 ns at ss_cold, at 2.93 uA for the comparator at tt (schematic; cmp_delay, `signoff sim` at tt, and `make crossings`). The systematic offset went from 0.1 to 0.55 mV, and a scratch run of the same deck with a +-30 mV sweep over 20 mismatch seeds gave 6.5 mV sigma, as before.

### Redrawn amplifier

The amplifier of the third chopped-current attempt was drawn again with layout/camp.py in the same style (common-centroid mirror, sink and source arrays, CMFB tails in the order tpx tnr tnx tpr, bleeders mirrored about their diode, ABBA loads). The delay and cancel lines were given the chop lines' treatment: they run at the top of their channel above a supply track, between vss shields, left of every node ahead of the chopper. Every pair of nets ahead of the chopper sees the same coupling to each of chop, chopb, chopt, cancel and the delay nodes within 0.026 fF (extracted netlist of `signoff run signoff/camp.toml`). The cell passes that run with 213 devices at 111,366 um2. Its nominal offset is -1.03 and +0.97 fF for the two polarities (offset bench, one `signoff sim` run at tt without mismatch, extracted) against -0.29 and +0.27 fF on the schematic, with an intercept of +0.03 fF, and one extra supply track above the switched nets did not change it. The cause was not found, and the wiring capacitance on gx and gr (about 0.33 pF each) is one unchecked candidate. It is well inside the offset row. By estimate each 0.1% of mismatch between the two cancel capacitors gives about 1 fF of offset, and whether the kit's MIM model carries mismatch was not checked.

### Bias stuck at half current after a slow ramp at a crossing corner

At ss, 1.62 V, 0 C with low resistors and capacitors (ss_cold_low_rc, `make crossings`), the bias after the 1 ms supply ramp settled at 124 nA, against 271 nA after the 1 us ramp. The start-up device XMS1 was still on and held gp at n1. At that corner n1 sits near 0.52 V, where the standard-Vt release device XMS2 sinks less than the three-device pull-up sources, so kick stayed high and the cell found a second operating point. The bench missed it, because it judged each ramp against its own final current. XMS2 is now an nfet_01v8_lvt of the same size, and both ramps end at 271 nA there (scratch runs at ss_cold, ss_cold_low_rc, ff_hot_low and ff_hot_high_rc, then `make crossings`, both with the extracted amplifier). The startup bench now judges both ramps against the larger of the two final currents, so a ramp that ends at a lower operating point gives no figure and fails. It fails that way on the old cell at ss_cold_low_rc.

## Model, flow and planted faults

### Comparator noise dominated the resolution estimate

The first run of the model (`signoff sim signoff/vitra.toml model`, extracted amplifier, schematic comparator) gave 1.96, 1.89 and 1.96 fF rms at tt, ss_cold and ff_hot against the 1 fF row. The comparator took 1.89, 1.83 and 1.87 fF of it, the amplifier 0.50, 0.45 and 0.57 fF and the DAC 0.17 fF. Every edge moves V_d by only 0.1 mV per fF, so a conversion of 1 fF is 0.4 mV at the comparator's input, and the comparator's threshold noise at two pulse ends 40 us apart was 0.59 mV rms (about 105 nV/rtHz to some 20 MHz at its gain node). Its preamp had a gain of about 4 on a node of about 10 fF, and the input-referred noise of such a stage over its own bandwidth is about kT over gain times capacitance, whatever its current.

The comparator was redesigned for noise. The preamp's pair is now two nfet_01v8_lvt of w=20 l=0.5 in weak inversion on a 3.75 uA tail, with long-L lvt diode loads and a cross pair of ratio 0.7 (gain about 19), and two small MIM capacitors from each input to the opposite preamp output cancel most of the pair's Miller capacitance. The preamp's output pole (about 25 ns) now sets most of the delay and filters the noise. The second stage runs at 500 nA with lvt devices, and the gain stage's fold has three units. Scratch runs of the comparator alone (`signoff sim` of its delay and noise decks at tt, ss_cold, ff_hot and ss_cold_low_rc, schematic) gave 127, 128, 131 and 123 uV rms of sampled difference (about 32 nV/rtHz white), a resolution share of 0.34 to 0.36 fF, delays of 42.3, 49.1, 37.9 and 40.0 ns against 60 ns, no hysteresis, and 5.7, 4.4, 8.1 and 5.9 uA of supply against 2.9 uA before. The model then gave 0.64 fF rms at tt (`signoff sim signoff/vitra.toml model --corner tt`, extracted amplifier), with the comparator's share at 0.36 fF and the amplifier's at 0.50 fF.

### Comparator delay under mismatch

A scratch mismatch run of the delay deck (20 seeds at tt, with a wider trip sweep) on the low-noise comparator gave 95 to 190 ns in some samples against 60 ns, and one trip point lay outside the deck's +-3 mV sweep. The gain stage's mirrors, fold and sink were minimum devices (w=0.42 l=0.15). Their mismatch gave a mirror error of about 60% rms, which the preamp pair had to make up, so at the trip point the pair was almost fully steered and slow to turn. The mirrors and fold are now w=1 l=0.15 with a ratio of 2, the sink and pull-down w=1 l=0.5, and the preamp's cross pair has a ratio of 0.68. Over the same 20 seeds the delay is 35.3 to 45.4 ns (38.3 ns nominal at tt), the offset 2.1 mV sigma (-5.5 to +7.1 mV at 3 sigma), and the supply 5.94 uA at tt (`signoff sim signoff/vitra.toml cmp_delay --corner tt --samples 20`, schematic). That is about twice the plan's 3 uA for the comparator, which the power row carries. Its noise share in the model is 0.367 fF at tt (`signoff sim signoff/vitra.toml model --corner tt`). Other variants were tried in scratch runs and did not reach both the delay and the offset; they were not recorded. The rows cmp_delay_mismatch and cmp_offset now hold the comparator to 60 ns in every sample and to the plan's 10 mV at 3 sigma. They run at tt. `make crossings` runs the same 20 samples at ss_cold and the three crossing corners, where the delay spans 33.3 to 57.3 ns and the worst sample (ss_cold, sample 3) is within 3 ns of the limit, and the offset is -5.8 to +7.3 mV at 3 sigma (doc/records/crossings_cmp_delay.txt).

The delay deck's static sweeps had to widen to +-12 mV to find every sample's trip point. With the kit's models each 5 uV step then needed gmin stepping, and a run took 2.5 minutes. The deck now finds each trip point with a 100 uV sweep and measures it with a 5 uV sweep over 1 mV around it, which gives the same trip points and delays (38.316 and 38.45 ns nominal, 45.071 and 45.38 ns in sample 13) in 15 s.

The first CI run with the two-step sweep (clean clone of 7b30329) failed the faults check. With the comparator's inputs swapped, the upward sweep found no rising output, the deck stopped on the missing trip point, and the cmp_delay row gave no value, which the check does not count as caught. The static sweeps now take the output's first crossing in either direction. A correct comparator gives the same trip points and delays (38.316 and 38.45 ns at tt), and the swapped one now gives 6073 ns, which fails the row.

### DAC codes above 26 at the slow corner

The model's resolution-against-code record at ss_cold jumped at codes 27 to 31 (gains of 25.6 to 100 ns/fF against 15.6 at code 26). I_D and dI_B always flow into the integrator nodes, and the CMFB takes their sum, 7.6 nA per code, out of the amplifier. At ss, 1.62 V, 0 C with high resistors its range ends near code 26: the noise run's common mode rose from 0.82 V at code 10 to 0.93 V at code 24 and 1.03 V at code 26, then jumped to 1.52 V at code 27. Transistor runs at ss_cold (`signoff sim signoff/vitra.toml convert --at code=N --corner ss_cold`, 700 us each) agree. At code 26 the common mode settled at 1.055 V and the full-scale pulses were 3.00 and 3.03 us. At code 27 the pulses were still right (2.85 us), but the common mode was still climbing, from 1.05 V at 100 us to 1.30 V at 700 us. At code 31 it climbed by about 45 mV per CLK period to 1.56 V, the pulses at +200 fF collapsed and changed sign, and at -200 fF they were 7.1 us wide against about 2.6 us. These runs start from the operating point. After a supply ramp code 26 fails at ss_cold, because the DAC lifts the common mode out of the CMFB's range before the amplifier is biased, so only code 10 is specified (datasheet, DAC code). The model's code record now prints the noise run's common mode and flags a code whose node capacitance has moved more than 5% from code 1's (15.6 pF against 9.1 pF at code 27), and the plot marks those codes. A first fix put two noiseless DC sources on the nodes of the noise run to take the DAC's currents back out, on the idea that the DAC runs only during a pulse. That was wrong, because the steered currents always flow into one node or the other, so the op with the DAC's current in the nodes is the converter's, and the fix was dropped before it was committed. Widening the range would need more standing current in the amplifier's loads, and so a new layout of the amplifier, and was not attempted, because the specification asks for code 10.

### A standard-Vt release device no longer fails the start-up row

The first choice for the second planted circuit fault was the start-up slip that `make crossings` once found (XMS2 of standard Vt). Planted in a scratch copy, it passed the bias_startup row at ss_cold_low_rc: 0.39 us and 271 nA after both ramps (`signoff sim signoff/vitra_crossings.toml startup`). The half-current state was seen before the start-up deck got its 100 pA and 10 uV tolerances, and the present deck steps past it. Whether the state is real at that corner was not settled, so the lvt device stays, and the fault was not taken.

### Model against the transistors

The model takes the edge step at five dC from a run of the amplifier with its loads, I_D and dI_B against the node voltage from a DC sweep of the DAC, the integrator's capacitance from the transimpedance at 1 kHz in the noise run, and the comparator's delay from its delay deck. Its gain agreed with the two-point run of the whole converter within 0.43, 0.11 and 0.54% at tt, ss_cold and ff_hot on the first runs (`signoff sim signoff/vitra.toml model`, extracted amplifier, earlier comparator). The per-device noise of the noise run must add up to ngspice's total within 1%, and each of bias_beta's four res_high_po pieces is checked to make noise at 1 kHz, so a name that the parse misses or a silent resistor fails the bench. The thesis integrates the one-sided density between -1/2T and +1/2T, which counts it twice. The model integrates it from 1 Hz to 1/2T, which for white noise equals the exact variance S T / 2 of a window of length T.

### Flow

The stock flow on sky130_fd_sc_hd gives 46 cells and 10 flip-flops. The tree builder took the gates that see clk or cmp as data for macros and padded the comparator's data path with about 3.3 ns of delay buffers, which broke setup against the 5 ns bound on the crossings between the clk and cmp clocks. CTS_ARGS now carries -no_insertion_delay. The worst hold path (0.07 ns at the fast corner) runs from the clk port through the tree to the chop output, a clock used as data, and the repair cannot add hold buffers on a clock net, so it stays under the flow's 0.1 ns hold margin but above zero.

The first CI run with the flow bench (clean clone of ff213a1) failed all three flow rows: the flow's make stopped with "No rule to make target 2_1_floorplan.sdc". `make test` runs signoff under make with -k and -j, and the flags and job server reached ORFS's own make through MAKEFLAGS, which then built its stages out of order. flow/run.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, and a run under an outer `make -k -j 3` then gave the same figures as a run from the shell (0 violations, 0.557 ns setup, 0.073 ns hold). The rest of that run's rows were met, with the resolution estimate at 0.616 to 0.671 fF (stretch row missed), in 1531 s.

## CI time

The CI runs of 296f11a, 3f807c0 and 3987b6b took 1931, 1958 and 1748 s on 8 cores, and their simulations added up to about 245 run-minutes: linearity 57 (19 a corner for 6.86 ms simulated), offset 56 (30 samples), sign, sign_unequal and sign_small 91, startup 9, the model 7 and the comparator's 23 runs 7. The converter decks took about 2.8 CPU minutes a simulated millisecond against the plan's 1. A machine of 2 cores would have needed over two hours. The notes below find where a converter run's time goes, what each deck needs to simulate, and what was cut.

### Where a converter run's time goes

The profile deck is the convert deck cut to 240 us at +200 fF (six conversions), run by `signoff sim` at tt on one thread with the extracted amplifier, the logic in d_cosim and `rusage all` after `run`. As the decks were (50 ns maximum step from `.tran 50n`), it took 8477 time points (7576 accepted, 901 rejected) and 24819 Newton iterations, 2.9 a point. Of its 36.3 s of analysis, 22.8 s went into loading the matrix, that is evaluating about 490 transistors and 800 capacitors at each iteration (0.92 ms an iteration, under 2 us a transistor), 6.5 s into factoring and 2.8 s into solving 2723 equations with 17052 nonzeros. The schematic amplifier gave 8382 points, 24478 iterations, 2563 equations and 31.6 s, so the extraction's capacitors cost about 13%.

In a settled CLK period of that run there were about 643 accepted points. The 50 ns ceiling alone sets 400 of them. Each CLK edge adds about 100 in the next 0.5 us: the clock's input buffer, the bridges' 1 ns ramps and the inverters that they drive in the blocks, at steps of 10 to 50 ps, then E's 20 ns edge 100 ns later and the amplifier's first response. The pulse end (comparator, steering lines, pwm driver) and the amplifier's charge arrival about 1.3 us after the rising edge add about 20 points each. Time points were read from the runs' waveform files and sorted by the fastest-moving node at each step (a scratch run that saved every node).

The points are set by ngspice's truncation-error control, and that is tighter than usual here. With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in every run log), so every edge takes more and smaller steps and about one step in nine is rejected. Raising it back with `set xtrtol=7` cut the profile to 2830 points and 9953 iterations at a 200 ns step, but the solver then crossed the comparator's output edge in one step of up to 140 ns, so the logic saw the pulse end late by up to a step. The settled pulses of an offset sample at +50 fF alternated between 2.078 and 1.915 us, where trtol 1 gives 2.007 us to within 3 ns, and trtol 3 alternated by 0.07 us as well. trtol stays at 1.

The same profile, with one thing changed at a time (points accepted/rejected, iterations):

| change | points | iterations | settled pulses at +200 fF |
|---|---|---|---|
| none (50 ns step) | 7576 / 901 | 24819 | 7.9542, 7.9517 us |
| 200 ns step | 4369 / 1042 | 19052 | 7.9553, 7.9527 us |
| 500 ns step | 3720 / 1034 | 17445 | 7.9192, 7.9202 us |
| 1 us step | 3622 / 1077 | 17729 | 7.9542, 7.9529 us |
| 200 ns, bridges of 10 ns edges | 4463 / 1157 | 20461 | 7.9615, 7.9588 us |
| 1 us, CLK edges of 20 ns | 3691 / 1114 | 18360 | 7.9515, 7.9495 us |
| 200 ns, Gear integration | 5580 / 1455 | 23615 | 7.9552, 7.9526 us |
| 50 ns, KLU | 7616 / 922 | 25369 | 7.9539, 7.9516 us |
| 1 us, device bypass | 3571 / 1009 | 17008 | first pulse 0.35 against 3.50 us |
| 1 us, chgtol 1e-13 | 2291 / 568 | 11168 | 7.5863, 8.0987 us |

The maximum step beyond 200 ns gains little, because the edges and the rejected steps remain, and at 500 ns the settled width moved by 0.4%. Slower bridge or CLK edges only spread the same inverter transitions over more steps. Bypass and a looser charge tolerance change the result. KLU gives the same points and widths within 0.4 ns but factors and loads the matrix faster: 24.5 s against 31.7 s for Sparse 1.3, ngspice's default here, at the 200 ns step. The same run alone on this machine took 36.3, 43.1 and 64.7 s on three occasions with the same iterations, so the table gives counts. The decks of the rows now use a 200 ns maximum step and KLU (benches/rig.inc), which alone took the tt runs of those decks from 2.8 to about 1.6 CPU minutes a simulated millisecond with eight runs side by side (linearity 11.2 minutes for 6.86 ms).

### What each deck needs to simulate

The figures script skips every conversion that saw a change of dC, and the three after it, and the records show the pulses settled by then. After reset at +200 fF the first pulses were 3.50, 9.39, 7.88 and 7.96 us, and after +50 to -50 fF they were +0.20 (old sign), -1.21, -2.28, -2.05 and -2.07 us against -2.068 settled (offset deck, sample 1, run of 057a278). So the fourth whole conversion after a change is within 0.02 us, and later conversions repeat to about 3 ns, except near +-100 fF, where they alternate by about 0.01 us for many conversions.

| deck | before | now |
|---|---|---|
| convert | 740 us, +200 fF for 8 conversions of which 4 used, -200 fF for 10 of which 5 used | 382 us, 1 used at each sign |
| drift, at each temperature | the same as convert | 462 us, 2 used at each sign |
| offset | 600 us, 4 used at +50 and 3 at -50 fF | 382 us, 1 used at each sign |
| linearity | 6.86 ms, 19 conversions a point, 15 used (16 at the first) | 2.14 ms, 6 conversions a point (5 at the first), 2 used |
| sign, sign_small | first step after five conversions, then steps 200 or 210 us apart, 3.62 and 1.82 ms | first step after four conversions, then steps 120 or 130 us apart, 2.29 and 1.17 ms |
| sign_unequal | the same, 3.42 ms | the same, but each change of sign only 80 us before its setup step, 1.73 ms |
| power | 500 us, mean over the last 8 conversions | unchanged |

The plan averaged 16 conversions a linearity point. Because the charge balance makes the mean exact up to the change of the integrator's residue, fewer do as well once they are settled and even in number. From the linearity run of 057a278 at tt, the nonlinearity recomputed from 4 conversions starting at each of the eight positions after the skip lies between 0.362 and 0.369 %FS against 0.360 from all, 2 conversions give 0.356 to 0.387 and 3 give 0.366 to 0.408, because single pulses near +-100 fF alternate. The deck first kept 4 and, after the CI runs below, keeps 2, whose spread stays under half of a tenth of the row's margin. A change in sign_unequal needs to be followed by its setup step only after its first pulse of the new sign, which the row wants within 4 CLK periods, so that step now comes 80 us after it. The sign steps now wait three conversions, so that at least two pulses of the new sign have started before the next step, and every latency came out the same.

### Figures before and after, at tt

Each row's bench at tt (`signoff sim signoff/vitra.toml ... --corner tt`): before is commit 057a278, then the 200 ns step and KLU on the old decks, then the shorter decks as well. The last column is a tenth of the margin of the before figure to its limit.

| row | limit | before | step and KLU | now | a tenth of the margin |
|---|---|---|---|---|---|
| conversion (+200, -200 fF) | 4 to 10 us | 7.9527, 7.9503 us | 7.9533, 7.9511 | 7.9557, 7.9512 | 0.20 us |
| nonlinearity | 1 %FS | 0.3604 | 0.3607 | 0.3754 | 0.064 |
| sign_detection, 16 latencies | 4 periods | 0.485 to 2.485 | the same 16 | the same 16 | 0.15 |
| sign_unequal, 8 latencies | 4 periods | 0.985 to 2.485 | the same 8 | the same 8 | 0.15 |
| sign_small_mismatch, 40 latencies | 4 periods | 0.485 to 2.485 | the same 40 | the same 40 | 0.15 |
| offset, 30 samples, 3 sigma | +-25 fF | -6.983 to +6.153 | -6.940 to +6.114 | -6.784 to +5.989 | 1.80 fF |
| drift | 2 % | 0.2560 | 0.2013 | 0.1868 | 0.17 |
| power | 36 uW | 16.6105 | 16.6093 | 16.6093 | 1.9 uW |
| model_gain | 3 % | 0.6189 | 0.6096 | 0.5940 | 0.24 |

The latencies match to 1e-4 periods, and stayed the same when the first step of the three sign decks moved one conversion earlier (a fourth run of those decks at tt). The drift moved most, by 0.055 with the step and 0.015 with the shorter deck, because it is the spread of three widths that each moved by a few nanoseconds. The "now" figures are from the runs of each deck as committed: all rows first, then drift again after its change of sign moved to 50 ns after the window start so that each side keeps two conversions, offset with one conversion a side, the three sign decks with their first step one conversion earlier, and linearity, convert, the model and sign_unequal at their last lengths. With four conversions a point the nonlinearity was 0.3541. With eight runs side by side, the tt subset of the rows' converter benches took 137 run-minutes before (with scratch runs beside it), 74 with the step and KLU, and 48.6 with the shorter decks as well, before the offset deck's cut to one conversion a side (`scripts/cpu_time.py` on the run folders).

### Block benches

The first CI run with the shorter converter decks (clean clone of 7447b9f, empty HOME, nothing else running) ended SIGNOFF PASS on all three configurations in 788 s, with 98.5 CPU minutes for the three signoff runs and 99.2 run-minutes of simulation, too close to 100. Of that, the start-up bench took 8.4 minutes for three runs (297 s at ff_hot, with 8.4 Newton iterations a point while the slow ramp's supply is a few tens of millivolts) and 1.6 more at the crossing corner, and the comparator's 27 delay runs 7.6 minutes, most of it in their DC sweeps, where nearly every point needs gmin stepping.

A second CI run after the cuts below (clean clone of 37be293) took 829 s, 102.6 CPU minutes and 102.2 run-minutes. The decks that it had not changed took from 7% less to 21% more time than in the first run (convert 3.23 against 3.01 minutes, offset 19.0 against 23.0), because runs on this machine vary that much, so the linearity, convert and sign_unequal decks were shortened further as told above.

The start-up deck had a 100 ns maximum step over all 1.3 ms. It now runs the 1.3 ms at steps of up to 1 us for the final currents and the slow ramp, then 100 us again at steps of up to 100 ns for the fast ramp, with the slow copy's supply held at zero by `alter`. The bias current and the slow ramp's figure are unchanged at every corner (244.373, 200.907 and 313.199 nA, 0 us). The fast ramp's settling moved from 0.414 to 0.172 us at tt, stayed 0.382 us at ss_cold, went from 0.312 to 0.379 us at ff_hot and stayed 0.425 us at ss_cold_low_rc, against 100 us (a tenth of the margin is 10 us). It depends on the step by a few tenths of a microsecond, because the current approaches its 95% level slowly and the figure takes its last crossing: one run of 1 us steps gave 0.138 to 0.887 us and one of 10 ns steps in the second run 0.302 to 0.829 us. The runs took 78, 23 and 198 s against 139, 63 and 297 s (`signoff sim` at tt, ss_cold and ff_hot with other runs beside them), and 24 s against 93 s at the crossing corner.

The comparator's coarse sweeps now step 200 uV instead of 100 uV. The fine sweeps still cover 0.5 mV either side of the coarse crossing, so every trip point, delay and offset of the 20 samples and the nominal run at tt came out the same (38.316 and 38.45 ns, 35.335 to 45.38 ns, -5.50 to +7.13 mV at 3 sigma), with 126 000 Newton iterations a run against 159 000.

### Result

The third CI run (clean clone of ee7aded, empty HOME, nothing else running) ended SIGNOFF PASS on all three configurations in 633 s on 8 cores, of which the signoff runs took 10.2 minutes. They took 77.0 CPU minutes, and the 137 simulations 76.7 minutes of run time: offset 16.7, sign 11.1, linearity 9.9, sign_small 8.9, sign_unequal 7.7, the comparator's delay runs 6.2 with the fault's and the crossing corner's, start-up 5.7 with the crossing corner's, the model 3.8, convert 2.4, drift 2.0 and the rest 2.5. Because one run can take a fifth longer than another here, the figure to plan with is about 77 to 93 CPU minutes, under 100, and about 40 to 50 minutes of CI on 2 cores.

### Nonlinearity at ss_cold was an artefact of an odd count

The CI runs of the shortened decks gave 0.153 and 0.126 %FS of nonlinearity at ss_cold, against 0.485 in the CI run of 296f11a. At ss_cold the pulses at +-150 fF alternate by about +-0.4 us and the alternation does not decay (-5.60, -6.40, -5.61, -6.41 us and so on at -150 fF), and the old deck averaged 15 of them, an odd count, which biased each of those points by about 0.03 us. A run of the old deck at ss_cold with only the 200 ns step and KLU (`signoff sim`, scratch configuration) gave 0.461 from its 15 conversions a point, 0.121 from the first 14 of the same pulses, and 0.150 from the first 4 or the first 2. The even counts of the present deck measure the transfer, and the old figure overstated the nonlinearity. The alternation itself belongs to the open item on single conversions.

### How CI time is measured

ngspice's `rusage` on this build reports wall time: two runs of one deck on one core each reported 209 s, against 102.6 s alone, for both "Total elapsed time" and "Total analysis time". Every deck therefore ends with `rusage all`, and `scripts/cpu_time.py` adds up each run's elapsed time per bench, which bounds the simulations' CPU time from above while no core runs two of them. `make test` also runs signoff under GNU time, whose user and system seconds are the CPU time of everything that the three configurations ran, simulations, flow, DRC and LVS together. Both are printed before the verdicts.

## Single conversions after a change

### Trace of one edge's charge

benches/edge_transfer.sp runs two copies of the front end (bias, amplifier, integrator, DAC and comparator as a load), one with the sensor at +dC and one at rest, with CLK as chop, E 100 ns after each CLK edge, the steering of an inactive window and the integrator released 0.5 us before the falling edge at 40 us. V_d of the copy at rest is subtracted, so what remains is the charge of dC alone. It prints the dead time (1% of the edge's step), the times to 50%, 90% and 99.9% from the CLK edge, and it writes V_d, gx, gr, inx, inr and the cancel line. Run with the extracted amplifier of the committed layout (`signoff sim` of the bench in a scratch configuration, at dC = 30, 50, 100 and 200 fF):

| corner | edge | dead time | 50% | 90% | 99.9% |
|---|---|---|---|---|---|
| tt | falling | 0.36 us | 1.06 to 1.08 us | 1.88 to 1.92 us | 4.96 to 5.04 us |
| tt | rising | 1.05 to 1.09 us | 3.94 to 4.06 us | 5.07 to 5.08 us | 8.22 to 8.24 us |
| ss_cold | falling | 0.39 us | 1.16 to 1.19 us | 2.04 to 2.09 us | 5.34 to 5.48 us |
| ss_cold | rising | 1.18 to 1.22 us | 2.69 to 5.03 us | 6.51 to 6.57 us | 9.66 to 9.69 us |

The arrival does not depend on dC: from 30 to 200 fF every time moved by under 0.15 us, except the rising edge's 50% point at ss_cold, which falls in a flat part of the curve. So no differential slewing sets it. The traces show what does: the cancel line fell 1.37 us after chop rose at tt and 1.71 us at ss_cold, where the cell's comment and the schematic give 0.35 us at tt. Until then both inputs sat 0.25 V above their level with E's charge on them, the common-gate devices were off, and the sources slewed gx and gr up to 0.86 and 0.82 V. When the cancel fell, the inputs were driven to 0.37 V, the common-gate devices emptied gx and gr to 0.58 and 0.43 V, and the mirrors stopped until the sources had recharged them, about 4 us later. The differential charge came in two parts, as seen in the converter before: a part while the cancel was awaited and the rest once gx and gr had recovered.

The cause was the drawn delay line. In the extracted cell the delay node carried 76 fF of wiring, against about 40 fF of MIM and gates that the starved 125 nA discharges on the schematic, and 27 fF of it lay beside the delayed line, the output of the inverter that the delay node drives, so the starved current also had to swing that capacitance against the inverter's own gain. The delay and delayed bus columns were neighbours, and so were their tracks in each channel.

### The delay line redrawn

The lines in the chop channel now run chop, chopb, chopt, delayed, cancel, starve, delay, so the delay node lies between the starve node, which follows it while the switch is on, and the vss shield. The starve source is three units (375 nA) and the delay capacitor 6 by 6 um, so the drawn wiring, now 74 fF with none to the delayed line, is less of the delay. The extracted cancel line falls 0.35 us after chop rises at tt, 0.51 us at ss_cold and 0.27 us at ff_hot (the edge_transfer bench's traces), later than E's latest edge (200 + 20 ns after CLK) at every corner. The layout passes DRC and LVS (signoff/camp.toml), at 111,370 um2.

The edge's charge now arrives as on the schematic, for both edges: at tt the falling edge gives 0.36, 1.07, 1.92 and 5.04 us (dead time, 50, 90 and 99.9%) and the rising edge 0.57, 1.37, 2.38 and 5.62 us; at ss_cold the rising edge's 99.9% is at 6.31 us and at ff_hot at 4.89 us. In the converter (`signoff sim` of the records at tt) the step from +70 to +100 fF now gives 3.584, 3.999, 3.978 and 3.980 us against 3.980 us settled, where it gave 3.35, 4.14, 3.86 and 4.02 us, and the second pulse after reset at +200 fF is 8.108 us against 7.952 us, where it was 9.39 us.

### What still rings

The settling rows' decks, run at each corner on the redrawn cell (third pulse, worst event, in fF): settle_step 2.72 at tt, 3.36 at ss_cold and 2.80 at ff_hot; settle_sign 2.49, 2.63 and -1.45; settle_reset -0.20, -0.32 and -0.31. Pulse by pulse, the events that still miss are the steps to 30 to 50 fF, whose pulses (1.2 to 2 us) end while the rising edge's charge arrives: +200 to +50 fF at the first phase gave +53.8, -7.3, +2.4, -0.7 and +0.3 fF for pulses one to five at tt, and -10 to -40 fF at the second phase +25.6, -9.0, +2.7, -1.0 and +0.5 fF, a pole near -0.35. The steps between 70 and 100 fF are within 0.25 fF from the third pulse on, at every corner. The fourth pulse after every event is within 1.04 fF and the fifth within 0.66 fF at every corner, so the rule for single readings moves from the fourth pulse within 2% to the fifth pulse within 1 fF.

What remains is the speed of the input loop itself. Its unity-gain frequency is 154 kHz at tt (phase margin 66 degrees, input_loop bench), set by the mirror's transconductance against the gate capacitance on gx, with the common-gate device's pole, gm over the 3.6 pF of the input node, about 2.2 times higher. Three attempts to make it faster were run on the schematic amplifier at tt unless said. Where a capacitor of 70 fF was added on the delay node, the schematic's cancel fell 0.33 us after chop, as the drawn cell's does; without it, the schematic's delay node has no wiring and the cancel fell at 0.09 to 0.16 us.

1. The whole amplifier at twice its bias (one diode unit for ibias), without the 70 fF, so the cancel fell 0.09 us after chop, before E: 50% of the rising edge at 0.84 us and 99.9% at 3.44 us, settle_step 0.66 and settle_sign -0.99 fF, a chopped DC current of -3.36 to +4.93 nA at mean +- 3 sigma over 10 samples (-3.19 to +3.16 nA for the present schematic; the drawn cell has given about a quarter more than its schematic), and 4.2 to 4.9 uA in the amplifier. Not taken: the chopped-current row would not hold, and the timer would fire before a late E.
2. A third less gate on gx, with the 70 fF: mirror and sink units of two devices in series instead of three, and tails of two w=0.9 l=6 (input loop 291 kHz and phase margin 55 degrees, 54 at ss_cold; CMFB 56.8 degrees at ff_hot; chopped current -3.34 to +3.10 nA). settle_sign -1.18 fF, against -2.24 fF for the present schematic with the same 70 fF, and settle_step 2.57 fF: the steps to 50 fF settle by the third pulse, but the steps to 30 and 40 fF still ring with a pole near -0.3. Not taken: no row is met by it, and it needs the mirror array drawn again.
3. A fast loop, with the 70 fF: mirror and sink units of one device, tails of one w=0.9 l=6, and ten source units and eight bleeder stacks a side (1.25 uA in each common-gate device, 250 nA still in the mirror). The input loop reached 731 kHz with 47.5 degrees of phase margin (45.6 at ss_cold, 50.6 at ff_hot), and settle_sign gave -0.13 fF. But this loop takes E's common-mode charge in before the cancel falls, and the cancel then drives both inputs about 0.14 V below their level, which empties gx and gr for about 2 us: 99.9% of the edge took 3.16 and 4.35 us, settle_step gave 10.3 fF (+100 to +70 fF, where single pulses alternated), and the larger source and bleeder currents gave a chopped DC current of -6.09 to +5.92 nA over 10 samples. Not taken.

A fourth, smaller try on the drawn cell: the cancel capacitors cut from 15 to 14.5, 14 and 13.5 um a side, so that the cancel's 0.86 pC at 1.8 V no longer exceeds E's 0.8 pC of common mode. It balanced the two edges (50% at 1.16 and 1.25 us with 14 um, where the committed cell gives 1.07 and 1.37 us), but settle_sign gave 2.38, 2.13 and -2.20 fF and settle_step 2.59 and 2.87 fF (14.5 and 14 um) at tt, no better than the committed cell within the 0.3 fF that the solver alone moves these figures (next section). Not taken.

So the ringing comes from a class-A input loop that is both slow and fed a common-mode charge that a timed cancel can only meet late, because E's edge comes 50 to 200 ns after CLK. Settling by the third pulse needs the loop several times faster at the same chopped current, and with it a common-mode cancel that acts at E's edge rather than at a time after CLK. That is a change of the amplifier's architecture, so settle_step, settle_sign and edge_transfer stay open (signoff/pending) with the figures above.

### What a fix needs: a study

To see whether the two causes together account for the ringing, the fast loop of the third attempt was run once more on the schematic, with its cancel capacitors driven not by the cell's timer but by an ideal pulse source of the bench through 1 kohm, falling and rising with E's own edges (a study outside the design: an ideal source may not stand in the IP). At tt settle_step gave 0.15 fF for the third pulse (second -2.59 fF) and settle_sign 0.02 fF (second -1.25 fF), against 10.3 fF (settle_step, with the common-gate replica at its former width) and -0.05 fF (settle_sign) for the same loop with the timed cancel, so both rows would be met with margin by the third pulse, and the settle_sign events by the second within 1.3 fF. The same source on the present loop and on the second attempt's stopped ngspice at the reset release (time step too small at 5 us) and gave no figure, so their share was not measured.

A realizable cancel was then tried in the same way: a detector of E's rising edge on the input nodes (two nfet_01v8_lvt of w=0.42 l=1 with their gates on inx and inr, their drains on a node pulled up by two 125 nA source units, so that they carry about 50 nA each at the input level set by the level diode), whose inverted output pulls the starve node to vss beside one remaining 125 nA starve unit. While chop is high, the cancel then fell about 30 ns after E rose, and it still rose as soon as chop fell. With the fast loop it gave 0.14 fF for settle_step's third pulse at tt (second -2.70 fF) and 0.11 and 0.06 fF for settle_sign's at tt and ff_hot, so it does what the ideal source did. With the present loop it gave -1.66 fF for settle_sign at tt, against -2.24 fF with the timer, so the detector alone is not enough. Four of these eight schematic runs stopped with ngspice's time step too small 0.7 to 10 ns into a rising CLK edge (the fast loop at ss_cold, the present loop's settle_step, and both runs of the second attempt's loop), so the detector's fast switching must first be made to simulate reliably. None of it is in the cell.

The fix therefore needs two things at once, which is a change of the amplifier's architecture and gets a reviewer's reading before it is built (the proposal's reading and its cases P1 to P13 are in doc/design_review.rst): a common-mode cancel that acts at E's edge, which a timer from CLK cannot do while E may come anywhere from 50 to 200 ns after it (an excitation driven by the IP itself, which changes the ports and the bench, or a detector of E's edge on the input nodes that fires the cancel), and an input loop near 700 kHz whose chopped DC current stays within 5 nA, where the third attempt's larger source and bleeder currents gave -6.09 to +5.92 nA (larger source and bleeder units, or a common-gate device whose gm does not come from more current).

### The edge-transfer row's limit

With an arrival that is one exponential of time constant T after the dead time, the pole that it adds to the loop at a pulse of width tau is about -(tau/4T) exp(-(tau - t_dead)/T). For the steps of the settling rows, whose shortest pulses are 1.2 us (30 fF), to keep that under about 0.15 with a dead time of 0.35 us, T must be under about 0.3 us, so 99.9% arrives within about 2.5 us of the CLK edge. The row's limit is 2.5 us on both edges, and the bench prints the dead time and the 50% and 90% times beside it. In the attempts above the 50% time followed the settling results more closely than the 99.9% time, because a late common-mode disturbance can hold the last 0.1% back after most of the charge is in.

### In CI

The CI run of 16b9dff (clean clone, empty HOME, nothing else running) gave the same edge-transfer figures as the runs above to five digits, and third-pulse errors of 2.51, 3.38 and 2.73 fF for settle_step, 2.57, 2.63 and 1.78 fF for settle_sign and -0.25, -0.39 and -0.29 fF for settle_reset (tt, ss_cold, ff_hot). The earlier runs had given 2.72, 3.36 and 2.80, 2.49, 2.63 and -1.45, and -0.20, -0.32 and -0.31 fF with the same decks and the same drawn cell; the only difference was the names of the cell's internal nets after the stacks became subcircuits, which reorders ngspice's matrix. So a third-pulse figure moves by up to about 0.3 fF from the solver alone, which is worth remembering against a 1 fF row. In that run the fourth pulse after every event was within 0.99 fF and the fifth within 0.90 fF.

The redrawn delay line changed other rows too (CI of 16b9dff against CI of ee7aded): the nonlinearity fell from 0.375, 0.126 and 0.290 to 0.073, 0.082 and 0.036 %FS, because the pulses near +-100 and +-150 fF no longer alternate (at ss_cold and -150 fF they are now -6.019, -5.987, -6.016 and -5.990 us, where they alternated by about 0.4 us); the offset went from -6.78 to +5.99 fF to -4.39 to +4.47 fF, the chopped DC current from -4.09 to +3.90 nA to -3.05 to +2.80 nA, the drift from 0.19 to 0.25 %, and the supply power from 16.6 to 17.0 uW, which was not traced further. `make crossing-chop_current` afterwards gave -2.37 to +2.15, -3.69 to +3.53, -3.90 to +3.70 and -2.34 to +2.14 nA at ss_cold, ff_hot_low, ss_cold_low_rc and ff_hot_high_rc (10 samples each), where the earlier cell gave up to -5.30 to +5.09 nA at the low-resistor crossings, so that open item is closed.

### CPU time of the new rows

In the CI run of 16b9dff, settle_step took 19.5 minutes of simulation over its three corners, settle_sign 7.2, settle_reset 4.4 and edge_transfer 2.3, 33.4 minutes together, and the signoff runs 132.1 CPU minutes in all (GNU time), with 18.5 minutes of wall time and about 20.5 minutes for the whole of .ci/run. The decks that did not change took 98.7 minutes against 77.0 in the CI run of ee7aded, with the same Newton iterations and time points (linearity at tt: 175,519 against 175,633 iterations, 272 against 193 s, the matrix load 1.09 against 0.76 ms an iteration), so this machine ran about 28% slower in that run; the convert deck alone afterwards took 45 s against 59 s in the run. At the speed of the ee7aded run the total would be about 103 minutes, over the 100 planned, and it stays an open item (ci-time). The linearity, offset and sign decks were not shortened, because single conversions do not yet settle by the third pulse.

## Every block drawn

The integrator, the DAC, the comparator and the bias are now drawn like the amplifier, each by its own script in layout/ on the shared helpers of layout/kit.py, and each passes its own configuration (signoff/integ.toml, idac.toml, cmp.toml and bias_beta.toml: DRC, LVS, extraction and one row at every corner). signoff/vitra.toml simulates all five extractions. The figures below are from `signoff run` of each block's configuration and from `signoff sim signoff/vitra.toml BENCH --corner tt` on 2026-12-24, extracted.

### Integrator

The vss bottom plate first took its via2 under a capacitor, which Magic's rules refuse (capm.8 and via2.4). A met3 tab below the plate now carries the via. The two output tracks of each row first lay 1 um apart and coupled outp to outn by 28.9 fF. At 3 um it is 20.6 fF. The capacitance of outp and of outn to ground, reset open, agrees within 0.013% at tt (8.440 and 8.441 pF, integ_match).

### Bias

The drawn bias gave clean DRC and LVS at the first try. Its block bench first lost its figures after the second transient, because ngspice keeps a vector with the plot it was made in, so the figures now cross to the second run as text. A measure of the upper crossing also failed when the current never overshot, and signoff counts a failed measure as a failed run, so that measure runs only after an overshoot. The bias settles within 5% 0.50, 1.07 and 0.42 us after the fast ramp (tt, ss_cold, ff_hot) at 244, 201 and 313 nA. With the start-up device removed, a scratch run took 54 us instead of 0.46 us, so the bench sees a start-up that does not work.

### DAC

With every bus column left of the array, each tail track crossed the array from its edge, the tails carried 29 to 165 fF, and benches/idac_charge.sp moved by -0.47 fF of dC per mV of V_d against -0.06 on the schematic. The bus now runs under the array's centre with the nmos group left of it and the pmos group right of it, which brought the tails to 20 to 105 fF. Three drawing faults were then met and fixed: the two switch groups' tracks crossed the bus at the same heights and shorted the steering gates onto db in LVS (the pmos group now starts half a track pitch higher, and the script asserts it), the half-pitch offset left a 0.13 um met2 notch between via2 pads (now joined), and array rows with channels of different heights put the centroid off in um though it held in rows and columns (every row now has the busiest row's channel). The reference and bits 1 to 4 of both arrays now sit at the centre within 1 nm, and bit 0's single units at (-0.35, -0.18) and (+0.35, -0.18) um.

In the converter the first extraction stopped ngspice 1 ns into every run ("timestep too small", trouble with node e). It ran with the default solver instead of KLU, and with KLU it ran only after 2 pF was put on node e, at five times the Newton iterations of the schematic DAC (160,387 for the convert deck). A bisection over the extraction's 711 capacitors found no single one responsible, and grounding every capacitor that touched outp or outn (instead of coupling it) brought the iterations down to the schematic's. The steering gate tracks ran beside the output tracks in the switch row's channel, about 1.5 fF from each gate to its output. The outputs now lie between vss and a vdd shield and the four steering gates between two vdd shields at the top of the channel, which removed that coupling. KLU still needed 635,398 iterations for the first 60 us where the default solver needed 4,259, so the converter decks now use ngspice's default solver (benches/rig.inc and settle_reset.sp), whose convert run took 67 s against about 44 s before the DAC was drawn.

The tails' wiring is inherent in a spread common-centroid array, and the steering charge stays at about -0.29 fF of dC per mV of V_d (idac_charge at tt: -4.86 and +6.90 fF at +20 and -20 mV), five times the schematic's. At the 15 mV that V_d reaches at the swaps this is about 4 fF, which shows in the converter: the nonlinearity rose from 0.073 to 0.26 %FS at tt and the full-scale pulse fell from 7.98 to 7.78 us, while the offset is -5.1 to +6.6 fF at 3 sigma over 30 samples (signoff sim at tt, all five blocks drawn). Spacing the tail tracks 2 um apart cut their capacitance by only 7% for 15% more area, and was not kept.

### Comparator

Drawn like the amplifier, with every net on a met3 column, the comparator took 120 ns at tt and 150 ns at ss_cold: the gain node, the first inverter's output and the output ran side by side, and each preamp output carried 25 to 45 fF. It is now an nmos row and a pmos row facing each other across one routing channel with short local tracks. Where an nmos and a pmos stub met at one x in that channel they shorted, so the placement now keeps them apart. The shared transistor drawer's 0.62 um source and drain regions cost 4.4 ns at ss_cold in junction capacitance against the schematic's 0.29 um, so the script draws its devices with tight contacts. Moving the sources to the far sides, the inputs below the nmos row, and the tracks to a 0.6 um pitch took ss_cold from 77.7 to 63.6 ns, turning the first inverter's drains away from the gain track took it to 57.6 ns, and turning the preamp loads so that their gates cross the diffusion took it to 56.0 ns. The input columns first came within 1.2 um of the MIM bottom plates (capm.2b and capm.11), and the 1.5 um capacitors got no via3 from the shared MIM drawer, which now places one at the centre of a plate too small for its array. The pair and its loads are split into parallel halves for their common-centroid rows, with the same totals.

The delay is 45.5, 56.0 and 39.4 ns (tt, ss_cold, ff_hot, cmp_block). In a scratch configuration with the schematic bias, one of 20 mismatch samples at tt gave 62.6 ns, where its gain stage was steered at the trip point (mid_p - mid_n 143 mV against 38 mV nominal). In signoff/vitra.toml, with every block drawn, the 20 samples give 42.9 to 53.8 ns and an offset of -8.2 to +8.8 mV at 3 sigma, so both rows hold, with less margin than the schematic's 35.3 to 45.4 ns and -5.5 to +7.1 mV.

### The model against the drawn DAC

With every block drawn, the model's gain first missed the transistors by 4.2% at tt (8.12 us against 7.78 us at 200 fF), because the model had no term for the DAC's steering charge. A block run now takes it (model/decks/idac_steer.sp): the drawn DAC is stepped through one settled conversion with the integrator nodes following the V_d that the model gives at each swap, at five points of the span, and the charge beyond the ideal currents' -2 I_D tau goes into the charge balance, odd in dC. At tt it is -6.0 fF of dC at full scale, and the gain error is 1.09% (`signoff sim signoff/vitra.toml model --corner tt`). A run's first conversion sets the tails up, and the second repeats each later one to 10 aC, so the run measures the second.

The model's noise check also stopped on the drawn bias, whose dummy resistor pieces have both ends on vss and make no noise. Pieces with both ends on one net are no longer counted.
