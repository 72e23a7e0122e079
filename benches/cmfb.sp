vitra-duty cmfb: common-mode loop gain of the current amplifier in the converter

* The loop is opened by equal series sources between the amplifier's outputs and the rest.
* The amplifier senses its own output node, so T = -v(load side)/v(amplifier side) leaves out
* only its output conductance (about 0.2 nS against microsiemens of loop transconductance).

.include ../cells/bias_beta.spice
.include ../cells/integ.spice
.include ../cells/idac.spice
.include ../cells/cmp.spice

Vsupply vdd 0 {vdd}
xbias vdd 0 ib_ca ib_cmp bias_beta
xcamp vdd 0 inx inr ib_ca 0 amp_p amp_n camp
Vbreak_p amp_p outp dc 0 ac 1
Vbreak_n amp_n outn dc 0 ac 1
xinteg vdd 0 vdd outp outn integ
xidac vdd 0 iref 0 vdd 0 vdd 0 vdd vdd outp outn idac
xcmp vdd 0 ib_cmp outp outn flag cmp
Cflag flag 0 20f

* sensor at rest and the reference current
Csense_x e inx 1p
Csense_r e inr 1p
Ve e 0 0
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p
Ireference iref 0 128n
Rreference iref 0 10g

.control
op
ac dec 40 10 100meg
let loop = -v(outp)/v(amp_p)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let pm = 180 + phase_at_unity
let low_gain = gain_db[0]
let unity = unity_hz/1000
echo "dc_gain_db = $&low_gain"
echo "unity_khz = $&unity"
echo "pm_deg = $&pm"
rusage all
.endc
.end
