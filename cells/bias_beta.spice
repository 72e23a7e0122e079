* Beta-multiplier bias in weak inversion, 250 nA to the current amplifier and the comparator

.subckt bias_beta vdd vss ib_ca ib_cmp

* core: I = n Vt ln(8) / R
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion unit
XMN2A gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units, ratio 8
XMN2B gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2E gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2F gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2G gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2H gp n1 rtop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 n1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for ratio accuracy
XMP2 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the mirror

* degeneration, res_high_po in four series pieces
XR1 rtop r12 vss sky130_fd_pr__res_high_po w=0.35 l=70
XR2 r12 r23 vss sky130_fd_pr__res_high_po w=0.35 l=70
XR3 r23 r34 vss sky130_fd_pr__res_high_po w=0.35 l=70
XR4 r34 vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* start-up
XMS1 gp kick n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the PMOS gate down while off
* A standard-Vt release device once left the slow ramp at ss, 0 C and low resistors at half
* the current, with n1 too low to pull kick down against the pull-up. The start-up deck now
* runs with tighter tolerances and no longer shows that state, but an lvt device releases
* well below any corner's n1 either way.
XMS2 kick n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases once n1 is up
XMS3A kick vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, three in series
XMS3B pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3C pu2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
XMO1 ib_ca gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MP1
XMO2 ib_cmp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as MP1

.ends bias_beta
