vitra-duty offset: zero-dC offset from +50 fF and -50 fF, one mismatch sample a run

* Each side keeps one conversion after the three that the figures skip.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 50 180.05u 50 180.06u -50)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 382u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
