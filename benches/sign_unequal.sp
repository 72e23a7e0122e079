vitra-duty sign_unequal: sign changes between unequal magnitudes, +200 to -10 fF and -200 to +10 fF

* Each change of sign is made at the four edge phases (0.3 us after the first, second, third
* and fourth excitation edge of a conversion). The steps from -10 to -200 fF and from +10 to
* +200 fF between them keep their sign and only set up the next change. Each step waits 120 or
* 130 us (three conversions) for the next.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 180.3u 200 180.31u -10 300.3u -10
+ 300.31u -200 420.3u -200 420.31u 10 540.3u 10
+ 540.31u 200 670.3u 200 670.31u -10 790.3u -10
+ 790.31u -200 910.3u -200 910.31u 10 1030.3u 10
+ 1030.31u 200 1160.3u 200 1160.31u -10 1280.3u -10
+ 1280.31u -200 1400.3u -200 1400.31u 10 1520.3u 10
+ 1520.31u 200 1650.3u 200 1650.31u -10 1770.3u -10
+ 1770.31u -200 1890.3u -200 1890.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 2010u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
