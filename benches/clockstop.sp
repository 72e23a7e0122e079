vitra-duty clockstop: CLK held for 1 ms in each half-window state, two conversions, then reset

* The rig of rig.inc with the clock and the excitation held during each stop, at the level
* they had, so that the stop itself makes no edge. dC stays at +200 fF. The stops start at 225,
* 1515, 2805 and 4095 us: CK2 high with CLK high, CK2 high with CLK low, CK2 low with CLK high
* and CK2 low with CLK low, counted from each reset. rst_n is pulsed 80 us after each restart.

.param code=10 tclk=20u tedge=5n
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

.include ../cells/vitra_duty.spice

Vsupply vdd 0 {vdd}

* free-running clock and excitation, held during the stops
Vfree free_clock 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vfree_e free_excite 0 pulse(0 0.8 {tclk+100n} 20n 20n {tclk/2-20n} {tclk})
Bclock clock_source 0 v = (time > 225u && time < 1225u) ? {vdd} : (time > 1515u && time < 2515u) ? 0
+ : (time > 2805u && time < 3805u) ? {vdd} : (time > 4095u && time < 5095u) ? 0 : v(free_clock)
Bexcite excite_source 0 v = (time > 225u && time < 1225u) ? 0.8 : (time > 1515u && time < 2515u) ? 0
+ : (time > 2805u && time < 3805u) ? 0.8 : (time > 4095u && time < 5095u) ? 0 : v(free_excite)
Rclock clock_source clk 1k
Cclock clk 0 2p
Rexcite excite_source e 1k

* reset released while CLK is low, 5 us before a rising edge
Vreset reset_source 0 pwl(0 0 5u 0 5.005u {vdd}
+ 1322u {vdd} 1322.005u 0 1335u 0 1335.005u {vdd}
+ 2602u {vdd} 2602.005u 0 2615u 0 2615.005u {vdd}
+ 3882u {vdd} 3882.005u 0 3895u 0 3895.005u {vdd}
+ 5182u {vdd} 5182.005u 0 5195u 0 5195.005u {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 2p

Ireference iref 0 128n
Rreference iref 0 10g
Creference iref 0 1p

Vdc dcf 0 200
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

.save v(clk) v(rst_n) v(pwm) v(dcf) v(xdut.outp) v(xdut.outn)
.tran 50n 5360u

.control
set wr_singlescale
set wr_vecnames
run
wrdata pwm.txt v(clk) v(rst_n) v(pwm) v(dcf)
wrdata integrator.txt v(xdut.outp) v(xdut.outn)
rusage all
.endc
