vitra-duty deadband: mean signed pulse width at -5, -2, 0, +2 and +5 fF

* Near zero the polarity may alternate, but the charge is kept, so the mean signed width still
* follows dC. Each point holds 19 conversions; the figures script skips three and averages 16.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 -5 780.05u -5 780.06u -2 1540.05u -2 1540.06u 0
+ 2300.05u 0 2300.06u 2 3060.05u 2 3060.06u 5)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 3820u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
