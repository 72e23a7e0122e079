vitra-duty linearity: mean signed pulse width at nine points over +-200 fF

* Each point holds eight conversions (seven from reset). The figures script skips those up to
* three whole conversions after a change and averages the four that follow.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 -200 300.05u -200 300.06u -150 620.05u -150
+ 620.06u -100 940.05u -100 940.06u -50 1260.05u -50
+ 1260.06u 0 1580.05u 0 1580.06u 50 1900.05u 50
+ 1900.06u 100 2220.05u 100 2220.06u 150 2540.05u 150
+ 2540.06u 200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 2862u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
