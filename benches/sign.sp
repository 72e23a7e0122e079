vitra-duty sign: CLK periods from a sign change of dC to the first pulse of the new sign

* Steps of +-200 fF, then of +-10 fF, each direction at the four edge phases: 0.3 us after
* the first, second, third and fourth excitation edge of a conversion. Each step waits 120 or
* 130 us (three conversions) for the next, so at least two pulses of the new sign have started
* before it.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 220.3u 200 220.31u -200 340.3u -200
+ 340.31u 200 470.3u 200 470.31u -200 590.3u -200
+ 590.31u 200 720.3u 200 720.31u -200 840.3u -200
+ 840.31u 200 970.3u 200 970.31u -200 1090.3u -200
+ 1090.31u 200 1210.3u 200 1210.31u 10 1340.3u 10
+ 1340.31u -10 1460.3u -10 1460.31u 10 1590.3u 10
+ 1590.31u -10 1710.3u -10 1710.31u 10 1840.3u 10
+ 1840.31u -10 1960.3u -10 1960.31u 10 2090.3u 10
+ 2090.31u -10 2210.3u -10 2210.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf) v(xdut.outp) v(xdut.outn)
.tran 50n 2330u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
wrdata integrator.txt v(xdut.outp) v(xdut.outn)
rusage all
.endc
