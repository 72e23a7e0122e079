vitra-duty sign: CLK periods from a sign change of dC to the first pulse of the new sign

* Steps of +-200 fF, then of +-10 fF, each direction at the four edge phases: 0.3 us after
* the first, second, third and fourth excitation edge of a conversion. Each step waits 120 or
* 130 us (three conversions) for the next, so at least two pulses of the new sign have started
* before it.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 180.3u 200 180.31u -200 300.3u -200
+ 300.31u 200 430.3u 200 430.31u -200 550.3u -200
+ 550.31u 200 680.3u 200 680.31u -200 800.3u -200
+ 800.31u 200 930.3u 200 930.31u -200 1050.3u -200
+ 1050.31u 200 1170.3u 200 1170.31u 10 1300.3u 10
+ 1300.31u -10 1420.3u -10 1420.31u 10 1550.3u 10
+ 1550.31u -10 1670.3u -10 1670.31u 10 1800.3u 10
+ 1800.31u -10 1920.3u -10 1920.31u 10 2050.3u 10
+ 2050.31u -10 2170.3u -10 2170.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf) v(xdut.outp) v(xdut.outn)
.tran 50n 2290u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
wrdata integrator.txt v(xdut.outp) v(xdut.outn)
rusage all
.endc
