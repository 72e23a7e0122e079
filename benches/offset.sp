vitra-duty offset: zero-dC offset from +50 fF and -50 fF, one mismatch sample a run

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 50 300.05u 50 300.06u -50)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 600u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
.endc
