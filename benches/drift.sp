vitra-duty drift: full-scale pulse width at 0, 27 and 70 C

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 200 220.05u 200 220.06u -200)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 462u 0 200n

.control
set wr_singlescale
set wr_vecnames
option temp=0
run
wrdata pwm_0.txt v(clk) v(rst_n) v(pwm) v(dcf)
reset
option temp=27
run
wrdata pwm_27.txt v(clk) v(rst_n) v(pwm) v(dcf)
reset
option temp=70
run
wrdata pwm_70.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
