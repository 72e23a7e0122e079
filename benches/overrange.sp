vitra-duty overrange: shocks to +300 fF and +600 fF, each followed by -200 fF

* Each dC holds for 200 us, the last -200 fF for 360 us, so that the pulses after over-range are
* seen to settle. A pulse still high at its window's end is over-range, and the integrator is
* reset in the first half of the next window.

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(
+ 0 100 200.05u 100 200.06u 300 400.05u 300 400.06u -200
+ 600.05u -200 600.06u 600 800.05u 600 800.06u -200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 1160u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
