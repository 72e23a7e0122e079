vitra-duty linearity: mean signed pulse width at nine points over +-200 fF

* Each point holds six conversions (five from reset). The figures script skips those up to
* three whole conversions after a change and averages the two that follow, which cancels the
* alternation of single pulses near +-100 fF.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 -200 220.05u -200 220.06u -150
+ 460.05u -150 460.06u -100 700.05u -100
+ 700.06u -50 940.05u -50 940.06u 0
+ 1180.05u 0 1180.06u 50 1420.05u 50
+ 1420.06u 100 1660.05u 100 1660.06u 150
+ 1900.05u 150 1900.06u 200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 2142u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
