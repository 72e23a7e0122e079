vitra-duty points: conversions at +70 and +100 fF, one by one

.include ../cells/vitra_duty.spice
.include rig.inc

Vdc dcf 0 pwl(0 70 420.05u 70 420.06u 100)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 840u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
