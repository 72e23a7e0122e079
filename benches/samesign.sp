vitra-duty samesign: large steps of dC toward a small value of the same sign

* +200 to +10, +200 to +50 and -200 to -10 fF, 200 us each. The memory of the last long pulse
* can outweigh the first small edge, so one short pulse of the other sign may go out first.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 200.05u 200 200.06u 10 400.05u 10 400.06u 200
+ 600.05u 200 600.06u 50 800.05u 50 800.06u -200
+ 1000.05u -200 1000.06u -10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1200u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
