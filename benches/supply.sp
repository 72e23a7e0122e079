vitra-duty supply: full-scale pulse width at 1.62, 1.8 and 1.98 V

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 200 220.05u 200 220.06u -200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 462u 0 200n

* alterparam moves every {vdd} of the deck, the rig's sources and the logic's bridges alike
.control
set wr_singlescale
set wr_vecnames
alterparam vdd=1.62
reset
run
wrdata pwm_1.62v.txt v(clk) v(rst_n) v(pwm) v(dcf)
alterparam vdd=1.8
reset
run
wrdata pwm_1.8v.txt v(clk) v(rst_n) v(pwm) v(dcf)
alterparam vdd=1.98
reset
run
wrdata pwm_1.98v.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
