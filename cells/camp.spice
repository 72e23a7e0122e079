* camp: fully differential common-gate current amplifier (K = 1/2) with CMFB and chopper SA1

* Series stacks of one unit size, each a unit of the arrays below. Long stacks of small
* devices give the area that matching needs with a W/L that sets the unit's current.

* source or load unit: 125 nA from pbias, 62.5 nA from cmgate
.subckt camp_stack_p6 d g s b
XM1 d g n1 b sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 of 6 in series
XM2 n1 g n2 b sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 of 6
XM3 n2 g n3 b sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 of 6
XM4 n3 g n4 b sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 of 6
XM5 n4 g n5 b sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 of 6
XM6 n5 g s b sky130_fd_pr__pfet_01v8 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6 of 6
.ends camp_stack_p6

* mirror or output sink unit, 62.5 nA from gx or gr
.subckt camp_stack_n3 d g s b
XM1 d g n1 b sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 1 of 3 in series
XM2 n1 g n2 b sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2 of 3
XM3 n2 g s b sky130_fd_pr__nfet_01v8 w=1.35 l=18 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 3 of 3
.ends camp_stack_n3

* bleeder unit, 125 nA from vbleed
.subckt camp_stack_n4 d g s b
XM1 d g n1 b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 of 4 in series
XM2 n1 g n2 b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of 4
XM3 n2 g n3 b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 of 4
XM4 n3 g s b sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 of 4
.ends camp_stack_n4

.subckt camp vdd vss inx inr ibias chop outp outn

* bias input
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 125 nA
XMB2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 125 nA

* pmos bias
XMB3 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMB4 pbias pbias vdd vdd camp_stack_p6 $ source unit, 125 nA, long for matching

* input level
XMB5 vb pbias vdd vdd camp_stack_p6 $ source unit
XMB6 vb vb vlevel vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ common-gate replica, 1/4
XMB7 vlevel vlevel vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inputs near 0.45 V

* cascode level
XMB8 vc pbias vdd vdd camp_stack_p6 $ source unit
XMB9 vc vc vcbot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica, 1/2
XMB10 vcbot vc vcmid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, series
XMB11 vcmid vc vcend vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, series
XMB12 vcend vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, series

* pmos cascode bias
XMB13 vcasp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMB14 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loads at 0.4 V Vsd

* bleeder bias
XMB15 vbleed pbias vdd vdd camp_stack_p6 $ source unit
XMB16 vbleed vbleed vss vss camp_stack_n4 $ bleeder diode, 125 nA from XMB15

* common-mode reference, vdd/2
XMV1 vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal pair, about 90 nA
XMV2 vss vss vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal pair, own well

* input x
XMX1 gx pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMX2 gx pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMX3 gx pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMX4 gx pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMX5 gx vb inx vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, high gm
XMX6 inx vc nx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMX7 inx vc nx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMX8 nx gx vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMX9 nx gx vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMX10 nx gx vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMX11 nx gx vss vss camp_stack_n3 $ mirror unit, 62.5 nA

* The bleeders take half of the common-gate current away from the input node, so the
* mirror, sinks and loads run at half current while the common-gate device keeps its gm.
XMX12 inx vbleed vss vss camp_stack_n4 $ bleeder unit, 125 nA
XMX13 inx vbleed vss vss camp_stack_n4 $ bleeder unit, 125 nA

* input r
XMR1 gr pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMR2 gr pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMR3 gr pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMR4 gr pbias vdd vdd camp_stack_p6 $ source unit, long for matching
XMR5 gr vb inr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, high gm
XMR6 inr vc nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMR7 inr vc nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMR8 nr gr vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMR9 nr gr vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMR10 nr gr vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMR11 nr gr vss vss camp_stack_n3 $ mirror unit, 62.5 nA
XMR12 inr vbleed vss vss camp_stack_n4 $ bleeder unit, 125 nA
XMR13 inr vbleed vss vss camp_stack_n4 $ bleeder unit, 125 nA

* output sinks
XMX14 dx gx vss vss camp_stack_n3 $ output sink unit, 62.5 nA, two a side give K = 1/2
XMX15 dx gx vss vss camp_stack_n3 $ output sink unit, 62.5 nA, two a side give K = 1/2
XMR14 dr gr vss vss camp_stack_n3 $ output sink unit, 62.5 nA, two a side give K = 1/2
XMR15 dr gr vss vss camp_stack_n3 $ output sink unit, 62.5 nA, two a side give K = 1/2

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
XML1 loada cmgate vdd vdd camp_stack_p6 $ load unit, 62.5 nA
XML2 loada cmgate vdd vdd camp_stack_p6 $ load unit, 62.5 nA
XML3 loadb cmgate vdd vdd camp_stack_p6 $ load unit, 62.5 nA
XML4 loadb cmgate vdd vdd camp_stack_p6 $ load unit, 62.5 nA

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
