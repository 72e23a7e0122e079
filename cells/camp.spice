* camp: fully differential common-gate current amplifier (K = 1/2) with CMFB and chopper SA1

.subckt camp vdd vss inx inr ibias chop outp outn

* bias input
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 125 nA
XMB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 125 nA

* pmos bias
XMB3 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMB4a pbias pbias mb4_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, 125 nA, long for matching, 1 of 6 in series
XMB4b mb4_1 pbias mb4_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMB4c mb4_2 pbias mb4_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMB4d mb4_3 pbias mb4_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMB4e mb4_4 pbias mb4_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMB4f mb4_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series

* input level
XMB5a vb pbias mb5_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, 1 of 6 in series
XMB5b mb5_1 pbias mb5_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMB5c mb5_2 pbias mb5_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMB5d mb5_3 pbias mb5_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMB5e mb5_4 pbias mb5_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMB5f mb5_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMB6 vb vb vlevel vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ common-gate replica, 1/4
XMB7 vlevel vlevel vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inputs near 0.45 V

* cascode level
XMB8a vc pbias mb8_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, 1 of 6 in series
XMB8b mb8_1 pbias mb8_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMB8c mb8_2 pbias mb8_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMB8d mb8_3 pbias mb8_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMB8e mb8_4 pbias mb8_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMB8f mb8_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMB9 vc vc vcbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica, 1/2
XMB10 vcbot vc vcmid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, series
XMB11 vcmid vc vcend vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, series
XMB12 vcend vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, series

* pmos cascode bias
XMB13 vcasp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMB14 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loads at 0.4 V Vsd

* bleeder bias
XMB15a vbleed pbias mb15_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, 1 of 6 in series
XMB15b mb15_1 pbias mb15_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMB15c mb15_2 pbias mb15_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMB15d mb15_3 pbias mb15_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMB15e mb15_4 pbias mb15_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMB15f mb15_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMB16a vbleed vbleed mb16_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleeder unit, 125 nA, 1 of 4 in series
XMB16b mb16_1 vbleed mb16_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 4 in series
XMB16c mb16_2 vbleed mb16_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 of 4 in series
XMB16d mb16_3 vbleed vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 of 4 in series

* common-mode reference, vdd/2
XMV1 vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal pair, about 90 nA
XMV2 vss vss vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal pair, own well

* input x
XMX1a gx pbias mx1_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMX1b mx1_1 pbias mx1_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMX1c mx1_2 pbias mx1_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMX1d mx1_3 pbias mx1_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMX1e mx1_4 pbias mx1_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMX1f mx1_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMX2a gx pbias mx2_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMX2b mx2_1 pbias mx2_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMX2c mx2_2 pbias mx2_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMX2d mx2_3 pbias mx2_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMX2e mx2_4 pbias mx2_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMX2f mx2_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMX3a gx pbias mx3_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMX3b mx3_1 pbias mx3_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMX3c mx3_2 pbias mx3_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMX3d mx3_3 pbias mx3_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMX3e mx3_4 pbias mx3_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMX3f mx3_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMX4a gx pbias mx4_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMX4b mx4_1 pbias mx4_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMX4c mx4_2 pbias mx4_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMX4d mx4_3 pbias mx4_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMX4e mx4_4 pbias mx4_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMX4f mx4_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMX5 gx vb inx vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, high gm
XMX6 inx vc nx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMX7 inx vc nx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMX8a nx gx mx8_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMX8b mx8_1 gx mx8_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMX8c mx8_2 gx vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMX9a nx gx mx9_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMX9b mx9_1 gx mx9_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMX9c mx9_2 gx vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMX10a nx gx mx10_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMX10b mx10_1 gx mx10_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMX10c mx10_2 gx vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMX11a nx gx mx11_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMX11b mx11_1 gx mx11_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMX11c mx11_2 gx vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series

* The bleeders take half of the common-gate current away from the input node, so the
* mirror, sinks and loads run at half current while the common-gate device keeps its gm.
XMX12a inx vbleed mx12_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleeder unit, 125 nA, 1 of 4 in series
XMX12b mx12_1 vbleed mx12_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 4 in series
XMX12c mx12_2 vbleed mx12_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 of 4 in series
XMX12d mx12_3 vbleed vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 of 4 in series
XMX13a inx vbleed mx13_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleeder unit, 125 nA, 1 of 4 in series
XMX13b mx13_1 vbleed mx13_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 4 in series
XMX13c mx13_2 vbleed mx13_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 of 4 in series
XMX13d mx13_3 vbleed vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 of 4 in series

* input r
XMR1a gr pbias mr1_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMR1b mr1_1 pbias mr1_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMR1c mr1_2 pbias mr1_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMR1d mr1_3 pbias mr1_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMR1e mr1_4 pbias mr1_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMR1f mr1_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMR2a gr pbias mr2_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMR2b mr2_1 pbias mr2_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMR2c mr2_2 pbias mr2_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMR2d mr2_3 pbias mr2_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMR2e mr2_4 pbias mr2_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMR2f mr2_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMR3a gr pbias mr3_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMR3b mr3_1 pbias mr3_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMR3c mr3_2 pbias mr3_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMR3d mr3_3 pbias mr3_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMR3e mr3_4 pbias mr3_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMR3f mr3_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMR4a gr pbias mr4_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ source unit, long for matching, 1 of 6 in series
XMR4b mr4_1 pbias mr4_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XMR4c mr4_2 pbias mr4_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XMR4d mr4_3 pbias mr4_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XMR4e mr4_4 pbias mr4_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XMR4f mr4_5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XMR5 gr vb inr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, high gm
XMR6 inr vc nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMR7 inr vc nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMR8a nr gr mr8_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMR8b mr8_1 gr mr8_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMR8c mr8_2 gr vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMR9a nr gr mr9_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMR9b mr9_1 gr mr9_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMR9c mr9_2 gr vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMR10a nr gr mr10_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMR10b mr10_1 gr mr10_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMR10c mr10_2 gr vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMR11a nr gr mr11_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMR11b mr11_1 gr mr11_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMR11c mr11_2 gr vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMR12a inr vbleed mr12_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleeder unit, 125 nA, 1 of 4 in series
XMR12b mr12_1 vbleed mr12_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 4 in series
XMR12c mr12_2 vbleed mr12_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 of 4 in series
XMR12d mr12_3 vbleed vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 of 4 in series
XMR13a inr vbleed mr13_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleeder unit, 125 nA, 1 of 4 in series
XMR13b mr13_1 vbleed mr13_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 4 in series
XMR13c mr13_2 vbleed mr13_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 of 4 in series
XMR13d mr13_3 vbleed vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 of 4 in series

