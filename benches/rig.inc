* Bench rig around the converter: supply, clock, excitation, reference, sensor and load

.param code=10 tclk=20u tedge=5n trelease=5u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

Vsupply vdd 0 {vdd}

* clock and reset from a CMOS driver through 1 kohm of board wiring
Vclock clock_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclock clock_source clk 1k
Cclock clk 0 2p
Vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 2p

* Excitation follows each CLK edge by 100 ns, so the chopper has switched before the charge arrives.
Vexcite excite_source 0 pulse(0 0.8 {tclk+100n} 20n 20n {tclk/2-20n} {tclk})
Rexcite excite_source e 1k

* reference current drawn out of the pin, with a real source's impedance
Ireference iref 0 128n
Rreference iref 0 10g
Creference iref 0 1p

* sensor: 1 pF +- dC from the common electrode, 2 pF to ground on each side (dC in fF on dcf)
* A charge-defined capacitor, because a ddt() source here stalls the time step at every logic event.
Csense_x e inx q='(1p + v(dcf)*1f) * v(e, inx)'
Csense_r e inr q='(1p - v(dcf)*1f) * v(e, inr)'
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p

* static code
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vb4 b4 0 {vdd*bit4}

* The decks of the rows step at most 200 ns. The logic's bridges make ngspice hold trtol at 1,
* which is kept, because at the usual 7 a single step jumped the comparator's edge.
* ngspice's default solver is used. With the DAC's extracted coupling capacitors KLU needed
* about 150 Newton iterations a time point, or stalled at the logic's first event.

xdut vdd 0 clk rst_n inx inr iref b0 b1 b2 b3 b4 pwm vitra_duty
Cload pwm 0 10p
