vitra-duty sign_unequal: sign changes between unequal magnitudes, +200 to -10 fF and -200 to +10 fF

* Each change of sign is made at the four edge phases (0.3 us after the first, second, third
* and fourth excitation edge of a conversion). The steps from -10 to -200 fF and from +10 to
* +200 fF between them keep their sign and only set up the next change. Each step waits 120 or
* 130 us (three conversions) for the next.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 220.3u 200 220.31u -10 340.3u -10
+ 340.31u -200 460.3u -200 460.31u 10 580.3u 10
+ 580.31u 200 710.3u 200 710.31u -10 830.3u -10
+ 830.31u -200 950.3u -200 950.31u 10 1070.3u 10
+ 1070.31u 200 1200.3u 200 1200.31u -10 1320.3u -10
+ 1320.31u -200 1440.3u -200 1440.31u 10 1560.3u 10
+ 1560.31u 200 1690.3u 200 1690.31u -10 1810.3u -10
+ 1810.31u -200 1930.3u -200 1930.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 2050u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
