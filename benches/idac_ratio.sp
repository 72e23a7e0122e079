vitra-duty idac_ratio: dI_B against I_D at code 10, both into nodes held at the integrator's common mode

.param code=10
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

* I_D steered into outp, dI_B into outn
Vy y 0 {vdd}
Vdb db 0 0
xidac vdd 0 iref b0 b1 b2 b3 b4 y db outp outn idac
Vp outp 0 {vdd/2}
Vn outn 0 {vdd/2}

.control
set num_threads=1
op
let i_d = i(Vp)*1e9
let di_b = i(Vn)*1e9
let ratio = di_b/i_d
echo "i_d_na = $&i_d"
echo "di_b_na = $&di_b"
echo "ratio = $&ratio"
rusage all
.endc
.end
