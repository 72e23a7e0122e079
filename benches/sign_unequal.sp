vitra-duty sign_unequal: sign changes between unequal magnitudes, +200 to -10 fF and -200 to +10 fF

* Each change of sign is made at the four edge phases (0.3 us after the first, second, third
* and fourth excitation edge of a conversion). The steps from -10 to -200 fF and from +10 to
* +200 fF between them keep their sign and only set up the next change. A change waits 80 us
* (more than the 4 CLK periods that the row allows) for its setup step, and the setup waits 120
* or 130 us (three conversions) for the next change.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 180.3u 200 180.31u -10
+ 260.3u -10 260.31u -200 380.3u -200
+ 380.31u 10 460.3u 10 460.31u 200
+ 590.3u 200 590.31u -10 670.3u -10
+ 670.31u -200 790.3u -200 790.31u 10
+ 870.3u 10 870.31u 200 1000.3u 200
+ 1000.31u -10 1080.3u -10 1080.31u -200
+ 1200.3u -200 1200.31u 10 1280.3u 10
+ 1280.31u 200 1410.3u 200 1410.31u -10
+ 1490.3u -10 1490.31u -200 1610.3u -200
+ 1610.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1730u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
