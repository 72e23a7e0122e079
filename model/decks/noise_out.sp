vitra-duty model block run: noise current into the integrator nodes, every block in place

* The converter's analog path at rest: sensor, current amplifier with chop low, integrator
* out of reset, the DAC at the code with I_D steered to outp and dI_B to outn, comparator.
* An inductor holds V_d for the operating point only. Above a few hertz it is open, and
* because the noise is referred to the current source Iin across the same nodes, the result
* does not depend on it. The inductor and the current source are ideal and noiseless.

.param code=10
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
xcamp vdd 0 inx inr ib_ca 0 outp outn camp
xinteg vdd 0 0 outp outn integ
xidac vdd 0 iref b0 b1 b2 b3 b4 vdd 0 outp outn idac
xcmp vdd 0 ib_cmp outp outn flag cmp
Cflag flag 0 20f
Cwire_p outp 0 30f
Cwire_n outn 0 30f
Ireference iref 0 128n
Rreference iref 0 10g
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vb4 b4 0 {vdd*bit4}

* sensor at rest
Csense_x e inx 1p
Csense_r e inr 1p
Ve e 0 0
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p

Lhold outp outn 1e9
Iin outn outp dc 0 ac 1

.control
set sqrnoise
set filetype=ascii
op
let vcm = (v(outp) + v(outn))/2
echo "vcm = $&vcm"
ac lin 1 1k 1k
let zt = abs(v(outp) - v(outn))
echo "zt_1khz = $&zt"
noise v(outp, outn) Iin dec 20 1 20meg 1
setplot noise1
write noise_out.raw
rusage all
.endc
.end
