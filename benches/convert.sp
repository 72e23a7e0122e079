vitra-duty convert: full-scale pulse width at +dcfs and then -dcfs

.include ../cells/vitra_duty.spice
.include rig.inc

.param dcfs=200
Vdc dcf 0 pwl(0 {dcfs} 340u {dcfs} 340.01u {-dcfs})

.save v(clk) v(rst_n) v(pwm) v(dcf) v(xdut.outp) v(xdut.outn)
.tran 50n 740u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
wrdata integrator.txt v(xdut.outp) v(xdut.outn)
.endc
