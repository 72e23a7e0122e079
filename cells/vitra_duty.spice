* vitra-duty top level: five analog blocks and the control logic through d_cosim

.subckt vitra_duty vdd vss clk rst_n inx inr iref b0 b1 b2 b3 b4 pwm

xbias vdd vss ib_ca ib_cmp bias_beta
xcamp vdd vss inx inr ib_ca chop outp outn camp
xinteg vdd vss cs outp outn integ
xidac vdd vss iref b0 b1 b2 b3 b4 y db outp outn idac
xcmp vdd vss ib_cmp outp outn cmpo cmp

* input buffers
XMC1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMC3 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC4 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR1 rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 rstb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR3 rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* control logic
aread [clki rsti cmpo] [clk_d rst_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [clk_d rst_d cmp_d] [chop_d ck2_d pol_d cs_d y_d db_d pwm_d] vitra_ctrl
.model vitra_ctrl d_cosim simulation="$ROOT/build/cosim/vitra_ctrl.so"
adrive [chop_d ck2_d pol_d cs_d y_d db_d pwm_d] [chop ck2 pol cs y db pwml] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* output driver for 10 pF
XMP1 pwmb pwml vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 pwmb pwml vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 pwm pwmb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ns edges into 10 pF
XMP4 pwm pwmb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads between blocks, removed once drawn
Cw1 outp vss 30f
Cw2 outn vss 30f
Cw3 ib_ca vss 10f
Cw4 ib_cmp vss 10f
Cw5 cmpo vss 10f
Cw6 chop vss 10f
Cw7 cs vss 10f
Cw8 y vss 10f
Cw9 db vss 10f
Cw10 clki vss 5f
Cw11 rsti vss 5f
Cw12 pwml vss 5f

.ends vitra_duty
