vitra-duty settle_reset: single conversions after reset at +200 fF and at -100 fF

* The rig of rig.inc with a second reset: rst_n is released at 5 us with dC at +200 fF, held
* low from 375 to 395 us while dC moves to -100 fF, and released 5 us before a rising CLK edge.

.param code=10 tclk=20u tedge=5n
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

.include ../cells/vitra_duty.spice

Vsupply vdd 0 {vdd}

Vclock clock_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclock clock_source clk 1k
Cclock clk 0 2p
Vreset reset_source 0 pwl(0 0 5u 0 5.005u {vdd} 375u {vdd} 375.005u 0 395u 0 395.005u {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 2p

Vexcite excite_source 0 pulse(0 0.8 {tclk+100n} 20n 20n {tclk/2-20n} {tclk})
Rexcite excite_source e 1k

Ireference iref 0 128n
Rreference iref 0 10g
Creference iref 0 1p

Csense_x e inx q='(1p + v(dcf)*1f) * v(e, inx)'
Csense_r e inr q='(1p - v(dcf)*1f) * v(e, inr)'
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p

Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vb4 b4 0 {vdd*bit4}

xdut vdd 0 clk rst_n inx inr iref b0 b1 b2 b3 b4 pwm vitra_duty
Cload pwm 0 10p

Vdc dcf 0 pwl(0 200 380u 200 380.01u -100)

.save v(clk) v(rst_n) v(pwm) v(dcf)
.tran 50n 785u 0 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
rusage all
.endc
