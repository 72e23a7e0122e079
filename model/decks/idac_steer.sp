vitra-duty model block run: charge of the DAC's steering along a conversion's V_d

.param code=10 tau=2u v0=0 v10=0 v20=0 v30=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

Vsupply vdd 0 {vdd}
Ireference iref 0 128n
Rreference iref 0 10g
Creference iref 0 1p
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vb4 b4 0 {vdd*bit4}

* steering of a settled conversion at POL = 0: inactive window, then the active one with its pulse
Vy y_source 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0 {20u+tau} 0 {20.005u+tau} {vdd}
+ 30u {vdd} 30.005u 0 40u 0) r=0
Vdb db_source 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 30u 0 30.005u {vdd} 40u {vdd}) r=0
Ry y_source y 1k
Rdb db_source db 1k
xidac vdd 0 iref b0 b1 b2 b3 b4 y db outp outn idac

* the nodes about vdd/2, V_d through its values at the swaps and zero at the pulse's end
Vp outp 0 pwl(0 {vdd/2+v0/2} 10u {vdd/2+v10/2} 20u {vdd/2+v20/2} {20u+tau} {vdd/2}
+ 30u {vdd/2+v30/2} 40u {vdd/2+v0/2}) r=0
Vn outn 0 pwl(0 {vdd/2-v0/2} 10u {vdd/2-v10/2} 20u {vdd/2-v20/2} {20u+tau} {vdd/2}
+ 30u {vdd/2-v30/2} 40u {vdd/2-v0/2}) r=0

.tran 20n 80u

.control
run
* the first conversion sets the tails up, the second repeats every later one to 10 aC
meas tran charge_p integ i(Vp) from=40u to=80u
meas tran charge_n integ i(Vn) from=40u to=80u
* I_D alone flows into outp while y is high before the pulse
meas tran current_d avg i(Vp) from=52u to=59u
echo "charge_p = $&charge_p"
echo "charge_n = $&charge_n"
echo "current_d = $&current_d"
rusage all
.endc
.end
