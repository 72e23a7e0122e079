vitra-duty idac_charge: charge that the steering carries between outp and outn, as fF of dC

* The arrays run through the steering of a settled conversion at POL = 0 with a 2 us pulse
* (50 fF at code 10) into nodes held at vdd/2 +- vd/2. Ideal currents leave -2 I_D tau a
* conversion; the rest is bus and tail charge and switch injection, divided here by the
* 3.2 fC that one fF of dC brings in a conversion.

.param code=10 tau=2u vd=0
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

* steering of one conversion: inactive window, then the active one with its pulse
Vy y_source 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0 {20u+tau} 0 {20.005u+tau} {vdd}
+ 30u {vdd} 30.005u 0 40u 0) r=0
Vdb db_source 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 30u 0 30.005u {vdd} 40u {vdd}) r=0
Ry y_source y 1k
Rdb db_source db 1k
xidac vdd 0 iref b0 b1 b2 b3 b4 y db outp outn idac
Vp outp 0 {vdd/2 + vd/2}
Vn outn 0 {vdd/2 - vd/2}

.tran 20n 200u

.control
set num_threads=1
foreach held 0 0.02 -0.02
  alterparam vd = $held
  reset
  run
  meas tran charge_p integ i(Vp) from=40u to=200u
  meas tran charge_n integ i(Vn) from=40u to=200u
  * I_D alone flows into outp while y is high before the pulse
  meas tran current_d avg i(Vp) from=52u to=59u
  let error_fc = ((charge_p - charge_n)/4 + 2*current_d*2u) * 1e15
  let error_ff = error_fc/3.2
  let millivolts = $held*1000
  echo "vd_mv = $&millivolts"
  echo "error_ff = $&error_ff"
end
rusage all
.endc
.end
