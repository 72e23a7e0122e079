vitra-duty sign_small: sign changes of +-10 fF, run under mismatch

* The steps of sign.sp at 10 fF, each direction at the four edge phases and 120 or 130 us
* apart. Under mismatch the amplifier's chopped offset current and the comparator's offset work
* against a window-start margin of about 1 mV.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 10 220.3u 10 220.31u -10 340.3u -10
+ 340.31u 10 470.3u 10 470.31u -10 590.3u -10
+ 590.31u 10 720.3u 10 720.31u -10 840.3u -10
+ 840.31u 10 970.3u 10 970.31u -10 1090.3u -10
+ 1090.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1210u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
