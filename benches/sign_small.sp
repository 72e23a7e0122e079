vitra-duty sign_small: sign changes of +-10 fF, run under mismatch

* The steps of sign.sp at 10 fF, each direction at the four edge phases. Under mismatch the
* amplifier's chopped offset current and the comparator's offset work against a window-start
* margin of about 1 mV.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 10 220.3u 10 220.31u -10 420.3u -10
+ 420.31u 10 630.3u 10 630.31u -10 830.3u -10
+ 830.31u 10 1040.3u 10 1040.31u -10 1240.3u -10
+ 1240.31u 10 1450.3u 10 1450.31u -10 1650.3u -10
+ 1650.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1820u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
.endc
