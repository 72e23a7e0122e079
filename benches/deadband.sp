vitra-duty deadband: mean signed pulse width at -3, 0 and +3 fF

* Near zero the window-start margin falls below what the comparator resolves and the polarity
* alternates. Each point holds 19 conversions; the figures script skips three and averages 16.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 -3 780.05u -3 780.06u 0 1540.05u 0 1540.06u 3)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 2300u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
.endc
