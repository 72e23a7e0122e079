vitra-duty convert: full-scale pulse width at +dcfs and then -dcfs

* Each side keeps one conversion after the three that the figures skip.

.include ../cells/vitra_duty.spice
.include rig.inc

.param dcfs=200
Vdc dcf 0 pwl(0 {dcfs} 180.05u {dcfs} 180.06u {-dcfs})

.save v(clk) v(rst_n) v(pwm) v(dcf) v(xdut.outp) v(xdut.outn)
.tran 50n 382u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
wrdata integrator.txt v(xdut.outp) v(xdut.outn)
rusage all
.endc
