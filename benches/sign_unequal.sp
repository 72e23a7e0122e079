vitra-duty sign_unequal: sign changes between unequal magnitudes, +200 to -10 fF and -200 to +10 fF

* Each change of sign is made at the four edge phases (0.3 us after the first, second, third
* and fourth excitation edge of a conversion). The steps from -10 to -200 fF and from +10 to
* +200 fF between them keep their sign and only set up the next change. Every step waits
* 200 us for the next.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 220.3u 200 220.31u -10 420.3u -10
+ 420.31u -200 620.3u -200 620.31u 10 820.3u 10
+ 820.31u 200 1030.3u 200 1030.31u -10 1230.3u -10
+ 1230.31u -200 1430.3u -200 1430.31u 10 1630.3u 10
+ 1630.31u 200 1840.3u 200 1840.31u -10 2040.3u -10
+ 2040.31u -200 2240.3u -200 2240.31u 10 2440.3u 10
+ 2440.31u 200 2650.3u 200 2650.31u -10 2850.3u -10
+ 2850.31u -200 3050.3u -200 3050.31u 10 3250.3u 10
+ 3250.31u 200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 3420u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
.endc
