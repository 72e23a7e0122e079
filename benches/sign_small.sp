vitra-duty sign_small: sign changes of +-10 fF, run under mismatch

* The steps of sign.sp at 10 fF, each direction at the four edge phases and 120 or 130 us
* apart. Under mismatch the amplifier's chopped offset current and the comparator's offset work
* against a window-start margin of about 1 mV.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 10 180.3u 10 180.31u -10 300.3u -10
+ 300.31u 10 430.3u 10 430.31u -10 550.3u -10
+ 550.31u 10 680.3u 10 680.31u -10 800.3u -10
+ 800.31u 10 930.3u 10 930.31u -10 1050.3u -10
+ 1050.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1170u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
