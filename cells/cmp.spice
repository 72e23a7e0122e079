* cmp: continuous-time comparator for the integrator nodes, out high when inp > inn

.subckt cmp vdd vss ibias inp inn out

* bias and tails, 250 nA units
XMB    ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode, long L
XMT1a  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1b  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1c  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1d  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1e  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1f  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1g  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1h  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1i  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1j  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1k  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1l  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1m  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1n  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT1o  tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preamp tail 3.75 uA
XMT2a  tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage 500 nA
XMT2b  tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage 500 nA
XMT3a  tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage 500 nA
XMT3b  tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage 500 nA

* preamp
* The preamp sets the noise. Its pair runs in weak inversion, and its long-L loads have a
* low gm, so they add little. Its output pole, about 24 ns, is most of the delay and filters
* the noise, so a faster preamp would be noisier.
* The pair and its loads are split into parallel halves for the common-centroid layout.
XM1a1  pre_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, lvt for low flicker
XM1a2  pre_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, lvt for low flicker
XM1b1  pre_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, lvt for low flicker
XM1b2  pre_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, lvt for low flicker
XML1a1 pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ diode load, low gm, lvt for headroom
XML1a2 pre_n pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ diode load, low gm, lvt for headroom
XML1b1 pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ diode load, low gm, lvt for headroom
XML1b2 pre_p pre_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=3 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ diode load, low gm, lvt for headroom
XMX1a1 pre_n pre_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.475 l=3 ad=0.1378 as=0.1378 pd=1.53 ps=1.53 $ cross pair, ratio 0.68, gain 17
XMX1a2 pre_n pre_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.475 l=3 ad=0.1378 as=0.1378 pd=1.53 ps=1.53 $ cross pair, ratio 0.68, gain 17
XMX1b1 pre_p pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.475 l=3 ad=0.1378 as=0.1378 pd=1.53 ps=1.53 $ cross pair, ratio 0.68, gain 17
XMX1b2 pre_p pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.475 l=3 ad=0.1378 as=0.1378 pd=1.53 ps=1.53 $ cross pair, ratio 0.68, gain 17
* Each input also drives a capacitor to the opposite output, which cancels most of the
* Miller part of the input capacitance (80 fF without them).
XCN1a  inp pre_p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about the input device's gate-drain overlap
XCN1b  inn pre_n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about the input device's gate-drain overlap

* second stage
XM2a   mid_p pre_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for tail headroom at ss
XM2b   mid_n pre_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for tail headroom at ss
XML2a  mid_p mid_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ diode load
XML2b  mid_n mid_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ diode load
XMX2a  mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross pair, ratio 1/2
XMX2b  mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross pair, ratio 1/2

* gain stage, rail to rail at node gain
* On a ramp the delay is the sum of the stages' time constants. The PMOS mirrors are short to
* keep the output resistance, and so the time constant, of node gain low. A mirror error must
* be made up by the pair, so the mirrors are wide and the sink long: with minimum devices the
* error reached 60% rms, left the pair almost fully steered at the trip point, and tripled
* the delay in some mismatch samples.
XM3a   mirror_n mid_p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt for headroom
XM3b   mirror_p mid_n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt for headroom
XMM3a  mirror_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, short for speed
XMM3b  mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, short for speed
XMU3a  gain mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, gain 2
XMU3b  gain mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, gain 2
XMF3a  sink mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold to sink, gain 2
XMF3b  sink mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold to sink, gain 2
XMS3   sink sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink diode, long for matching
XMD3   gain sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down, matches diode

* output inverters
* The first inverter is skewed to trip near where node gain rests at balance, to keep the
* systematic offset low.
XMI1p  invert gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low threshold
XMI1n  invert gain vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong, low threshold
XMI2p  out invert vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives logic input
XMI2n  out invert vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives logic input

.ends cmp
