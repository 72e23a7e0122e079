vitra-duty chop_current: chopped DC differential current of the current amplifier

* The DAC is left out, because its steered currents are common mode to this measurement.

Vsupply vdd 0 {vdd}
Vcamp_supply vdd vdd_camp 0
xbias vdd 0 ib_ca ib_cmp bias_beta
xcamp vdd_camp 0 inx inr ib_ca chop outp outn camp
xinteg vdd 0 cs outp outn integ
xcmp vdd 0 ib_cmp outp outn flag cmp
Cflag flag 0 20f

* sensor at rest
Csense_x e inx 1p
Csense_r e inr 1p
Ve e 0 0
Cparasitic_x inx 0 2p
Cparasitic_r inr 0 2p

* chop and reset from CMOS drivers through 1 kohm of wiring
* CS holds the integrator shorted for the first 3 us, so the run starts from V_d = 0.
Vchop chop_source 0 pulse(0 {vdd} 10u 5n 5n {10u-5n} 20u)
Rchop chop_source chop 1k
Cchop chop 0 10f
Vreset reset_source 0 pwl(0 {vdd} 3u {vdd} {3u+5n} 0)
Rreset reset_source cs 1k
Creset cs 0 10f

.save v(outp) v(outn) v(chop) i(Vcamp_supply)
.tran 20n 50u

* slopes of V_d over the settled part of each state, two of each sign
.meas tran high1_start find par('v(outp)-v(outn)') at=13u
.meas tran high1_end find par('v(outp)-v(outn)') at=19.5u
.meas tran low1_start find par('v(outp)-v(outn)') at=23u
.meas tran low1_end find par('v(outp)-v(outn)') at=29.5u
.meas tran high2_start find par('v(outp)-v(outn)') at=33u
.meas tran high2_end find par('v(outp)-v(outn)') at=39.5u
.meas tran low2_start find par('v(outp)-v(outn)') at=43u
.meas tran low2_end find par('v(outp)-v(outn)') at=49.5u
.meas tran slope_high param='(high1_end - high1_start + high2_end - high2_start)/(2*6.5u)'
.meas tran slope_low param='(low1_end - low1_start + low2_end - low2_start)/(2*6.5u)'
.meas tran chop_current_na param='8p*(slope_high - slope_low)/2*1e9'
.meas tran fixed_current_na param='8p*(slope_high + slope_low)/2*1e9'

.meas tran camp_current avg i(Vcamp_supply) from=5u to=50u
.meas tran camp_supply_ua param='camp_current*1e6'
.end
