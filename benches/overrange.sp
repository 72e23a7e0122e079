vitra-duty overrange: a shock to +600 fF, then -200 fF

* Over-range pulses fill their window and reset the integrator at its end. The figure is the
* number of CLK periods from the return to -200 fF to the first negative pulse.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 100 200.05u 100 200.06u 600 400.05u 600 400.06u -200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 640u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
.endc
