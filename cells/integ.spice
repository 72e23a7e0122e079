* Integrator, 8 pF from each side to ground, with reset switch

.subckt integ vdd vss cs outp outn

* capacitors, four 2 pF units a side, bottom plate grounded
XCP1 outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCP2 outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCP3 outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCP4 outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN1 outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN2 outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN3 outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN4 outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* switch driver
XMD1 csb cs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 csb cs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD3 on csb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 on csb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset switch, L = 0.5 keeps off-state leakage across the capacitors low
XMSN outp on outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 ns reset time constant
XMSP outp csb outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the upper common mode

* half-size dummies take back the channel charge on release
XDNP outp csb outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDNN outn csb outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDPP outp on outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPN outn on outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends integ
