vitra-duty sign: CLK periods from a sign change of dC to the first pulse of the new sign

* Steps of +-200 fF, then of +-10 fF, each direction at the four edge phases: 0.3 us after
* the first, second, third and fourth excitation edge of a conversion. Every step waits
* 200 us (five conversions) for the next.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 200 220.3u 200 220.31u -200 420.3u -200
+ 420.31u 200 630.3u 200 630.31u -200 830.3u -200
+ 830.31u 200 1040.3u 200 1040.31u -200 1240.3u -200
+ 1240.31u 200 1450.3u 200 1450.31u -200 1650.3u -200
+ 1650.31u 200 1820.3u 200 1820.31u 10 2020.3u 10
+ 2020.31u -10 2220.3u -10 2220.31u 10 2430.3u 10
+ 2430.31u -10 2630.3u -10 2630.31u 10 2840.3u 10
+ 2840.31u -10 3040.3u -10 3040.31u 10 3250.3u 10
+ 3250.31u -10 3450.3u -10 3450.31u 10)

.save v(clk) v(rst_n) v(pwm) v(dcf) v(xdut.outp) v(xdut.outn)
.tran 50n 3620u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
wrdata integrator.txt v(xdut.outp) v(xdut.outn)
.endc
