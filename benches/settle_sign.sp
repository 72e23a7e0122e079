vitra-duty settle_sign: single conversions of the new sign after a change of sign

* +200 to -50 fF and -30 to +30 fF, each 5 us after a conversion starts and followed by ten
* conversions, and the setup step from -50 to -30 fF, followed by three.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 200 145.05u 200 145.06u -50 545.05u -50 545.06u -30 705.05u -30 705.06u 30)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1125u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
