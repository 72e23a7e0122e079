vitra-duty model block run: the comparator's own noise, at its gain node

* Both inputs sit at the integrator's common mode. At balance the gain node rests where the
* first output inverter trips and is still linear, so its noise over the low-frequency gain
* covers every stage up to the decision, each over its own bandwidth.

Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
* the current amplifier's bias input: its two mirror units, w=1 l=20
XMB1 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vcm cm 0 {vdd/2}
Vin inp cm dc 0 ac 1
Vinn inn cm 0
xcmp vdd 0 ib_cmp inp inn out cmp
XMLp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwire out 0 10f

.control
set sqrnoise
set filetype=ascii
ac lin 1 1k 1k
let gain = abs(v(xcmp.gain))
echo "gain_1khz = $&gain"
noise v(xcmp.gain) Vin dec 20 1 1g
setplot noise1
write noise_cmp.raw
rusage all
.endc
.end