* output sinks
XMX14a dx gx mx14_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMX14b mx14_1 gx mx14_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMX14c mx14_2 gx vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMX15a dx gx mx15_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMX15b mx15_1 gx mx15_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMX15c mx15_2 gx vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMR14a dr gr mr14_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMR14b mr14_1 gr mr14_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMR14c mr14_2 gr vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series
XMR15a dr gr mr15_1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ mirror unit, 62.5 nA, 1 of 3 in series
XMR15b mr15_1 gr mr15_2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3 in series
XMR15c mr15_2 gr vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3 in series

* chop drivers
XMI1 chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI2 chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI3 chopt chopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMI4 chopt chopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* SA1, chop high sends side x to outn
* SA1 switches at the cascode sources, never at outp/outn, because swapping the integrator
* nodes would carry their parasitic charge across at every chop.
XMS1 dx chopt casn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection
XMS2 dr chopt casp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection
XMS3 dx chopb casp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection
XMS4 dr chopb casn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection

* nmos output cascodes
XMC1 outp vc casp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMC2 outn vc casn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit

* loads
XML1a loada cmgate ml1_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load unit, 62.5 nA, 1 of 6 in series
XML1b ml1_1 cmgate ml1_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XML1c ml1_2 cmgate ml1_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XML1d ml1_3 cmgate ml1_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XML1e ml1_4 cmgate ml1_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XML1f ml1_5 cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XML2a loada cmgate ml2_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load unit, 62.5 nA, 1 of 6 in series
XML2b ml2_1 cmgate ml2_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XML2c ml2_2 cmgate ml2_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XML2d ml2_3 cmgate ml2_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XML2e ml2_4 cmgate ml2_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XML2f ml2_5 cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XML3a loadb cmgate ml3_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load unit, 62.5 nA, 1 of 6 in series
XML3b ml3_1 cmgate ml3_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XML3c ml3_2 cmgate ml3_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XML3d ml3_3 cmgate ml3_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XML3e ml3_4 cmgate ml3_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XML3f ml3_5 cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series
XML4a loadb cmgate ml4_1 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load unit, 62.5 nA, 1 of 6 in series
XML4b ml4_1 cmgate ml4_2 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6 in series
XML4c ml4_2 cmgate ml4_3 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6 in series
XML4d ml4_3 cmgate ml4_4 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6 in series
XML4e ml4_4 cmgate ml4_5 vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6 in series
XML4f ml4_5 cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6 in series

* SA1b, loads chopped with the sinks
XMS5 loada chopb pcasn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection
XMS6 loadb chopb pcasp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection
XMS7 loada chopt pcasp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection
XMS8 loadb chopt pcasn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, low injection

* pmos output cascodes
XMC3 outp vcasp pcasp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, low Vsd
XMC4 outn vcasp pcasn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, low Vsd

* CMFB tails, one unit from each input side
XMT1a tailp gx mt1_mid vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 125 nA, light on gx, upper half of a series pair
XMT1b mt1_mid gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half
XMT2a tailp gr mt2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 125 nA, light on gx, upper half of a series pair
XMT2b mt2_mid gr vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half
XMT3a tailn gx mt3_mid vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 125 nA, light on gx, upper half of a series pair
XMT3b mt3_mid gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half
XMT4a tailn gr mt4_mid vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 125 nA, light on gx, upper half of a series pair
XMT4b mt4_mid gr vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half

* CMFB pairs and load diode
XMP1 vdd outp tailp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion, wide range
XMP2 cmgate vref tailp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion, wide range
XMP3 vdd outn tailn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion, wide range
XMP4 cmgate vref tailn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moderate inversion, wide range
XMD1a cmgate cmgate md1_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, 125 nA, upper half of a series pair
XMD1b md1_mid cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half
XMD2a cmgate cmgate md2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, 125 nA, upper half of a series pair
XMD2b md2_mid cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half

* common-mode charge cancel
* The cancel line falls 0.27 to 0.51 us after chop rises (extracted), once E has risen, and rises as soon
* as chop falls, before E falls. inx and inr then never dip below their level while E is
* awaited, because a dip turns the common-gate devices fully on and empties gx.
XMK1 delay chop starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
XMK2a starve ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 125 nA, 1 of 3 discharging the delay node
XMK2b starve ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 2 of 3
XMK2c starve ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 3 of 3
XMK3 delay chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast reset
XCK1 delay vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ with about 75 fF of drawn wiring, the cancel falls 0.27 to 0.51 us after chop
XMK4 delayed delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar current
XMK5 delayed delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, little crowbar current
XMK6 cancel delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the cancel capacitors
XMK7 cancel delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the cancel capacitors
XCKX inx cancel sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ takes most of E's common-mode charge
XCKR inr cancel sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ takes most of E's common-mode charge

.ends camp
