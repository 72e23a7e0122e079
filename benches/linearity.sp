vitra-duty linearity: mean signed pulse width at nine points over +-200 fF

* Each point holds 19 conversions; the figures script skips three and averages 16.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 -200 780.05u -200 780.06u -150 1540.05u -150
+ 1540.06u -100 2300.05u -100 2300.06u -50 3060.05u -50
+ 3060.06u 0 3820.05u 0 3820.06u 50 4580.05u 50
+ 4580.06u 100 5340.05u 100 5340.06u 150 6100.05u 150
+ 6100.06u 200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 6860u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
.endc
